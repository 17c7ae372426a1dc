// Loop bench
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <future>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

#include "bench.hpp"
#include "bound_codes.hpp"
#include "characterise.hpp"
#include "loop_model.hpp"
#include "measure.hpp"
#include "preset.hpp"
#include "variation.hpp"

namespace pll {

namespace {

const double static_error_tolerance = 10e-12;
const double frequency_tolerance = 2e-4;
const double phase_step = 20e-12;
const double settling_lead = 100e-12;
const double settling_time = 400e-9;
const int model_timing_repeats = 100;
const double static_error_limit = 20e-12;
const int pump_off_cycles = 3;
// A pass 0.005 % off moves fb by under 1 ps over the run's first 17 ns, a tenth of the lock tolerance
const double pass_tolerance = 5e-5;
const int judged_cycles = 10;

// The loop's codes held static, as the transistor runs hold them
class HeldCodes : public model::Controller {
public:
    explicit HeldCodes(const model::ControllerOutputs& codes) : codes_(codes) {}
    void reset() override {}
    void clock_reference(const model::ControllerInputs&) override {}
    void clock_feedback(const model::ControllerInputs&) override {}
    model::ControllerOutputs outputs() const override { return codes_; }
    void write_register(int, std::uint16_t) override {}
    std::uint16_t read_register(int) override { return 0; }

private:
    model::ControllerOutputs codes_;
};

model::ControllerOutputs held_outputs(const Codes& codes) {
    model::ControllerOutputs held;
    held.icp = codes.icp;
    held.gain = codes.gain;
    held.offset = codes.offset;
    held.band = codes.band;
    held.sel = codes.sel;
    held.zeta = codes.zeta;
    held.dly = codes.dly;
    held.pump_en = true;
    return held;
}

// The model's phase error at each reference edge after a step of the
// feedback phase, less the same run without the step, so that a small
// frequency offset of the model at these codes drops out
std::vector<double> model_step_response(const model::Parameters& parameters, const Codes& codes, double step,
                                        std::size_t cycles) {
    const auto held = held_outputs(codes);
    std::vector<std::vector<double>> runs;
    for (const double start_error : {step, 0.0}) {
        HeldCodes controller(held);
        model::RunOptions options;
        options.noise = false;
        options.start_phase_error_s = start_error;
        model::LoopModel loop(parameters, controller, options);
        loop.run_cycles(static_cast<long>(cycles) + 1);
        if (loop.cycles().size() < cycles) throw std::runtime_error("the model ran fewer cycles than asked");
        std::vector<double> errors;
        for (std::size_t k = 0; k < cycles; ++k) errors.push_back(loop.cycles()[k].phase_error_s);
        runs.push_back(errors);
    }
    std::vector<double> response;
    for (std::size_t k = 0; k < cycles; ++k) response.push_back(runs[0][k] - runs[1][k]);
    return response;
}

// CPU seconds of one model run of the settling case, noiseless at the held
// codes with the feedback `lead` late at the start, for `cycles` reference
// cycles. One run takes milliseconds, so the mean of `repeats` runs is taken.
double model_settling_cpu(const model::Parameters& parameters, const Codes& codes, double lead, long cycles,
                          int repeats) {
    const auto held = held_outputs(codes);
    model::RunOptions options;
    options.noise = false;
    options.start_phase_error_s = lead;
    const double start = thread_cpu_seconds();
    for (int run = 0; run < repeats; ++run) {
        HeldCodes controller(held);
        model::LoopModel loop(parameters, controller, options);
        // Run one cycle more, as the step response does, because the model can
        // record one edge fewer than the cycles it runs
        loop.run_cycles(cycles + 1);
        if (loop.cycles().size() < static_cast<std::size_t>(cycles))
            throw std::runtime_error("the model's settling run ran fewer cycles than asked");
    }
    const double seconds = (thread_cpu_seconds() - start) / repeats;
    if (!(seconds > 0)) throw std::runtime_error("the model's settling run took no measurable CPU time");
    return seconds;
}

// CPU seconds of a transient's ngspice runs, its retries included, from the
// cpu.txt in each attempt's folder
double transient_cpu(const Setting& setting, const std::string& name) {
    double seconds = children_seconds(setting.dir + "/" + name + "/cpu.txt");
    for (const char* retry : {"_retry1", "_retry2"}) {
        const std::string path = setting.dir + "/" + name + retry + "/cpu.txt";
        if (access(path.c_str(), F_OK) == 0) seconds += children_seconds(path);
    }
    if (!(seconds > 0)) throw std::runtime_error("no CPU time recorded for the run " + name);
    return seconds;
}

// Completes a one-code characterisation for a noiseless run at held codes:
// each table takes its measured entry at every index, because only that
// index is read, and the offset poles and noise entries, which such a run
// never reads, take small positive values so that the set validates
model::Parameters for_held_codes(model::Parameters parameters, const Codes& codes) {
    parameters.band_current_a.fill(parameters.band_current_a[codes.band]);
    parameters.offset_factor.fill(parameters.offset_factor[codes.offset]);
    parameters.gain_transconductance_a_per_v.fill(parameters.gain_transconductance_a_per_v[codes.gain]);
    if (parameters.offset_pole_hz <= 0) parameters.offset_pole_hz = 1e6;
    if (parameters.fast_settle_pole_hz <= 0) parameters.fast_settle_pole_hz = 20e6;
    if (parameters.ring_white_a2_per_hz <= 0) parameters.ring_white_a2_per_hz = 1e-40;
    if (parameters.ring_isf_rms <= 0) parameters.ring_isf_rms = 1;
    if (parameters.ring_charge_max_c <= 0) parameters.ring_charge_max_c = 1e-13;
    if (parameters.ring_noise_frequency_hz <= 0) parameters.ring_noise_frequency_hz = target_frequency;
    return parameters;
}

// Codes and control voltage for 4 GHz, with the pump, gain and damping
// codes of the bound table
Preset find_preset(const Setting& setting) {
    const Codes found = band_and_offset(setting, target_frequency);
    const BoundCode bound = weakest_bound_code(read_bound_table(), found.band);
    progress("bound table: class " + std::to_string(bound.speed_class) + ", zeta " + std::to_string(bound.zeta) +
             ", icp16 " + std::to_string(bound.icp16) + ", gain " + std::to_string(bound.gain));
    return preset_for(setting, found, bound, target_frequency);
}

// Nominal pump step and loop resistor, without the passives' scale
const double pump_unit_current = 1e-6;
double filter_resistance(int zeta) { return 3e3 + 1e3 * zeta; }


std::string deck(const char* name) { return deck_circuit(std::string("benches/") + name + ".sp"); }

// Code drivers and parameters for settings.inc
struct Settings {
    Codes codes;
    int comparator_trim = 16;
    enum class Pump { on, off, rises, deck } pump = Pump::on;  // deck: the deck drives pump_en itself
    double pump_on = 0;                                         // s, where pump_en rises
    std::vector<std::pair<std::string, double>> parameters;
    std::string initial_conditions;

    std::string text() const {
        std::ostringstream out;
        out.precision(12);
        out << "* Written by pllbench loop\n"
            << code_word("icp", 8, codes.icp) << code_word("gain", 8, codes.gain)
            << code_word("offset", 8, codes.offset) << code_word("band", 4, codes.band)
            << code_word("zeta", 2, codes.zeta) << code_word("dly", 5, codes.dly) << code_word("sel", 3, codes.sel)
            << code_word("trim", 5, comparator_trim) << code_word("vc_preset", 1, 0)
            << code_word("fast_settle", 1, 0);
        if (pump == Pump::off)
            out << "Vcode_pump_en0 pump_en0_drive 0 0\n";
        else if (pump == Pump::rises)
            out << "Vcode_pump_en0 pump_en0_drive 0 PWL(0 0 " << pump_on << " 0 " << pump_on + 20e-12
                << " {vdd})\n";
        else if (pump == Pump::on)
            out << "Vcode_pump_en0 pump_en0_drive 0 {vdd}\n";
        if (pump != Pump::deck) out << "Rcode_pump_en0 pump_en0_drive pump_en0 1k\n";
        for (const auto& [name, value] : parameters) out << ".param " << name << "=" << value << "\n";
        out << initial_conditions;
        return out.str();
    }
};

// Initial conditions: the analog part's operating point, vctrl and the
// filter's nodes at `control`, and the ring with one stage in transition
std::string loop_start(const std::map<std::string, double>& start, double control, bool whole_loop) {
    std::ostringstream text;
    text.precision(10);
    for (const auto& [node, voltage] : start) {
        if (node.rfind("stub_", 0) == 0 || node == "up" || node == "upb" || node == "dn" || node == "dnb") continue;
        if (node == "vctrl" || node.rfind("xfilter.node_", 0) == 0) continue;
        if (node == "p0" || node == "p1" || node == "p2") continue;
        const bool settling_part = node.rfind("xbias.", 0) == 0 || node.rfind("xpump.", 0) == 0 ||
                                   node.rfind("xfilter.", 0) == 0 || node == "vref" || node == "ibias_cp";
        if (whole_loop || settling_part) text << ".ic v(" << node << ")=" << voltage << "\n";
    }
    text << ".ic v(vctrl)=" << control << " v(xfilter.node_a)=" << control << " v(xfilter.node_b)=" << control
         << " v(xfilter.node_c)=" << control << "\n";
    if (whole_loop) text << ".ic v(p0)=0 v(p1)={vdd} v(p2)=0\n";
    return text.str();
}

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

std::vector<double> rising(const Setting& setting, const std::vector<Trace>& traces, const char* name) {
    return crossings(find_trace(traces, name), setting.vdd / 2, 0.1 * setting.vdd, Edge::rising);
}

// One pump-off pass of the transistor loop deck: the reference runs so that
// the PFD, dividers and sampler are running, and the ring runs free
struct Pass {
    double control = 0;
    double frequency = 0;  // ring, Hz
    double buffer_delay = 0;
    std::vector<double> feedback;
};

Pass pump_off_pass(const Setting& setting, const Codes& codes, const std::map<std::string, double>& start,
                   double control, int number) {
    Settings settings;
    settings.codes = codes;
    settings.pump = Settings::Pump::off;
    settings.parameters = {{"reference_start", 0}, {"reference_step", 0}, {"step_time", 1}};
    settings.initial_conditions = loop_start(start, control, true);
    const double stop = 19e-9;
    const std::vector<std::string> vectors = {"v(ref)", "v(fb)", "v(p0)"};
    const auto traces = run_transient(setting, "loop_pump_off_" + std::to_string(number), deck("loop"),
                                      loop_run(stop, 2.5e-12, vectors), vectors, {{"settings.inc", settings.text()}});
    Pass pass;
    pass.control = control;
    // Take the frequency over the last 6 ns, where the loop will close: the
    // ring is still settling from its initial conditions for about 10 ns
    auto ring_edges = rising(setting, traces, "v(p0)");
    ring_edges.erase(ring_edges.begin(), std::lower_bound(ring_edges.begin(), ring_edges.end(), stop - 6e-9));
    pass.frequency = mean_frequency(ring_edges);
    pass.buffer_delay = edge_delay({1e-9}, rising(setting, traces, "v(ref)"));
    pass.feedback = rising(setting, traces, "v(fb)");
    progress("pump-off pass " + std::to_string(number) + " at vctrl " + std::to_string(control) + " V: ring " +
             std::to_string(pass.frequency * 1e-9) + " GHz");
    return pass;
}

// Reference timing of the transistor runs, so that reference edge
// `pump_off_cycles` meets the feedback edge at the static error
struct Alignment {
    double reference_start = 0;
    double aligned_edge = 0;  // reference edge at which the loop closes
};

Alignment align(const Pass& pass, double static_error) {
    const double earliest = 1e-9 + pass.buffer_delay + pump_off_cycles * reference_period + static_error;
    const auto feedback = std::lower_bound(pass.feedback.begin(), pass.feedback.end(), earliest);
    if (feedback == pass.feedback.end())
        throw std::runtime_error("the pump-off pass has no feedback edge to align the reference with");
    Alignment alignment;
    alignment.aligned_edge = *feedback - static_error;
    alignment.reference_start = alignment.aligned_edge - pass.buffer_delay - 1e-9 - pump_off_cycles * reference_period;
    return alignment;
}

// Leakage into vctrl with the pump off, at three control voltages
std::vector<double> leakage_currents(const Setting& setting, const Codes& codes) {
    std::vector<double> leaks;
    for (const double forced : {0.15, setting.vdd / 2, setting.vdd - 0.15}) {
        Settings leakage;
        leakage.codes = codes;
        leakage.codes.icp = 255;
        leakage.pump = Settings::Pump::deck;
        leakage.parameters = {{"vctrl_forced", forced}};
        Transient run;
        run.stop = 8e-9;
        run.max_step = 20e-12;
        const auto traces = run_transient(setting, "leakage_" + std::to_string(std::lround(forced * 1000)),
                                          deck("loop_leakage"), run, {"i(Vforce)"},
                                          {{"settings.inc", leakage.text()}});
        leaks.push_back(mean_over(find_trace(traces, "i(Vforce)"), 6e-9, 8e-9));
    }
    return leaks;
}

int loop_bench(const Setting& setting) {
    // Find the codes and the control voltage for 4 GHz
    Preset preset = find_preset(setting);
    progress("preset band " + std::to_string(preset.codes.band) + ", offset " + std::to_string(preset.codes.offset) +
             ", icp " + std::to_string(preset.codes.icp) + ", vctrl " + std::to_string(preset.control) + " V");
    figure("band", preset.codes.band);
    figure("offset", preset.codes.offset);
    figure("icp", preset.codes.icp);
    figure("kvco_ghz_per_v", preset.kvco * 1e-9);
    figure("vctrl_preset_v", preset.control);

    // Characterise the loop for the model and measure the leakage meanwhile,
    // because neither needs the runs below. The doubled-wire rerun skips
    // both, because its rows read only the lock, the static error, power and
    // the spur.
    const bool whole = setting.wire_scale < 1.5;
    std::future<model::Parameters> characterised;
    std::future<std::vector<double>> leakage;
    if (whole) {
        progress("characterising the loop at its codes for the model, and the leakage into vctrl");
        characterised = std::async(std::launch::async, [&setting, codes = preset.codes] {
            return for_held_codes(phase_step_parameters(setting, codes), codes);
        });
        leakage = std::async(std::launch::async,
                             [&setting, codes = preset.codes] { return leakage_currents(setting, codes); });
    } else {
        progress("doubled wire loads: the model comparison and the leakage are not run");
    }

    // Take the analog part's operating point
    Settings analog;
    analog.codes = preset.codes;
    analog.parameters = {{"vctrl_start", preset.control}};
    const auto start_point = run_operating_point(setting, "loop_operating_point", deck("loop_analog"),
                                                 {{"settings.inc", analog.text()}});

    // Trim vctrl on the loop deck itself with the pump off, by secant steps
    std::vector<Pass> passes;
    double gain = preset.kvco;
    double control = preset.control;
    for (int number = 1; number <= 4; ++number) {
        passes.push_back(pump_off_pass(setting, preset.codes, start_point, control, number));
        const Pass& last = passes.back();
        if (passes.size() >= 2) {
            const Pass& before = passes[passes.size() - 2];
            if (std::fabs(last.control - before.control) > 1e-3)
                gain = oscillator_gain(before.frequency, before.control, last.frequency, last.control);
        }
        if (std::fabs(last.frequency / target_frequency - 1) < pass_tolerance) break;
        control = last.control + (target_frequency - last.frequency) / gain;
    }
    const Pass& final_pass = passes.back();
    figure("deck_passes", static_cast<double>(passes.size()));
    figure("deck_frequency_error_pct", 100 * (final_pass.frequency / target_frequency - 1));
    figure("deck_kvco_ghz_per_v", gain * 1e-9);
    figure("vctrl_lock_v", final_pass.control);
    figure("reference_buffer_delay_ps", final_pass.buffer_delay * 1e12);

    // Settle from a 100 ps lead with the oscillator fitted to the loop deck
    Settings settling;
    settling.codes = preset.codes;
    const double fit_first_edge = 2.5e-9;
    settling.parameters = {{"reference_start", fit_first_edge - settling_lead - 1e-9 - final_pass.buffer_delay},
                           {"reference_step", 0},
                           {"step_time", 1},
                           {"fit_frequency", final_pass.frequency},
                           {"fit_gain", gain},
                           {"fit_control", final_pass.control},
                           {"fit_ratio", feedback_ratio},
                           {"fit_first_feedback", fit_first_edge}};
    settling.initial_conditions = loop_start(start_point, final_pass.control, false);
    progress("settling run, 400 ns with the fitted oscillator");
    // Keep the 2.5 ps largest step: at 5 ps the static error moved by 0.9 ps
    // at tt (runs ll-base and ll-after-tt), and at 7.5 ps and over the run
    // stalled at the first feedback edge
    const std::vector<std::string> settle_vectors = {"v(ref)", "v(fb)", "v(vctrl)"};
    const auto settle_traces =
        run_transient(setting, "loop_settling", deck("loop_settling"), loop_run(settling_time, 2.5e-12, settle_vectors),
                      settle_vectors, {{"settings.inc", settling.text()}});
    const auto& settle_reference = find_trace(settle_traces, "v(ref)");
    const auto settled = phase_errors(rising(setting, settle_traces, "v(ref)"),
                                      rising(setting, settle_traces, "v(fb)"), settle_reference.time.front(),
                                      settle_reference.time.back());
    const auto settle = judge_settling(settled, settling_lead, 25, 5e-12, static_error_limit);
    const auto& lock = settle.lock;
    {
        const auto& control_trace = find_trace(settle_traces, "v(vctrl)");
        std::ofstream table(setting.dir + "/phase_error.csv");
        table << "time_ns,error_ps,vctrl_v\n";
        for (std::size_t k = 0; k < settled.error.size(); ++k) {
            const double time = settled.reference_time[k];
            const double from = std::max(control_trace.time.front(), time - reference_period);
            table << time * 1e9 << "," << settled.error[k] * 1e12 << "," << mean_over(control_trace, from, time)
                  << "\n";
        }
    }
    figure("settle_initial_error_ps", settle.first_error * 1e12);
    figure("settle_slips", static_cast<double>(lock.slips));
    figure("settle_spread_ps", lock.largest_spread * 1e12);
    figure("settle_pulled_in", settle.pulled_in ? 1 : 0);
    figure("settle_locked", settle.locked ? 1 : 0);
    figure("spe_ps", std::fabs(lock.mean_error) * 1e12);

    // Run the transistor deck in lock: pump off for three cycles, ten cycles
    // judged in lock, then a 20 ps reference step and ten cycles more. One
    // run serves both, because a whole-deck run costs about 10 CPU-minutes
    // at tt; the drift that the run carries from its start is fitted over
    // the judged cycles and taken away from the step's response.
    const Alignment alignment = align(final_pass, lock.mean_error);
    const double step_edge = alignment.aligned_edge + (judged_cycles + 1) * reference_period;
    const double step_time = step_edge - 1e-9 - final_pass.buffer_delay;
    const double run_stop = step_edge + (judged_cycles + 0.6) * reference_period;
    Settings in_lock;
    in_lock.codes = preset.codes;
    in_lock.pump = Settings::Pump::rises;
    in_lock.pump_on = alignment.aligned_edge + 300e-12;
    in_lock.parameters = {{"reference_start", alignment.reference_start},
                          {"reference_step", phase_step},
                          {"step_time", step_time}};
    in_lock.initial_conditions = loop_start(start_point, final_pass.control, true);
    progress("transistor run, pump on at " + std::to_string(in_lock.pump_on * 1e9) + " ns, 20 ps step at " +
             std::to_string(step_edge * 1e9) + " ns");
    const std::vector<std::string> check_vectors = {"v(ref)", "v(fb)", "v(vctrl)", "i(Vdd)"};
    const auto checking = run_transient(setting, "loop_transistors", deck("loop"),
                                        loop_run(run_stop, 2.5e-12, check_vectors), check_vectors,
                                        {{"settings.inc", in_lock.text()}});
    const auto reference_edges = rising(setting, checking, "v(ref)");
    const auto feedback_edges = rising(setting, checking, "v(fb)");
    const auto& check_reference = find_trace(checking, "v(ref)");
    const auto checked =
        phase_errors(reference_edges, feedback_edges, check_reference.time.front(), check_reference.time.back());
    {
        std::ofstream table(setting.dir + "/transistor_error.csv");
        table << "time_ns,error_ps\n";
        for (std::size_t k = 0; k < checked.error.size(); ++k)
            table << checked.reference_time[k] * 1e9 << "," << checked.error[k] * 1e12 << "\n";
    }

    // Judge the ten cycles after the pump turns on; slips count over the whole run
    const double judged_until = alignment.aligned_edge + (judged_cycles + 0.5) * reference_period;
    PhaseRecord ten_cycles = checked;
    ten_cycles.reference_time.clear();
    ten_cycles.error.clear();
    for (std::size_t k = 0; k < checked.error.size(); ++k) {
        if (checked.reference_time[k] >= judged_until) continue;
        ten_cycles.reference_time.push_back(checked.reference_time[k]);
        ten_cycles.error.push_back(checked.error[k]);
    }
    const std::vector<double> judged_feedback(
        feedback_edges.begin(), std::lower_bound(feedback_edges.begin(), feedback_edges.end(), judged_until));
    const auto verdict = judge_in_lock(ten_cycles, judged_feedback, in_lock.pump_on, lock.mean_error,
                                       static_error_tolerance, judged_cycles, feedback_ratio, target_frequency,
                                       frequency_tolerance);
    figure("check_slips", static_cast<double>(verdict.slips));
    figure("check_cycles_judged", static_cast<double>(verdict.judged));
    const auto judged_from =
        std::lower_bound(checked.reference_time.begin(), checked.reference_time.end(), in_lock.pump_on);
    const std::size_t first_judged = static_cast<std::size_t>(judged_from - checked.reference_time.begin());
    figure("check_first_error_ps", first_judged < checked.error.size() ? checked.error[first_judged] * 1e12 : NAN);
    figure("check_last_error_ps", ten_cycles.error.empty() ? NAN : ten_cycles.error.back() * 1e12);
    figure("check_largest_departure_ps", verdict.largest_departure * 1e12);
    figure("check_frequency_error_pct", verdict.frequency_error * 100);
    figure("check_in_lock", verdict.locked ? 1 : 0);

    // Take the reference spur from the control's ripple over the judged cycles
    try {
        const auto spur = reference_spur(find_trace(checking, "v(vctrl)"), in_lock.pump_on, judged_until,
                                         1 / reference_period, preset.kvco);
        figure("spur_vctrl_uv", spur.amplitude_v * 1e6);
        figure("spur_dbc", spur.dbc);
    } catch (const std::runtime_error& error) {
        progress(std::string("reference spur not measured: ") + error.what());
    }

    // Take supply power over the eight reference periods before the step
    const std::size_t periods = 8;
    const auto before_step =
        std::lower_bound(reference_edges.begin(), reference_edges.end(), step_edge - reference_period / 2);
    if (before_step - reference_edges.begin() < static_cast<long>(periods + 1))
        throw std::runtime_error("too few reference edges before the step for power");
    const double window_stop = *(before_step - 1);
    const double window_start = *(before_step - 1 - static_cast<long>(periods));
    figure("power_mw", supply_power(find_trace(checking, "i(Vdd)"), setting.vdd, window_start, window_stop) * 1e3);

    // Take the step's response less the drift fitted over the judged cycles
    const auto difference = detrend(checked, in_lock.pump_on, judged_until);

    // Take the control's floor from the nominal Icp * R of the codes: the pump's unit and the filter's
    // resistor both follow the kit resistor, so the product holds over the passives' spread
    const double floor = step_control_floor(preset.codes.icp * pump_unit_current,
                                            filter_resistance(preset.codes.zeta), phase_step, reference_period);
    const auto response = judge_phase_step(difference, find_trace(checking, "v(vctrl)"), in_lock.pump_on, step_time,
                                           phase_step, reference_period, judged_cycles, floor);
    {
        std::ofstream table(setting.dir + "/step_response.csv");
        table << "time_ns,error_ps,response_ps\n";
        for (std::size_t k = 0; k < difference.error.size(); ++k) {
            const auto edge = std::lower_bound(checked.reference_time.begin(), checked.reference_time.end(),
                                               difference.reference_time[k]);
            table << difference.reference_time[k] * 1e9 << ","
                  << checked.error[static_cast<std::size_t>(edge - checked.reference_time.begin())] * 1e12 << ","
                  << difference.error[k] * 1e12 << "\n";
        }
    }
    figure("step_peak_ps", response.error_peak * 1e12);
    figure("step_last_ps", response.error_last * 1e12);
    figure("step_vctrl_move_mv", response.control_move * 1e3);
    figure("step_vctrl_floor_mv", floor * 1e3);
    figure("step_cycles_to_half", static_cast<double>(response.cycles_to_half));
    figure("step_right_sign", response.right_sign ? 1 : 0);
    figure("step_closed", response.closed ? 1 : 0);

    // Compare the model's response at the same codes, from its own characterisation
    std::vector<double> measured;
    for (std::size_t k = 0; k < difference.error.size(); ++k)
        if (difference.reference_time[k] >= step_time && measured.size() < static_cast<std::size_t>(judged_cycles))
            measured.push_back(difference.error[k] - response.error_before);
    if (measured.size() < static_cast<std::size_t>(judged_cycles))
        throw std::runtime_error("fewer than ten transistor cycles after the phase step");
    // A model that cannot run prints no step_error_pct, so its row fails
    // while the lock figures above stand
    std::optional<model::Parameters> characterisation;
    if (whole) try {
        characterisation = characterised.get();
        const auto modelled = model_step_response(*characterisation, preset.codes, phase_step, judged_cycles);
        std::ofstream table(setting.dir + "/step_agreement.csv");
        table << "cycle,transistors_ps,model_ps\n";
        for (std::size_t k = 0; k < measured.size(); ++k)
            table << k << "," << measured[k] * 1e12 << "," << modelled[k] * 1e12 << "\n";
        figure("step_error_pct", largest_difference_pct(modelled, measured, phase_step));
        figure("model_failed", 0);
    } catch (const std::exception& error) {
        progress(std::string("the model's phase-step response was not run: ") + error.what());
        figure("model_failed", 1);
    }

    // Time the model's run of the settling case against the transistors'
    try {
        const double transistor_cpu = transient_cpu(setting, "loop_settling");
        figure("transistor_settle_cpu_s", transistor_cpu);
        if (characterisation) {
            const double model_cpu = model_settling_cpu(*characterisation, preset.codes, settling_lead,
                                                        std::lround(settling_time / reference_period),
                                                        model_timing_repeats);
            figure("model_settle_cpu_s", model_cpu);
            figure("model_speedup", transistor_cpu / model_cpu);
        }
    } catch (const std::exception& error) {
        progress(std::string("the settling runs were not timed: ") + error.what());
    }

    const bool locked = settle.locked && verdict.locked && response.closed && checked.slips == 0;
    figure("locked", locked ? 1 : 0);

    // Take the leakage into vctrl
    if (whole) try {
        figure("leak_vctrl_na", largest_magnitude(leakage.get()) * 1e9);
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
