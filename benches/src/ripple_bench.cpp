// Ripple bench
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench.hpp"
#include "bound_codes.hpp"
#include "measure.hpp"
#include "preset.hpp"

namespace pll {

namespace {

const double ripple_amplitude = 10e-3;
const double ripple_frequency = 20e6;
// One whole 20 MHz ripple period after the settling interval
const double run_stop = 60e-9;
const double settle_time = 10e-9;
const int steps_per_cycle = 200;
// A run more than 2 % off its target is not at the loop's operating point
const double frequency_tolerance = 0.02;

struct Target {
    std::string tag;
    double frequency;
};

// Code drivers, ripple and the filter's start for settings.inc
std::string settings_text(const Preset& preset) {
    const Codes& codes = preset.codes;
    std::ostringstream out;
    out.precision(12);
    out << "* Written by pllbench ripple\n"
        << code_word("icp", 8, codes.icp) << code_word("gain", 8, codes.gain) << code_word("offset", 8, codes.offset)
        << code_word("band", 4, codes.band) << code_word("zeta", 2, codes.zeta) << code_word("vc_preset", 1, 0)
        << code_word("fast_settle", 1, 0) << code_word("pump_en", 1, 0)
        << ".param ripple=" << ripple_amplitude << " ripple_frequency=" << ripple_frequency << "\n";

    // Hold vctrl and the filter's nodes at the lock value through the
    // operating point only, which then leaves them to the filter
    out << ".ic v(vctrl)=" << preset.control << " v(xfilter.node_a)=" << preset.control
        << " v(xfilter.node_b)=" << preset.control << " v(xfilter.node_c)=" << preset.control << "\n";
    return out.str();
}

// One open-loop run at a target, printing its own figures
PeriodSpread ripple_run(const Setting& setting, const Target& target, const BoundCode& bound) {
    // Find the codes and the lock value of vctrl
    const Preset preset = preset_for(setting, band_and_offset(setting, target.frequency), bound, target.frequency);
    progress(target.tag + ": band " + std::to_string(preset.codes.band) + ", offset " +
             std::to_string(preset.codes.offset) + ", gain " + std::to_string(preset.codes.gain) + ", zeta " +
             std::to_string(preset.codes.zeta) + ", vctrl " + std::to_string(preset.control) + " V");
    figure(("band_" + target.tag).c_str(), preset.codes.band);
    figure(("offset_" + target.tag).c_str(), preset.codes.offset);
    figure(("gain_" + target.tag).c_str(), preset.codes.gain);
    figure(("vctrl_" + target.tag + "_v").c_str(), preset.control);

    // Run one ripple period past the settling interval at 200 steps a ring cycle
    Transient run;
    run.stop = run_stop;
    run.max_step = 1 / (target.frequency * steps_per_cycle);
    run.before = "set num_threads=1\nsave v(tile) v(vctrl) v(vdd)";
    run.after = "rusage all";
    progress(target.tag + ": 60 ns with 10 mV at 20 MHz on vdd, largest step " + std::to_string(run.max_step * 1e12) +
             " ps");
    const double started = cpu_seconds();
    const auto traces = run_transient(setting, "ripple_" + target.tag, deck_circuit("benches/ripple.sp"), run,
                                      {"v(tile)", "v(vctrl)", "v(vdd)"}, {{"settings.inc", settings_text(preset)}});

    // Take every whole period after the settling interval, at a fixed vdd/2.
    // Demand at least 80 % of the periods that the target gives.
    const auto least = static_cast<std::size_t>(0.8 * (run_stop - settle_time) * target.frequency);
    const auto spread =
        period_spread(find_trace(traces, "v(tile)"), setting.vdd / 2, 0.1 * setting.vdd, settle_time, run_stop, least);
    {
        std::ofstream table(setting.dir + "/periods_" + target.tag + ".csv");
        table << "start_ns,period_ps\n";
        table.precision(10);
        for (std::size_t k = 0; k < spread.period.size(); ++k)
            table << spread.start[k] * 1e9 << "," << spread.period[k] * 1e12 << "\n";
    }
    const double error = 1 / (spread.mean * target.frequency) - 1;
    progress(target.tag + ": " + std::to_string(spread.period.size()) + " periods, peak to peak " +
             std::to_string(spread.peak_to_peak * 1e12) + " ps, run took " +
             std::to_string(cpu_seconds() - started) + " CPU s");
    figure(("period_pp_" + target.tag + "_ps").c_str(), spread.peak_to_peak * 1e12);
    figure(("period_mean_" + target.tag + "_ps").c_str(), spread.mean * 1e12);
    figure(("frequency_error_" + target.tag + "_pct").c_str(), error * 100);
    if (std::fabs(error) > frequency_tolerance)
        throw std::runtime_error(target.tag + " run is " + std::to_string(error * 100) + " % off its target");
    return spread;
}

// Ripple bench: period jitter at 4 and 2 GHz with vctrl held, loop open
int ripple_bench(const Setting& setting) {
    progress("open loop: the pump is off and vctrl is held on the loop filter at its lock value");
    progress("20 MHz lies above the loop's bandwidth, where its error transfer is a little above one, so the "
             "closed loop removes none of this figure and can add a little to it");
    progress("periods from rising edge to rising edge of the tile output at a fixed vdd/2, after 10 ns");

    // Take the bound code of the 4 GHz band's speed class for both targets,
    // as the logic keeps the class found at N = 16
    const Codes highest = band_and_offset(setting, 4e9);
    const BoundCode bound = weakest_bound_code(read_bound_table(), highest.band);
    progress("bound table: class " + std::to_string(bound.speed_class) + ", zeta " + std::to_string(bound.zeta) +
             ", gain " + std::to_string(bound.gain));

    // Run N = 16, then N = 8
    std::vector<double> spreads;
    for (const Target& target : {Target{"4g", 4e9}, Target{"2g", 2e9}})
        spreads.push_back(ripple_run(setting, target, bound).peak_to_peak);
    figure("period_pp_ps", largest_magnitude(spreads) * 1e12);
    figure("cpu_s", cpu_seconds());
    return 0;
}

const Registration registration("ripple", ripple_bench);

}  // namespace

}  // namespace pll
