// Ring bench
#include <algorithm>
#include <fstream>
#include <stdexcept>
#include <vector>

#include "bench.hpp"
#include "measure.hpp"

namespace pll {

namespace {

const int highest_band = 15;
const int middle_band = 8;

// Ring bench: band ends with vctrl at vref, then the control window
int ring_bench(const Setting& setting) {
    Codes codes;
    std::vector<double> low, high;
    std::ofstream table(setting.dir + "/tuning.csv");
    table << "band,offset,control_offset_v,frequency_ghz\n";
    for (int band = 0; band <= highest_band; ++band) {
        codes.band = band;
        // Expect each band 10 % above the last, and its top 17 % above its foot
        codes.offset = 0;
        low.push_back(oscillate(setting, codes, 0, "", low.empty() ? 0 : 1.1 * low.back()).frequency);
        codes.offset = 255;
        high.push_back(oscillate(setting, codes, 0, "", 1.17 * low.back()).frequency);
        table << band << ",0,0," << low.back() * 1e-9 << "\n" << band << ",255,0," << high.back() * 1e-9 << "\n";
    }
    figure("f_low_ghz", *std::min_element(low.begin(), low.end()) * 1e-9);
    figure("f_high_ghz", *std::max_element(high.begin(), high.end()) * 1e-9);
    figure("overlap_min_pct", least_band_overlap_pct(low, high));

    // Sweep the control window in the middle band. These figures are no row,
    // so a window run that fails is reported and the bench goes on.
    codes.band = middle_band;
    codes.offset = 128;
    try {
        const double vref = oscillate(setting, codes, 0, "").vref;
        const double bottom = 0.15 - vref, top = setting.vdd - 0.15 - vref;
        const double window_low = oscillate(setting, codes, bottom, "_window_low").frequency;
        const double window_high = oscillate(setting, codes, top, "_window_high").frequency;
        table << middle_band << ",128," << bottom << "," << window_low * 1e-9 << "\n"
              << middle_band << ",128," << top << "," << window_high * 1e-9 << "\n";
        figure("window_low_ghz", window_low * 1e-9);
        figure("window_high_ghz", window_high * 1e-9);
        figure("kvco_window_ghz_per_v", (window_high - window_low) / (top - bottom) * 1e-9);
        figure("window_failed", 0);
    } catch (const std::runtime_error& error) {
        progress(std::string("control window not measured: ") + error.what());
        figure("window_failed", 1);
    }
    figure("cpu_s", cpu_seconds());
    return 0;
}

const Registration registration("ring", ring_bench);

}  // namespace

}  // namespace pll
