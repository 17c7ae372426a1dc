// Measurement tests
#include <cmath>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure.hpp"
#include "trace.hpp"

using namespace pll;

namespace {

const double pi = 3.14159265358979323846;
const std::string cases_dir = CASES_DIR;

Trace sine(double frequency, double step, double stop, double phase = 0) {
    Trace trace{"v(x)", {}, {}};
    for (double time = 0; time <= stop; time += step) {
        trace.time.push_back(time);
        trace.value.push_back(0.35 + 0.35 * std::sin(2 * pi * frequency * time + phase));
    }
    return trace;
}

std::vector<double> comb(double period, int count, double shift) {
    std::vector<double> times;
    for (int k = 0; k < count; ++k) times.push_back(k * period + shift);
    return times;
}

}  // namespace

TEST_CASE("rising crossings of a 1 GHz sine fall a quarter period into each cycle") {
    const auto edges = crossings(sine(1e9, 1e-12, 5e-9, -pi / 2), 0.35, 0.05, Edge::rising);
    check::require(edges.size() >= 4, "four rising edges");
    check::near(edges[0], 0.25e-9, 0.05e-12, "first rising edge");
    check::near(edges[3], 3.25e-9, 0.05e-12, "fourth rising edge");
}

TEST_CASE("falling crossings sit half a period after rising ones") {
    const auto falling = crossings(sine(1e9, 1e-12, 5e-9, -pi / 2), 0.35, 0.05, Edge::falling);
    check::near(falling[0], 0.75e-9, 0.05e-12, "first falling edge");
}

TEST_CASE("mean frequency tells 1 GHz from 2 GHz") {
    const auto slow = crossings(sine(1e9, 1e-12, 10e-9), 0.35, 0.05, Edge::rising);
    const auto fast = crossings(sine(2e9, 1e-12, 10e-9), 0.35, 0.05, Edge::rising);
    check::near(mean_frequency(slow), 1e9, 1e5, "1 GHz");
    check::near(mean_frequency(fast), 2e9, 2e5, "2 GHz");
}

TEST_CASE("ringing at the threshold counts as one edge") {
    Trace trace{"v(x)", {0, 1, 2, 3, 4, 5, 6}, {0, 0.36, 0.34, 0.37, 0.7, 0.7, 0.0}};
    const auto edges = crossings(trace, 0.35, 0.1, Edge::rising);
    check::require(edges.size() == 1, "one rising edge, got " + std::to_string(edges.size()));
}

TEST_CASE("a lagging feedback edge gives a positive error") {
    const auto record = phase_errors(comb(4e-9, 20, 1e-9), comb(4e-9, 20, 1e-9 + 30e-12), 0, 80e-9);
    check::require(record.slips == 0, "no slip");
    check::near(record.error.back(), 30e-12, 1e-15, "error of a 30 ps lag");
}

TEST_CASE("a leading feedback edge gives a negative error") {
    const auto record = phase_errors(comb(4e-9, 20, 1e-9), comb(4e-9, 20, 1e-9 - 20e-12), 0, 80e-9);
    check::near(record.error[5], -20e-12, 1e-15, "error of a 20 ps lead");
}

TEST_CASE("an error that dithers about zero is no slip") {
    auto feedback = comb(4e-9, 20, 1e-9);
    for (std::size_t k = 0; k < feedback.size(); ++k) feedback[k] += k % 2 ? 1e-12 : -1e-12;
    const auto record = phase_errors(comb(4e-9, 20, 1e-9), feedback, 0, 80e-9);
    check::require(record.slips == 0, "no slip, got " + std::to_string(record.slips));
    // The first window reaches before the run, so error[2] is the fourth edge's
    check::near(record.error[2], 1e-12, 1e-15, "error of an odd cycle");
}

TEST_CASE("a missing feedback edge is a slip") {
    auto feedback = comb(4e-9, 20, 1e-9 + 10e-12);
    feedback.erase(feedback.begin() + 7);
    check::require(phase_errors(comb(4e-9, 20, 1e-9), feedback, 0, 80e-9).slips == 1, "one slip");
}

TEST_CASE("an extra feedback edge is a slip") {
    auto feedback = comb(4e-9, 20, 1e-9 + 10e-12);
    feedback.insert(feedback.begin() + 8, 8 * 4e-9 + 1e-9 + 2e-9);
    check::require(phase_errors(comb(4e-9, 20, 1e-9), feedback, 0, 80e-9).slips == 1, "one slip");
}

TEST_CASE("lock holds when the last 25 errors stay within 5 ps") {
    PhaseRecord record;
    for (int k = 0; k < 40; ++k) record.error.push_back(k < 15 ? 80e-12 : 10e-12 + (k % 2 ? 4e-12 : -4e-12));
    const auto lock = assess_lock(record, 25, 5e-12);
    check::require(lock.locked, "locked");
    check::near(lock.mean_error, 10e-12 + 4e-12 / 25, 1e-15, "mean error");
}

TEST_CASE("one error 6 ps off the mean breaks lock, in either order") {
    for (int order = 0; order < 2; ++order) {
        PhaseRecord record;
        for (int k = 0; k < 25; ++k) record.error.push_back(0);
        record.error[10] = order ? 6e-12 : -3e-12;
        record.error[20] = order ? -3e-12 : 6e-12;
        const auto lock = assess_lock(record, 25, 5e-12);
        check::require(!lock.locked, "not locked");
        check::near(lock.largest_spread, 6e-12 - 3e-12 / 25, 1e-15, "largest spread");
    }
}

TEST_CASE("a slip breaks lock however quiet the error") {
    PhaseRecord record;
    record.error.assign(30, 1e-12);
    record.slips = 1;
    check::require(!assess_lock(record, 25, 5e-12).locked, "not locked");
}

TEST_CASE("lock needs the whole window") {
    PhaseRecord record;
    record.error.assign(10, 0);
    check::throws([&] { assess_lock(record, 25, 5e-12); }, "short record");
}

TEST_CASE("mean of a constant and of a ramp") {
    Trace constant{"i(vdd)", {0, 1e-9, 2e-9, 3e-9}, {2e-3, 2e-3, 2e-3, 2e-3}};
    check::near(mean_over(constant, 0.5e-9, 2.5e-9), 2e-3, 1e-12, "constant");
    Trace ramp{"v(x)", {0, 0.25, 1.0}, {0, 0.25, 1.0}};
    check::near(mean_over(ramp, 0, 1), 0.5, 1e-12, "ramp");
    check::near(mean_over(ramp, 0.5, 1), 0.75, 1e-12, "half ramp");
}

TEST_CASE("a window outside the trace fails") {
    Trace ramp{"v(x)", {0, 1}, {0, 1}};
    check::throws([&] { mean_over(ramp, 0.5, 2); }, "window past the end");
    check::throws([&] { mean_over(ramp, 0.5, 0.5); }, "empty window");
}

TEST_CASE("least band overlap picks the worst pair, first or last") {
    check::near(least_band_overlap_pct({1, 1.8, 2.5}, {2, 3, 4}), 20.0, 1e-9, "worst pair first");
    check::near(least_band_overlap_pct({1, 1.5, 2.9}, {2, 3, 4}), 100.0 * 0.1 / 1.1, 1e-9, "worst pair last");
}

TEST_CASE("a gap between bands is a negative overlap") {
    check::near(least_band_overlap_pct({1, 2.2}, {2, 3}), -25.0, 1e-9, "gap of a quarter band");
}

TEST_CASE("band overlap refuses bad input") {
    check::throws([] { least_band_overlap_pct({1, 2}, {2}); }, "unequal lists");
    check::throws([] { least_band_overlap_pct({1}, {2}); }, "one band");
    check::throws([] { least_band_overlap_pct({1, 3}, {2, 2.5}); }, "band with no width");
}

TEST_CASE("a good simulation table reads") {
    const auto traces = read_table(cases_dir + "/table_good.txt");
    check::require(traces.size() == 2, "two traces");
    const auto& current = find_trace(traces, "i(vdd)");
    check::near(current.value[2], -3e-3, 1e-15, "last current");
    check::near(current.time[1], 1e-12, 1e-24, "second time");
}

TEST_CASE("a missing or damaged table fails") {
    check::throws([] { read_table(cases_dir + "/no_such_table.txt"); }, "missing file");
    check::throws([] { read_table(cases_dir + "/table_garbled.txt"); }, "garbled number");
    check::throws([] { read_table(cases_dir + "/table_short.txt"); }, "short row");
    check::throws([] { read_table(cases_dir + "/table_backwards.txt"); }, "time backwards");
    const auto traces = read_table(cases_dir + "/table_good.txt");
    check::throws([&] { find_trace(traces, "v(fb)"); }, "absent trace");
}

TEST_CASE("a feedback that stops is a slip in every window after it") {
    const auto feedback = comb(4e-9, 10, 1e-9 + 5e-12);
    const auto record = phase_errors(comb(4e-9, 20, 1e-9), feedback, 0, 80e-9);
    check::require(record.slips == 10, "ten slips, got " + std::to_string(record.slips));
    check::require(record.windows == 19, "nineteen windows judged, got " + std::to_string(record.windows));
}

TEST_CASE("windows reaching outside the run are not judged") {
    const auto record = phase_errors(comb(4e-9, 20, 1e-9), comb(4e-9, 20, 1e-9), 0, 40e-9);
    check::require(record.windows == 9, "nine windows inside 40 ns, got " + std::to_string(record.windows));
    check::throws([] { phase_errors(comb(4e-9, 20, 1e-9), {}, 5e-9, 5e-9); }, "empty run");
}

TEST_CASE("a NaN sample fails a crossing search") {
    Trace trace{"v(x)", {0, 1, 2, 3}, {0, 0.7, NAN, 0}};
    check::throws([&] { crossings(trace, 0.35, 0.05, Edge::rising); }, "NaN sample");
}

TEST_CASE("band ends take the lowest low and highest high, in either order") {
    const auto forward = band_ends({1.0, 1.8, 2.5}, {2.0, 3.0, 4.0});
    const auto backward = band_ends({2.5, 1.8, 1.0}, {4.0, 3.0, 2.0});
    check::near(forward.low, 1.0, 0, "low, forward");
    check::near(forward.high, 4.0, 0, "high, forward");
    check::near(backward.low, 1.0, 0, "low, backward");
    check::near(backward.high, 4.0, 0, "high, backward");
    check::throws([] { band_ends({1.0, NAN}, {2.0, 3.0}); }, "NaN end");
    check::throws([] { band_ends({}, {}); }, "no band");
}

TEST_CASE("largest magnitude keeps the sign-blind worst, in either order") {
    check::near(largest_magnitude({0.5e-9, -1.2e-9, 0.7e-9}), 1.2e-9, 0, "negative worst");
    check::near(largest_magnitude({1.2e-9, -0.5e-9}), 1.2e-9, 0, "positive worst first");
    check::near(largest_magnitude({-0.5e-9, 1.2e-9}), 1.2e-9, 0, "positive worst last");
    check::throws([] { largest_magnitude({1e-9, NAN}); }, "NaN");
    check::throws([] { largest_magnitude({}); }, "empty");
}

TEST_CASE("oscillator gain is the slope between two runs") {
    check::near(oscillator_gain(4.0e9, 0.35, 4.06e9, 0.37), 3e9, 1, "3 GHz/V");
    check::near(oscillator_gain(4.06e9, 0.37, 4.0e9, 0.35), 3e9, 1, "runs in the other order");
    check::throws([] { oscillator_gain(4.06e9, 0.35, 4.0e9, 0.37); }, "falling gain");
    check::throws([] { oscillator_gain(4.0e9, 0.35, 4.06e9, 0.35); }, "same control");
}

TEST_CASE("supply power has the delivering sign and the supply's voltage") {
    Trace current{"i(vdd)", {0, 1e-9, 2e-9}, {-2e-3, -2e-3, -2e-3}};
    check::near(supply_power(current, 0.7, 0, 2e-9), 1.4e-3, 1e-12, "1.4 mW");
    current.value = {2e-3, 2e-3, 2e-3};
    check::near(supply_power(current, 0.7, 0, 2e-9), -1.4e-3, 1e-12, "a sinking source reads negative");
}

TEST_CASE("edge delay pairs the first source edge with the next output edge") {
    check::near(edge_delay({1e-9, 5e-9}, {0.2e-9, 1.03e-9, 5.03e-9}), 30e-12, 1e-18, "30 ps");
    check::throws([] { edge_delay({1e-9}, {0.5e-9}); }, "no output edge after");
    check::throws([] { edge_delay({}, {1e-9}); }, "no source edge");
}

namespace {

// A record of steady errors with one cycle changed
PhaseRecord steady_record(double error, int changed, double changed_error) {
    PhaseRecord record;
    for (int k = 0; k < 13; ++k) {
        record.reference_time.push_back(1e-9 + 4e-9 * k);
        record.error.push_back(k == changed ? changed_error : error);
    }
    record.windows = 13;
    return record;
}

}  // namespace

TEST_CASE("in lock: errors near the static error and the frequency on target") {
    const auto record = steady_record(3e-12, -1, 0);
    const auto feedback = comb(4e-9, 13, 1e-9 + 3e-12);
    const auto verdict = judge_in_lock(record, feedback, 12e-9, 1e-12, 10e-12, 10, 16, 4e9, 2e-4);
    check::require(verdict.locked, "locked");
    check::require(verdict.judged == 10, "ten judged, got " + std::to_string(verdict.judged));
    check::near(verdict.largest_departure, 2e-12, 1e-18, "departure");
    check::near(verdict.frequency, 4e9, 1, "4 GHz");
}

TEST_CASE("in lock fails on one error 11 ps off, early or late") {
    for (const int changed : {4, 12}) {
        const auto record = steady_record(1e-12, changed, 12e-12);
        const auto verdict = judge_in_lock(record, comb(4e-9, 13, 1e-9), 12e-9, 1e-12, 10e-12, 10, 16, 4e9, 2e-4);
        check::require(!verdict.locked, "not locked with cycle " + std::to_string(changed) + " off");
        check::near(verdict.largest_departure, 11e-12, 1e-18, "departure");
    }
}

TEST_CASE("in lock fails on a loop drifting 0.5 percent, and on a slip") {
    std::vector<double> feedback;
    for (int k = 0; k < 13; ++k) feedback.push_back(1e-9 + 4e-9 * 1.005 * k);
    auto record = steady_record(0, -1, 0);
    const auto drifting = judge_in_lock(record, feedback, 12e-9, 0, 1, 10, 16, 4e9, 2e-4);
    check::require(!drifting.locked, "a drifting loop is not locked");
    check::near(drifting.frequency_error, 1 / 1.005 - 1, 1e-9, "frequency error");
    record.slips = 1;
    check::require(!judge_in_lock(record, comb(4e-9, 13, 1e-9), 12e-9, 0, 10e-12, 10, 16, 4e9, 2e-4).locked,
                   "a slip breaks lock");
}

TEST_CASE("in lock fails when the feedback stops") {
    const auto record = phase_errors(comb(4e-9, 14, 1e-9), comb(4e-9, 6, 1e-9), 0, 56e-9);
    const auto verdict = judge_in_lock(record, comb(4e-9, 6, 1e-9), 12e-9, 0, 10e-12, 10, 16, 4e9, 2e-4);
    check::require(!verdict.locked, "not locked");
    check::require(verdict.slips == 8, "eight slips, got " + std::to_string(verdict.slips));
}

namespace {

// A 20 ps step at 20 ns that decays, with a control that moves `direction`
void step_case(double step, double direction, double decay, PhaseRecord& record, Trace& control) {
    record = PhaseRecord{};
    control = Trace{"v(vctrl)", {}, {}};
    for (int k = 0; k < 15; ++k) {
        const double time = 4e-9 * k;
        record.reference_time.push_back(time);
        // Errors before 8 ns belong to the open loop and must not enter the baseline
        const double open_loop = time < 8e-9 ? 50e-12 : 0;
        record.error.push_back(time < 20e-9 ? 1e-12 + open_loop
                                            : 1e-12 + step * std::pow(decay, (time - 20e-9) / 4e-9));
    }
    for (int k = 0; k <= 640; ++k) {
        const double time = 0.1e-9 * k;
        control.time.push_back(time);
        control.value.push_back(0.35 + (time > 20e-9 ? direction * 1e-3 * (time - 20e-9) / 44e-9 : 0));
    }
}

}  // namespace

TEST_CASE("a lagging step corrected by a rising control has the right sign") {
    PhaseRecord record;
    Trace control;
    step_case(20e-12, 1, 0.7, record, control);
    const auto response = judge_phase_step(record, control, 8e-9, 20e-9, 20e-12, 4e-9, 10, 0);
    check::require(response.right_sign, "right sign");
    check::near(response.error_peak, 20e-12, 1e-18, "peak");
    check::near(response.control_move, 1e-3 * (44e-9 - 2e-9) / 44e-9, 2e-5, "control move");
}

TEST_CASE("a control that rises and returns, as in a type-II loop, has the right sign") {
    PhaseRecord record;
    Trace control;
    step_case(20e-12, 1, 0.7, record, control);

    // Rise by 1 mV over 8 ns after the step, then fall back to where it was
    for (std::size_t k = 0; k < control.time.size(); ++k) {
        const double after = control.time[k] - 20e-9;
        control.value[k] = 0.35 + (after <= 0 ? 0 : after < 8e-9 ? 1e-3 * after / 8e-9 : 1e-3 * std::exp(-(after - 8e-9) / 8e-9));
    }
    const auto response = judge_phase_step(record, control, 8e-9, 20e-9, 20e-12, 4e-9, 10, 0);
    check::require(response.right_sign, "right sign");
    check::require(response.control_move > 0.5e-3, "excursion up");

    // The same shape downwards is the wrong sign
    for (auto& value : control.value) value = 0.7 - value;
    check::require(!judge_phase_step(record, control, 8e-9, 20e-9, 20e-12, 4e-9, 10, 0).right_sign, "excursion down");
}

TEST_CASE("a control moving the wrong way, or an error that grows, is caught") {
    PhaseRecord record;
    Trace control;
    step_case(20e-12, -1, 0.7, record, control);
    check::require(!judge_phase_step(record, control, 8e-9, 20e-9, 20e-12, 4e-9, 10, 0).right_sign, "control falls");
    step_case(20e-12, 1, 1.1, record, control);
    check::require(!judge_phase_step(record, control, 8e-9, 20e-9, 20e-12, 4e-9, 10, 0).right_sign, "error grows");
    step_case(-20e-12, -1, 0.7, record, control);
    check::require(judge_phase_step(record, control, 8e-9, 20e-9, -20e-12, 4e-9, 10, 0).right_sign, "leading step, falling control");
    check::throws([&] { judge_phase_step(record, control, 8e-9, 20e-9, 0, 4e-9, 10, 0); }, "zero step");
    check::throws([&] { judge_phase_step(record, control, 20e-9, 20e-9, 20e-12, 4e-9, 10, 0); }, "no error before the step");
}

namespace {

// A sampled type-II loop, one step a reference period: the pump's charge
// goes into C and through R, and the ring's frequency moves the next
// feedback edge. `polarity` is 1 for a working pump, 0 for a dead one and -1
// for one of the wrong sign. The reference is stepped by `step` (positive:
// earlier, so the feedback lags more) at edge `step_edge`.
struct SampledLoop {
    PhaseRecord record;
    Trace control{"v(vctrl)", {}, {}};
};

SampledLoop sampled_loop(double polarity, double start_error, int step_edge, double step, int edges) {
    const double period = 4e-9, pump = 100e-6, resistance = 3e3, capacitance = 17e-12;
    const double kvco = 2.5e9, target = 4e9, vref = 0.35;
    SampledLoop loop;
    loop.record.windows = static_cast<std::size_t>(edges);
    double error = start_error, integral = 0;
    for (int k = 0; k < edges; ++k) {
        if (k == step_edge) error += step;
        loop.record.reference_time.push_back(period * (k + 1));
        loop.record.error.push_back(error);

        // Hold the period's mean control over the next period
        const double charge = polarity * pump * error;
        integral += charge / capacitance;
        const double control = vref + integral + charge * resistance / period;
        for (int j = 0; j < 10; ++j) {
            loop.control.time.push_back(period * (k + 1) + period * j / 10);
            loop.control.value.push_back(control);
        }
        error -= period * kvco * (control - vref) / target;
    }
    return loop;
}

}  // namespace

TEST_CASE("a sampled loop settles from a 100 ps lead inside 20 ps") {
    const auto loop = sampled_loop(1, 100e-12, 1000, 0, 100);
    const auto verdict = judge_settling(loop.record, 100e-12, 25, 5e-12, 20e-12);
    check::require(verdict.locked, "settled and locked");
    check::near(verdict.first_error, 100e-12, 1e-18, "first error is the lead");
    check::near(verdict.lock.mean_error, 0, 0.5e-12, "mean error");
}

TEST_CASE("an open loop that holds its lead is not settled") {
    // Dead pump, oscillator on frequency: the errors are steady, so assess_lock alone reads locked
    const auto loop = sampled_loop(0, 100e-12, 1000, 0, 100);
    const auto verdict = judge_settling(loop.record, 100e-12, 25, 5e-12, 20e-12);
    check::require(verdict.lock.locked, "steady errors pass assess_lock");
    check::require(!verdict.pulled_in && !verdict.locked, "an open loop fails");
}

TEST_CASE("a pump of the wrong sign does not settle") {
    const auto loop = sampled_loop(-1, 100e-12, 1000, 0, 100);
    check::require(!judge_settling(loop.record, 100e-12, 25, 5e-12, 20e-12).locked, "reversed pump");
}

TEST_CASE("a settling run that starts far from its lead, or lags the other way, is refused") {
    // A run that starts already in lock shows no pull-in
    const auto started = sampled_loop(1, 10e-12, 1000, 0, 100);
    check::require(!judge_settling(started.record, 100e-12, 25, 5e-12, 20e-12).locked, "no lead applied");
    const auto opposite = sampled_loop(1, -100e-12, 1000, 0, 100);
    check::require(!judge_settling(opposite.record, 100e-12, 25, 5e-12, 20e-12).locked, "lead of the other sign");
    check::require(judge_settling(opposite.record, -100e-12, 25, 5e-12, 20e-12).locked, "a leading start judged as one");
    check::throws([&] { judge_settling(opposite.record, 0, 25, 5e-12, 20e-12); }, "zero lead");
    check::throws([] { judge_settling(PhaseRecord{}, 100e-12, 25, 5e-12, 20e-12); }, "empty record");
}

TEST_CASE("a sampled loop closes a 20 ps step within ten cycles") {
    const auto loop = sampled_loop(1, 0, 5, 20e-12, 20);
    const double floor = step_control_floor(100e-6, 3e3, 20e-12, 4e-9);
    const auto response = judge_phase_step(loop.record, loop.control, 4e-9, 22e-9, 20e-12, 4e-9, 10, floor);
    check::require(response.closed, "closed");
    check::require(response.cycles_to_half >= 2 && response.cycles_to_half <= 5,
                   "under half within five cycles, got " + std::to_string(response.cycles_to_half));
    check::require(response.control_move > floor, "control past its floor");
}

TEST_CASE("a dead pump or a pump of the wrong sign does not close the step") {
    const double floor = step_control_floor(100e-6, 3e3, 20e-12, 4e-9);
    const auto dead = sampled_loop(0, 0, 5, 20e-12, 20);
    const auto held = judge_phase_step(dead.record, dead.control, 4e-9, 22e-9, 20e-12, 4e-9, 10, floor);
    check::require(!held.closed && held.cycles_to_half == 0, "dead pump");
    const auto reversed = sampled_loop(-1, 0, 5, 20e-12, 20);
    check::require(!judge_phase_step(reversed.record, reversed.control, 4e-9, 22e-9, 20e-12, 4e-9, 10, floor).closed,
                   "reversed pump");
}

TEST_CASE("a step that halves late, or a control under its floor, is not closed") {
    const double floor = step_control_floor(100e-6, 3e3, 20e-12, 4e-9);
    const auto loop = sampled_loop(1, 0, 5, 20e-12, 20);
    const auto response = judge_phase_step(loop.record, loop.control, 4e-9, 22e-9, 20e-12, 4e-9, 10, floor);
    const std::size_t late = response.cycles_to_half - 1;
    check::require(!judge_phase_step(loop.record, loop.control, 4e-9, 22e-9, 20e-12, 4e-9, late, floor).closed,
                   "one cycle too few");
    check::require(!judge_phase_step(loop.record, loop.control, 4e-9, 22e-9, 20e-12, 4e-9, 10,
                                     2 * std::fabs(response.control_move)).closed, "control under its floor");
}

TEST_CASE("control floor of a 20 ps step at 100 uA and 3 kOhm") {
    check::near(step_control_floor(100e-6, 3e3, 20e-12, 4e-9), 0.375e-3, 1e-12, "a quarter of 1.5 mV");
    check::near(step_control_floor(100e-6, 3e3, -20e-12, 4e-9), 0.375e-3, 1e-12, "a leading step");
    check::near(step_control_floor(200e-6, 6e3, 20e-12, 4e-9), 1.5e-3, 1e-12, "four times the product");
    check::throws([] { step_control_floor(0, 3e3, 20e-12, 4e-9); }, "no current");
    check::throws([] { step_control_floor(100e-6, NAN, 20e-12, 4e-9); }, "resistance not a number");
}

TEST_CASE("a fitted drift is taken away and a later step kept") {
    PhaseRecord record;
    for (int k = 0; k < 20; ++k) {
        const double time = 4e-9 * (k + 1);
        record.reference_time.push_back(time);
        // 3 ps offset, 0.4 ps a cycle of drift, and a 20 ps step from edge 10 decaying by 0.7 a cycle
        record.error.push_back(3e-12 + 0.4e-12 * k + (k >= 10 ? 20e-12 * std::pow(0.7, k - 10) : 0));
    }
    const auto detrended = detrend(record, 8e-9, 40e-9);
    check::require(detrended.error.size() == 19, "errors from the second edge on");
    check::near(detrended.error[0], 0, 1e-18, "no error before the step");
    check::near(detrended.error[8], 0, 1e-18, "the edge before the step, past the fitted window");
    check::near(detrended.error[9], 20e-12, 1e-18, "the step itself");
    check::near(detrended.error[11], 20e-12 * 0.49, 1e-18, "two cycles on");

    // A drift of the other sign is taken away just the same
    for (int k = 0; k < 20; ++k) record.error[static_cast<std::size_t>(k)] -= 0.8e-12 * k;
    check::near(detrend(record, 8e-9, 40e-9).error[9], 20e-12, 1e-18, "falling drift");
}

TEST_CASE("a drift fit with too few errors, or a garbled error, fails") {
    PhaseRecord record;
    record.reference_time = {4e-9, 8e-9, 12e-9};
    record.error = {1e-12, 2e-12, 3e-12};
    check::throws([&] { detrend(record, 4e-9, 12e-9); }, "two errors");
    check::near(detrend(record, 4e-9, 16e-9).error[2], 0, 1e-18, "three errors on a line");
    record.error[1] = NAN;
    check::throws([&] { detrend(record, 4e-9, 16e-9); }, "not a number");
}

TEST_CASE("the code below a target on a power law, in few runs, as a bisection finds it") {
    for (const double target : {3.61e9, 3.75e9, 3.91e9}) {
        int runs = 0;
        auto frequency = [&runs](int code) {
            ++runs;
            return 3.6e9 * std::pow(1 + 0.15 * code / 255.0, 0.6);
        };
        const int code = code_below(frequency, target, frequency(0), frequency(255));
        const int searched = runs - 2;

        // Compare with a plain bisection
        int lowest = 0, highest = 255;
        while (highest - lowest > 1) {
            const int middle = (lowest + highest) / 2;
            (frequency(middle) < target ? lowest : highest) = middle;
        }
        check::require(code == lowest, "code " + std::to_string(code) + " against " + std::to_string(lowest));
        check::require(searched <= 4, "at most four runs, took " + std::to_string(searched));
    }
}

TEST_CASE("a code search outside the band or on a falling curve fails") {
    auto rising = [](int code) { return 3.6e9 + 1e6 * code; };
    check::throws([&] { code_below(rising, 3.5e9, rising(0), rising(255)); }, "target below code 0");
    check::throws([&] { code_below(rising, 3.9e9, rising(0), rising(255)); }, "target above code 255");
    auto dented = [](int code) { return code == 127 || code == 128 ? 3.0e9 : 3.6e9 + 1e6 * code; };
    check::throws([&] { code_below(dented, 3.7275e9, dented(0), dented(255)); }, "a frequency under code 0's");
}

TEST_CASE("largest response difference as a share of the step") {
    check::near(largest_difference_pct({0, 10e-12, 5e-12}, {0, 12e-12, 5e-12}, 20e-12), 10, 1e-9, "2 ps of 20");
    check::near(largest_difference_pct({0, 14e-12, 5e-12}, {0, 10e-12, 5e-12}, 20e-12), 20, 1e-9, "4 ps of 20");
    check::throws([] { largest_difference_pct({0, 1}, {0}, 20e-12); }, "unequal lengths");
    check::throws([] { largest_difference_pct({0}, {0}, 0); }, "zero step");
}

namespace {

// A control voltage at 0.35 V with a drift of 0.2 mV/ns and a ripple of
// `amplitude` at `frequency`, on ngspice-like uneven steps of 1 and 7 ps
Trace rippled_control(double amplitude, double frequency, double phase, double stop) {
    Trace trace{"v(vctrl)", {}, {}};
    double time = 0;
    for (int k = 0; time <= stop; ++k) {
        trace.time.push_back(time);
        trace.value.push_back(0.35 + 0.2e6 * time + amplitude * std::sin(2 * pi * frequency * time + phase));
        time += k % 2 == 0 ? 1e-12 : 7e-12;
    }
    return trace;
}

}  // namespace

TEST_CASE("a 1 mV ripple at 250 MHz with 2 GHz/V gives -48.0 dBc, the drift taken away") {
    const auto spur = reference_spur(rippled_control(1e-3, 250e6, 0.3, 45e-9), 3e-9, 43e-9, 250e6, 2e9);
    check::require(spur.periods == 10, "ten whole periods, got " + std::to_string(spur.periods));
    check::near(spur.amplitude_v, 1e-3, 1e-6, "ripple amplitude");
    check::near(spur.index, 8e-3, 1e-5, "FM index");
    check::near(spur.dbc, 20 * std::log10(4e-3), 0.5, "sideband");
    check::near(spur.dbc, -47.96, 0.05, "sideband, tight");
}

TEST_CASE("twice the ripple or twice the gain gives 6 dB more, at any phase") {
    const auto base = reference_spur(rippled_control(1e-3, 250e6, 0.3, 45e-9), 3e-9, 43e-9, 250e6, 2e9);
    const auto doubled = reference_spur(rippled_control(2e-3, 250e6, 1.9, 45e-9), 3e-9, 43e-9, 250e6, 2e9);
    const auto steeper = reference_spur(rippled_control(1e-3, 250e6, -2.2, 45e-9), 3e-9, 43e-9, 250e6, 4e9);
    check::near(doubled.dbc - base.dbc, 6.02, 0.05, "twice the ripple");
    check::near(steeper.dbc - base.dbc, 6.02, 0.05, "twice the gain");
    const auto halved = reference_spur(rippled_control(0.5e-3, 250e6, 0.3, 45e-9), 3e-9, 43e-9, 250e6, 2e9);
    check::near(halved.dbc - base.dbc, -6.02, 0.05, "half the ripple");
}

TEST_CASE("a ripple at 500 MHz gives far less than the same at 250 MHz") {
    const auto fundamental = reference_spur(rippled_control(1e-3, 250e6, 0.3, 45e-9), 3e-9, 43e-9, 250e6, 2e9);
    const auto harmonic = reference_spur(rippled_control(1e-3, 500e6, 0.3, 45e-9), 3e-9, 43e-9, 250e6, 2e9);
    check::require(harmonic.dbc < fundamental.dbc - 40,
                   "500 MHz at " + check::format(harmonic.dbc) + " dBc against " + check::format(fundamental.dbc));
}

TEST_CASE("the spur is taken over the last whole periods, so a ripple that ends before them is not seen") {
    auto trace = rippled_control(0.1e-3, 250e6, 0.3, 45e-9);
    for (std::size_t k = 0; k < trace.time.size(); ++k)
        if (trace.time[k] < 5e-9) trace.value[k] += 5e-3 * std::sin(2 * pi * 250e6 * trace.time[k]);
    const auto spur = reference_spur(trace, 4e-9, 43e-9, 250e6, 2e9);
    check::require(spur.periods == 9, "nine whole periods of 9.75, got " + std::to_string(spur.periods));
    check::near(spur.amplitude_v, 0.1e-3, 1e-6, "the last periods' ripple alone");
}

TEST_CASE("a spur window under one period, outside the trace, or on a missing or garbled trace fails") {
    const auto trace = rippled_control(1e-3, 250e6, 0.3, 45e-9);
    check::throws([&] { reference_spur(trace, 3e-9, 6.9e-9, 250e6, 2e9); }, "3.9 ns window");
    check::throws([&] { reference_spur(trace, 3e-9, 3e-9, 250e6, 2e9); }, "empty window");
    check::throws([&] { reference_spur(trace, 3e-9, 46e-9, 250e6, 2e9); }, "window past the trace's end");
    check::throws([&] { reference_spur(trace, -2e-9, 2.5e-9, 250e6, 2e9); }, "window before the trace's start");
    check::throws([&] { reference_spur(trace, 3e-9, 43e-9, 250e6, 0); }, "no oscillator gain");
    check::throws([&] { reference_spur(trace, 3e-9, 43e-9, 0, 2e9); }, "no reference frequency");
    check::throws([] { reference_spur(Trace{"v(vctrl)", {}, {}}, 3e-9, 43e-9, 250e6, 2e9); }, "empty trace");
    auto garbled = trace;
    garbled.value[garbled.value.size() / 2] = NAN;
    check::throws([&] { reference_spur(garbled, 3e-9, 43e-9, 250e6, 2e9); }, "a value that is not a number");
    Trace flat{"v(vctrl)", {0, 20e-9, 45e-9}, {0.35, 0.35, 0.35}};
    check::throws([&] { reference_spur(flat, 3e-9, 43e-9, 250e6, 2e9); }, "no ripple at all");
    const auto table = read_table(cases_dir + "/table_good.txt");
    check::throws([&] { find_trace(table, "v(vctrl)"); }, "a table without v(vctrl)");
}

int main() { return check::run_all("measure"); }
