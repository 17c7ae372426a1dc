// Loop bench
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench.hpp"
#include "measure.hpp"

namespace pll {

namespace {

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

// Leakage into vctrl with the pump off and every switch open, largest over
// three control voltages, averaged over the last 2 ns of an 8 ns run
double leakage(const Setting& setting, const Codes& codes) {
    double largest = 0;
    for (const double control : {0.15, 0.35, setting.vdd - 0.15}) {
        Transient run;
        run.stop = 8e-9;
        run.max_step = 20e-12;
        const auto traces = run_transient(setting, "leakage_" + std::to_string(static_cast<int>(control * 1000)),
                                          leakage_fixture(codes, control), run, {"i(Vforce)"});
        largest = std::max(largest, std::fabs(mean_over(find_trace(traces, "i(Vforce)"), 6e-9, 8e-9)));
    }
    return largest;
}

// Delay from the reference sine's falling midpoint to ref rising at the PFD
double reference_buffer_delay(const Setting& setting) {
    Transient run;
    run.stop = 3e-9;
    run.max_step = 2e-12;
    const auto traces = run_transient(setting, "reference_buffer", reference_fixture(Codes{}), run,
                                      {"v(reference_in)", "v(ref)"});
    const double level = setting.vdd / 2;
    const auto source = crossings(find_trace(traces, "v(reference_in)"), level, 0.1 * setting.vdd, Edge::falling);
    const auto buffered = crossings(find_trace(traces, "v(ref)"), level, 0.1 * setting.vdd, Edge::rising);
    if (source.empty() || buffered.empty()) throw std::runtime_error("no reference edge in the buffer run");
    return buffered.front() - source.front();
}

// A loop run from initial conditions that saves the vectors it reports
Transient loop_run(double stop, double max_step, const std::vector<std::string>& vectors) {
    Transient run;
    run.stop = stop;
    run.max_step = max_step;
    run.use_initial_conditions = true;
    run.before = "save";
    for (const auto& vector : vectors) run.before += " " + vector;
    run.after = "rusage all";
    return run;
}

// Lock figures of one run at the PFD inputs
struct LoopRecord {
    std::vector<double> reference, feedback;
    PhaseRecord phase;
};

LoopRecord record_loop(const Setting& setting, const std::vector<Trace>& traces) {
    const double level = setting.vdd / 2, hysteresis = 0.1 * setting.vdd;
    LoopRecord record;
    record.reference = crossings(find_trace(traces, "v(ref)"), level, hysteresis, Edge::rising);
    record.feedback = crossings(find_trace(traces, "v(fb)"), level, hysteresis, Edge::rising);
    const auto& reference = find_trace(traces, "v(ref)");
    record.phase = phase_errors(record.reference, record.feedback, reference.time.front(), reference.time.back());
    return record;
}

// Loop bench. A whole 400 ns transistor run takes over 30 minutes a corner,
// so it is replaced by two runs: a 400 ns settling run with the oscillator
// and dividers behavioural and fitted here, and ten reference cycles of the
// whole transistor deck started in lock.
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

    // Take the analog part's operating point as the start of both runs
    const auto start_point = run_operating_point(setting, "loop_operating_point",
                                                 analog_fixture(preset.codes, preset.control));
    const double buffer_delay = reference_buffer_delay(setting);

    // Settle from a 100 ps lead with the fitted oscillator
    OscillatorFit fit;
    fit.frequency = preset.frequency;
    fit.control = preset.vref;
    fit.gain = preset.kvco;
    const double fit_first_edge = 2.5e-9;
    const double settle_stop = 400e-9;
    progress("settling run, 400 ns with the fitted oscillator");
    const std::vector<std::string> settle_vectors = {"v(ref)", "v(fb)", "v(vctrl)"};
    const auto settling = run_transient(
        setting, "loop_settling",
        settling_fixture(preset.codes, fit_first_edge - 100e-12 - 1e-9 - buffer_delay, start_point, fit, fit_first_edge),
        loop_run(settle_stop, 2.5e-12, settle_vectors), settle_vectors);
    const auto settled = record_loop(setting, settling);
    const auto lock = assess_lock(settled.phase, 25, 5e-12);

    // Write the phase error for the lock plot
    {
        const auto& control = find_trace(settling, "v(vctrl)");
        std::ofstream table(setting.dir + "/phase_error.csv");
        table << "time_ns,error_ps,vctrl_v\n";
        for (std::size_t k = 0; k < settled.phase.error.size(); ++k) {
            const double time = settled.phase.reference_time[k];
            const double start = std::max(control.time.front(), time - reference_period);
            table << time * 1e9 << "," << settled.phase.error[k] * 1e12 << "," << mean_over(control, start, time) << "\n";
        }
    }
    figure("settle_initial_error_ps", settled.phase.error.empty() ? NAN : settled.phase.error.front() * 1e12);
    figure("settle_slips", static_cast<double>(lock.slips));
    figure("settle_spread_ps", lock.largest_spread * 1e12);
    figure("settle_locked", lock.locked ? 1 : 0);
    figure("spe_ps", std::fabs(lock.mean_error) * 1e12);

    // Find the transistor deck's first feedback edge with the reference held low
    Transient open_run;
    open_run.stop = 6e-9;
    open_run.max_step = 5e-12;
    open_run.use_initial_conditions = true;
    const auto opening = run_transient(setting, "loop_start", loop_fixture(preset.codes, -1, start_point), open_run,
                                       {"v(fb)"});
    // Skip an edge in the first 1.2 ns, which the counter may give at power-up
    const auto edges = crossings(find_trace(opening, "v(fb)"), setting.vdd / 2, 0.1 * setting.vdd, Edge::rising);
    const auto first = std::lower_bound(edges.begin(), edges.end(), 1.2e-9);
    if (first == edges.end()) throw std::runtime_error("no feedback edge between 1.2 and 6 ns of start");
    const double lead = 30e-12;
    const double reference_start = *first - lead - 1e-9 - buffer_delay;
    if (reference_start < 0) throw std::runtime_error("the reference cannot lead the first feedback edge");

    // Run ten reference cycles of the whole transistor deck from a 30 ps lead
    const double check_stop = *first + 10.5 * reference_period;
    progress("transistor run, ten reference cycles from " + std::to_string(reference_start * 1e9) + " ns");
    const std::vector<std::string> check_vectors = {"v(ref)", "v(fb)", "v(vctrl)", "i(Vdd)"};
    const auto checking = run_transient(setting, "loop_transistors",
                                        loop_fixture(preset.codes, reference_start, start_point),
                                        loop_run(check_stop, 2.5e-12, check_vectors), check_vectors);
    const auto checked = record_loop(setting, checking);
    if (checked.phase.error.size() < 10) throw std::runtime_error("fewer than ten paired cycles in the transistor run");

    // Judge the count, and the sign of the pump's correction in each cycle:
    // vctrl must step up across a cycle where fb lags and down where it leads
    const auto& control = find_trace(checking, "v(vctrl)");
    std::size_t judged = 0, wrong = 0;
    for (std::size_t k = 0; k < checked.phase.error.size(); ++k) {
        const double error = checked.phase.error[k], time = checked.phase.reference_time[k];
        if (std::fabs(error) < 3e-12 || time - 100e-12 < control.time.front() || time + 400e-12 > control.time.back())
            continue;
        const double step = mean_over(control, time + 250e-12, time + 350e-12) -
                            mean_over(control, time - 100e-12, time - 50e-12);
        ++judged;
        if ((step > 0) != (error > 0)) ++wrong;
    }
    const bool right_sign = judged >= 5 && wrong == 0;
    figure("check_slips", static_cast<double>(checked.phase.slips));
    figure("check_first_error_ps", checked.phase.error.front() * 1e12);
    figure("check_last_error_ps", checked.phase.error.back() * 1e12);
    figure("check_cycles_judged", static_cast<double>(judged));
    figure("check_cycles_wrong_sign", static_cast<double>(wrong));
    figure("check_right_sign", right_sign ? 1 : 0);
    figure("locked", lock.locked && checked.phase.slips == 0 && right_sign ? 1 : 0);

    // Take supply power over the transistor run's last eight reference periods
    const std::size_t periods = 8;
    if (checked.reference.size() < periods + 1) throw std::runtime_error("too few reference edges for power");
    const double window_start = checked.reference[checked.reference.size() - 1 - periods];
    const double power = -setting.vdd * mean_over(find_trace(checking, "i(Vdd)"), window_start, checked.reference.back());
    const double frequency =
        mean_frequency(std::vector<double>(checked.feedback.end() - static_cast<long>(periods), checked.feedback.end())) *
        feedback_ratio;
    figure("power_mw", power * 1e3);
    figure("locked_frequency_ghz", frequency * 1e-9);
    try {
        figure("leak_vctrl_na", leakage(setting, preset.codes) * 1e9);
        figure("leak_failed", 0);
    } catch (const std::runtime_error& error) {
        progress(std::string("leakage into vctrl not measured: ") + error.what());
        figure("leak_failed", 1);
    }
    figure("cpu_s", cpu_seconds());
    return 0;
}

const Registration registration("loop", loop_bench);

}  // namespace

}  // namespace pll
