// Loop and ring benches
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "fixture.hpp"
#include "measure.hpp"
#include "spice.hpp"

using namespace pll;

namespace {

const double target_frequency = 4e9;
const int feedback_ratio = 16;
const double reference_period = 4e-9;

void figure(const char* name, double value) {
    std::printf("%s = %.6g\n", name, value);
    std::fflush(stdout);
}

void progress(const std::string& text) {
    std::fprintf(stderr, "pllbench: %s\n", text.c_str());
    std::fflush(stderr);
}

// Oscillator frequency and vref at one set of codes
struct Oscillation {
    double frequency = 0;
    double vref = 0;
};

Oscillation oscillate(const Setting& setting, const Codes& codes, double control_offset, const std::string& tag) {
    // Reuse a run already made at the same codes
    static std::map<std::tuple<int, int, int, double>, Oscillation> made;
    const auto key = std::make_tuple(codes.band, codes.offset, codes.gain, control_offset);
    if (const auto found = made.find(key); found != made.end()) return found->second;

    const std::string name = "osc_b" + std::to_string(codes.band) + "_o" + std::to_string(codes.offset) + "_g" +
                              std::to_string(codes.gain) + tag;
    const auto traces = run_job(setting, name, oscillator_fixture(codes, control_offset), "tran 1p 6n 0 2p",
                                {"v(p0)", "v(vref)"}, 6e-9);
    const auto& phase = find_trace(traces, "v(p0)");
    auto edges = crossings(phase, setting.vdd / 2, 0.1 * setting.vdd, Edge::rising);
    edges.erase(edges.begin(), std::lower_bound(edges.begin(), edges.end(), 1.5e-9));
    if (edges.size() < 4)
        throw std::runtime_error("no steady oscillation in " + name + " (" + std::to_string(edges.size()) +
                                 " edges after 1.5 ns)");
    Oscillation result;
    result.frequency = mean_frequency(edges);
    result.vref = mean_over(find_trace(traces, "v(vref)"), 1.5e-9, 6e-9);
    progress(name + ": " + std::to_string(result.frequency * 1e-9) + " GHz");
    made[key] = result;
    return result;
}

// Ring bench: band ends with vctrl at vref, then the control window
int ring_bench(const Setting& setting) {
    Codes codes;
    std::vector<double> low, high;
    std::ofstream table(setting.dir + "/tuning.csv");
    table << "band,offset,control_offset_v,frequency_ghz\n";
    for (int band = 0; band < 8; ++band) {
        codes.band = band;
        codes.offset = 0;
        low.push_back(oscillate(setting, codes, 0, "").frequency);
        codes.offset = 255;
        high.push_back(oscillate(setting, codes, 0, "").frequency);
        table << band << ",0,0," << low.back() * 1e-9 << "\n" << band << ",255,0," << high.back() * 1e-9 << "\n";
    }
    figure("f_low_ghz", *std::min_element(low.begin(), low.end()) * 1e-9);
    figure("f_high_ghz", *std::max_element(high.begin(), high.end()) * 1e-9);
    figure("overlap_min_pct", least_band_overlap_pct(low, high));

    // Sweep the control window in the middle band
    codes.band = 4;
    codes.offset = 128;
    const double vref = oscillate(setting, codes, 0, "").vref;
    const double bottom = 0.15 - vref, top = setting.vdd - 0.15 - vref;
    const double window_low = oscillate(setting, codes, bottom, "_window_low").frequency;
    const double window_high = oscillate(setting, codes, top, "_window_high").frequency;
    table << "4,128," << bottom << "," << window_low * 1e-9 << "\n4,128," << top << "," << window_high * 1e-9 << "\n";
    figure("window_low_ghz", window_low * 1e-9);
    figure("window_high_ghz", window_high * 1e-9);
    figure("kvco_window_ghz_per_v", (window_high - window_low) / (top - bottom) * 1e-9);
    figure("cpu_s", cpu_seconds());
    return 0;
}

// Codes and control voltage that give 4 GHz, found with vctrl at vref
struct Preset {
    Codes codes;
    double frequency = 0;
    double vref = 0;
    double kvco = 0;
    double control = 0;
};

Preset find_preset(const Setting& setting) {
    Preset preset;
    Codes& codes = preset.codes;

    // Walk the bands from the middle until 4 GHz lies inside one
    codes.offset = 128;
    int step = 0;
    for (int tries = 0; tries < 8; ++tries) {
        codes.offset = 0;
        const double low = oscillate(setting, codes, 0, "").frequency;
        codes.offset = 255;
        const double high = oscillate(setting, codes, 0, "").frequency;
        if (target_frequency < low && codes.band > 0 && step <= 0) {
            step = -1;
            --codes.band;
        } else if (target_frequency > high && codes.band < 7 && step >= 0) {
            step = 1;
            ++codes.band;
        } else {
            break;
        }
    }

    // Halve the offset range onto 4 GHz
    int lowest = 0, highest = 255;
    while (highest - lowest > 1) {
        codes.offset = (lowest + highest) / 2;
        if (oscillate(setting, codes, 0, "").frequency < target_frequency)
            lowest = codes.offset;
        else
            highest = codes.offset;
    }
    codes.offset = lowest;
    const auto centre = oscillate(setting, codes, 0, "");
    const double nudge = 0.02;
    const auto raised = oscillate(setting, codes, nudge, "_kvco");
    preset.frequency = centre.frequency;
    preset.vref = centre.vref;
    preset.kvco = (raised.frequency - centre.frequency) / nudge;
    if (preset.kvco <= 0) throw std::runtime_error("the oscillator gain is not positive at the preset codes");
    preset.control = preset.vref + (target_frequency - preset.frequency) / preset.kvco;
    return preset;
}

// Pump code for a loop bandwidth near 8 MHz at the damping code in use
int pump_code(const Setting& setting, const Preset& preset, double res_scale) {
    const double resistance = (3e3 + 1e3 * preset.codes.zeta) * res_scale;
    const double bandwidth = 8e6;
    const double current = bandwidth * 2 * M_PI * feedback_ratio / (resistance * preset.kvco * 11.0 / 12.0);
    (void)setting;
    return std::clamp(static_cast<int>(std::lround(current / 1e-6)), 8, 255);
}

// Leakage into vctrl with the pump off and every switch open
double leakage(const Setting& setting, const Codes& codes) {
    const auto traces = run_job(setting, "leakage", leakage_fixture(codes), "dc Vforce 0.15 0.55 0.2",
                                {"i(Vforce)"}, 0);
    const auto& current = find_trace(traces, "i(Vforce)");
    double largest = 0;
    for (double value : current.value) largest = std::max(largest, std::fabs(value));
    return largest;
}

// Delay from the reference sine's falling midpoint to ref rising at the PFD
double reference_buffer_delay(const Setting& setting) {
    const auto traces = run_job(setting, "reference_buffer", reference_fixture(Codes{}), "tran 1p 3n 0 2p",
                                {"v(reference_in)", "v(ref)"}, 3e-9);
    const double level = setting.vdd / 2;
    const auto source = crossings(find_trace(traces, "v(reference_in)"), level, 0.1 * setting.vdd, Edge::falling);
    const auto buffered = crossings(find_trace(traces, "v(ref)"), level, 0.1 * setting.vdd, Edge::rising);
    if (source.empty() || buffered.empty()) throw std::runtime_error("no reference edge in the buffer run");
    return buffered.front() - source.front();
}

// Loop bench: N = 16 from preset codes, reference 100 ps early
int loop_bench(const Setting& setting) {
    const char* res_text = std::getenv("SIGNOFF_RES_SCALE");
    if (!res_text) throw std::runtime_error("environment variable SIGNOFF_RES_SCALE is not set");
    const double res_scale = std::stod(res_text);

    Preset preset = find_preset(setting);
    preset.codes.icp = pump_code(setting, preset, res_scale);
    progress("preset band " + std::to_string(preset.codes.band) + ", offset " + std::to_string(preset.codes.offset) +
             ", icp " + std::to_string(preset.codes.icp) + ", vctrl " + std::to_string(preset.control) + " V");
    figure("band", preset.codes.band);
    figure("offset", preset.codes.offset);
    figure("icp", preset.codes.icp);
    figure("kvco_ghz_per_v", preset.kvco * 1e-9);
    figure("vctrl_preset_v", preset.control);

    // Take the analog part's operating point as the start
    const auto start_point = run_operating_point(setting, "loop_operating_point",
                                                 analog_fixture(preset.codes, preset.control));

    // Find the first feedback edge with the reference held low
    const auto start = run_job(setting, "loop_start", loop_fixture(preset.codes, -1, start_point),
                               "tran 1p 15n 0 5p uic", {"v(fb)"}, 15e-9);
    const auto first = crossings(find_trace(start, "v(fb)"), setting.vdd / 2, 0.1 * setting.vdd, Edge::rising);
    if (first.empty()) throw std::runtime_error("no feedback edge within 15 ns of start");

    // Time the reference so that its first edge leads the first feedback edge by 100 ps
    const double buffer_delay = reference_buffer_delay(setting);
    const auto usable = first.begin();
    const double reference_start = *usable - 100e-12 - 1e-9 - buffer_delay;
    if (reference_start < 0)
        throw std::runtime_error("the first feedback edge comes at " + std::to_string(*usable * 1e9) +
                                 " ns, too early for the reference to lead it");
    progress("first feedback edge at " + std::to_string(*usable * 1e9) + " ns, reference buffer delay " +
             std::to_string(buffer_delay * 1e12) + " ps");

    // Run the closed loop
    progress("closed loop from " + std::to_string(reference_start * 1e9) + " ns");
    const double stop = 400e-9;
    const auto traces = run_job(setting, "loop", loop_fixture(preset.codes, reference_start, start_point),
                                "save v(ref) v(fb) v(vctrl) i(Vdd)\ntran 1p 400n 0 5p uic\nrusage all",
                                {"v(ref)", "v(fb)", "v(vctrl)", "i(Vdd)"}, stop);
    const double level = setting.vdd / 2, hysteresis = 0.1 * setting.vdd;
    const auto reference = crossings(find_trace(traces, "v(ref)"), level, hysteresis, Edge::rising);
    const auto feedback = crossings(find_trace(traces, "v(fb)"), level, hysteresis, Edge::rising);
    const auto record = phase_errors(reference, feedback);
    const auto lock = assess_lock(record, 25, 5e-12);

    // Take supply power over the last 25 reference periods
    if (reference.size() < 26) throw std::runtime_error("fewer than 26 reference edges");
    const double window_start = reference[reference.size() - 26], window_stop = reference.back();
    const double power = -setting.vdd * mean_over(find_trace(traces, "i(Vdd)"), window_start, window_stop);
    const double frequency = mean_frequency(std::vector<double>(feedback.end() - 26, feedback.end())) * feedback_ratio;

    // Write the phase error for the lock plot
    std::ofstream table(setting.dir + "/phase_error.csv");
    table << "time_ns,error_ps\n";
    for (std::size_t k = 0; k < record.error.size(); ++k)
        table << record.reference_time[k] * 1e9 << "," << record.error[k] * 1e12 << "\n";

    figure("initial_error_ps", record.error.empty() ? NAN : record.error.front() * 1e12);
    figure("slips", static_cast<double>(lock.slips));
    figure("spread_ps", lock.largest_spread * 1e12);
    figure("locked", lock.locked ? 1 : 0);
    figure("spe_ps", std::fabs(lock.mean_error) * 1e12);
    figure("power_mw", power * 1e3);
    figure("locked_frequency_ghz", frequency * 1e-9);
    figure("leak_vctrl_na", leakage(setting, preset.codes) * 1e9);
    figure("cpu_s", cpu_seconds());
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2 || (std::strcmp(argv[1], "ring") != 0 && std::strcmp(argv[1], "loop") != 0)) {
        std::fprintf(stderr, "usage: pllbench ring|loop (run by signoff, which sets SIGNOFF_*)\n");
        return 2;
    }
    try {
        const Setting setting = setting_from_environment();
        return std::strcmp(argv[1], "ring") == 0 ? ring_bench(setting) : loop_bench(setting);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pllbench: %s\n", error.what());
        return 1;
    }
}
