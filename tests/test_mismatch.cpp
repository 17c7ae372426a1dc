// Charge balance tests
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "charge_balance.hpp"
#include "check.hpp"
#include "trace.hpp"

using namespace pll;

namespace {

const double period = 4e-9;
const double pump = 100e-6;
const double reset = 40e-12;

// Pump current for cycles whose reference edges sit at k*period + 1 ns: up
// from the reference edge and dn from the feedback edge, both until the
// later edge plus the reset pulse. Sampled every 1 ps.
Trace pump_current(const std::vector<double>& phases, double up_scale = 1.0) {
    Trace trace{"i(Vhold)", {}, {}};
    const double stop = phases.size() * period + 1e-9;
    for (long step = 0; step * 1e-12 <= stop; ++step) {
        const double time = step * 1e-12;
        double current = 0;
        for (std::size_t cycle = 0; cycle < phases.size(); ++cycle) {
            const double reference = 1e-9 + cycle * period;
            const double feedback = reference + phases[cycle];
            const double end = std::max(reference, feedback) + reset;
            if (time >= reference && time < end) current += up_scale * pump;
            if (time >= feedback && time < end) current -= pump;
        }
        trace.time.push_back(time);
        trace.value.push_back(current);
    }
    return trace;
}

std::vector<double> edges(const std::vector<double>& phases, bool feedback) {
    std::vector<double> times;
    for (std::size_t cycle = 0; cycle < phases.size(); ++cycle)
        times.push_back(1e-9 + cycle * period + (feedback ? phases[cycle] : 0));
    return times;
}

// Evaluation of a known net charge, with a count of the points asked for
struct Known {
    std::function<double(double)> charge;
    int points = 0;
    std::vector<ChargePoint> operator()(const std::vector<double>& phases) {
        std::vector<ChargePoint> result;
        for (const double phase : phases) {
            ++points;
            result.push_back({phase, charge(phase)});
        }
        return result;
    }
};

std::string read_case(const std::string& name) {
    std::ifstream file(std::string(CASES_DIR) + "/" + name);
    if (!file) throw std::runtime_error("cannot read case " + name);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string listed(const std::vector<int>& codes) {
    std::string text;
    for (const int code : codes) text += (text.empty() ? "" : " ") + std::to_string(code);
    return text;
}

}  // namespace

TEST_CASE("a steady 100 uA over 1 ns carries 100 fC") {
    Trace trace{"i", {0, 1e-9, 2e-9}, {100e-6, 100e-6, 100e-6}};
    check::near(net_charge(trace, 0, 1e-9), 100e-15, 1e-20, "whole intervals");
    check::near(net_charge(trace, 0.25e-9, 1.75e-9), 150e-15, 1e-20, "cut intervals");
}

TEST_CASE("a ramp's charge is its mean times the window") {
    Trace trace{"i", {0, 2e-9}, {0, 200e-6}};
    check::near(net_charge(trace, 0, 1e-9), 50e-15, 1e-20, "first half of the ramp");
    check::near(net_charge(trace, 1e-9, 2e-9), 150e-15, 1e-20, "second half of the ramp");
}

TEST_CASE("a charge window that is empty or reaches outside the trace fails") {
    Trace trace{"i", {0, 1e-9}, {1e-6, 1e-6}};
    check::throws([&] { net_charge(trace, 0.5e-9, 0.5e-9); }, "empty window");
    check::throws([&] { net_charge(trace, 0.5e-9, 0.2e-9); }, "reversed window");
    check::throws([&] { net_charge(trace, -1e-9, 0.5e-9); }, "window before the trace");
    check::throws([&] { net_charge(trace, 0.5e-9, 2e-9); }, "window after the trace");
    Trace empty{"i", {}, {}};
    check::throws([&] { net_charge(empty, 0, 1e-9); }, "empty trace");
}

TEST_CASE("a charge over a sample that is not a number fails") {
    Trace trace{"i", {0, 1e-9, 2e-9}, {1e-6, NAN, 1e-6}};
    check::throws([&] { net_charge(trace, 0, 2e-9); }, "NaN sample");
    trace.value[1] = INFINITY;
    check::throws([&] { net_charge(trace, 0, 2e-9); }, "infinite sample");
}

TEST_CASE("a lagging feedback edge gives positive net charge, equal to the pump current times the lag") {
    const std::vector<double> phases = {10e-12, -6e-12};
    const auto points = cycle_charges(pump_current(phases), edges(phases, false), edges(phases, true), period, 1e-9);
    check::require(points.size() == 2, "two cycles");
    check::near(points[0].phase, 10e-12, 1e-15, "phase of the lagging cycle");
    check::near(points[0].charge, pump * 10e-12, 0.1 * pump * 1e-12, "charge of the lagging cycle");
    check::near(points[1].phase, -6e-12, 1e-15, "phase of the leading cycle");
    check::near(points[1].charge, -pump * 6e-12, 0.1 * pump * 1e-12, "charge of the leading cycle");
}

TEST_CASE("swapped edge lists flip the phase and leave the pump's charge") {
    const std::vector<double> phases = {10e-12};
    const auto points = cycle_charges(pump_current(phases), edges(phases, true), edges(phases, false), period, 1e-9);
    check::near(points[0].phase, -10e-12, 1e-15, "phase with the edges swapped");
    check::near(points[0].charge, pump * 10e-12, 0.1 * pump * 1e-12, "charge with the edges swapped");
}

TEST_CASE("a 10 % stronger up current shifts the balance by the reset pulse over ten") {
    const std::vector<double> phases = {0, -4e-12};
    const auto points =
        cycle_charges(pump_current(phases, 1.1), edges(phases, false), edges(phases, true), period, 1e-9);
    check::near(points[0].charge, 0.1 * pump * reset, 0.1 * pump * 1e-12, "charge at zero phase");
    check::near(points[1].charge, pump * (0.1 * reset - 4e-12), 0.1 * pump * 1e-12, "charge at -4 ps");
}

TEST_CASE("a reference edge without its feedback edge, or with two, fails") {
    const std::vector<double> phases = {5e-12, 5e-12};
    const auto current = pump_current(phases);
    auto feedback = edges(phases, true);
    feedback.pop_back();
    check::throws([&] { cycle_charges(current, edges(phases, false), feedback, period, 1e-9); }, "missing edge");
    feedback = edges(phases, true);
    feedback.push_back(feedback.back() + 0.1e-9);
    check::throws([&] { cycle_charges(current, edges(phases, false), feedback, period, 1e-9); }, "extra edge");
    check::throws([&] { cycle_charges(current, edges(phases, false), edges(phases, true), period, 4e-9); },
                  "lead of a whole period");
}

TEST_CASE("the search finds the zero of a rising line in two runs") {
    Known known{[](double phase) { return pump * (phase - 3e-12); }};
    const auto zero = find_charge_zero(std::ref(known), -8e-12, 0.5 * pump, 0.25e-12, 5, 2e-12, 40e-12);
    check::near(zero.phase, 3e-12, 1e-15, "zero of the rising line");
    check::near(zero.slope, pump, 1e-9, "slope of the rising line");
    check::require(zero.evaluations == 3 || zero.evaluations == 2, "two or three runs, got " + std::to_string(zero.evaluations));
    check::require(known.points == zero.evaluations, "one point a run");
}

TEST_CASE("the search finds the zero of a falling line too") {
    Known known{[](double phase) { return -pump * (phase + 5e-12); }};
    const auto zero = find_charge_zero(std::ref(known), 8e-12, -2 * pump, 0.25e-12, 5, 2e-12, 40e-12);
    check::near(zero.phase, -5e-12, 1e-15, "zero of the falling line");
}

TEST_CASE("a slope guess of the wrong sign still finds the zero, inside the step limit") {
    Known known{[](double phase) { return pump * (phase - 30e-12); }};
    const auto zero = find_charge_zero(std::ref(known), 0, -pump, 0.25e-12, 6, 2e-12, 10e-12);
    check::near(zero.phase, 30e-12, 1e-15, "zero beyond the first step");
}

TEST_CASE("the search converges on a charge that is steeper near its zero") {
    Known known{[](double phase) {
        const double x = (phase - 2e-12) / 1e-12;
        return pump * 1e-12 * (x + 2 * std::tanh(x));
    }};
    const auto zero = find_charge_zero(std::ref(known), -8e-12, pump, 0.05e-12, 8, 2e-12, 40e-12);
    check::near(zero.phase, 2e-12, 0.1e-12, "zero of the curved charge");
}

TEST_CASE("a start within the tolerance of the zero ends after two runs") {
    Known known{[](double phase) { return pump * (phase - 5.1e-12); }};
    const auto zero = find_charge_zero(std::ref(known), 5e-12, 0.8 * pump, 0.25e-12, 5, 2e-12, 40e-12);
    check::near(zero.phase, 5.1e-12, 1e-15, "zero near the start");
    check::require(zero.evaluations == 2, "two runs, got " + std::to_string(zero.evaluations));
}

TEST_CASE("a first step shorter than the least is lengthened, so that noise cannot set the slope") {
    std::vector<double> asked;
    auto recorder = [&](const std::vector<double>& phases) {
        std::vector<ChargePoint> result;
        for (const double phase : phases) {
            asked.push_back(phase);
            result.push_back({phase, pump * (phase - 0.1e-12)});
        }
        return result;
    };
    const auto zero = find_charge_zero(recorder, 0, pump, 0.25e-12, 5, 2e-12, 40e-12);
    check::require(asked.size() >= 2, "two runs");
    check::near(asked[1], 2e-12, 1e-18, "second phase at the least step, on the side of the zero");
    check::near(zero.phase, 0.1e-12, 1e-15, "zero of the line");
}

TEST_CASE("a charge with no zero, a flat one or one that is not a number fails") {
    Known none{[](double phase) { return pump * 1e-12 * (1 + (phase / 1e-12) * (phase / 1e-12)); }};
    check::throws([&] { find_charge_zero(std::ref(none), -8e-12, pump, 0.25e-12, 5, 2e-12, 40e-12); }, "no zero");
    check::require(none.points <= 5, "the run limit holds");
    Known flat{[](double) { return 1e-15; }};
    check::throws([&] { find_charge_zero(std::ref(flat), -8e-12, pump, 0.25e-12, 5, 2e-12, 40e-12); }, "flat charge");
    Known broken{[](double) { return NAN; }};
    check::throws([&] { find_charge_zero(std::ref(broken), -8e-12, pump, 0.25e-12, 5, 2e-12, 40e-12); }, "NaN charge");
    auto two_answers = [](const std::vector<double>&) { return std::vector<ChargePoint>{{0, 0}, {1e-12, 1e-16}}; };
    check::throws([&] { find_charge_zero(two_answers, -8e-12, pump, 0.25e-12, 5, 2e-12, 40e-12); }, "two points for one");
    Known line{[](double phase) { return pump * phase; }};
    check::throws([&] { find_charge_zero(std::ref(line), 0, 0, 0.25e-12, 5, 2e-12, 40e-12); }, "no slope to start");
    check::throws([&] { find_charge_zero(std::ref(line), 0, pump, 0, 5, 2e-12, 40e-12); }, "no tolerance");
}

TEST_CASE("a noisy charge that exhausts the runs within a bracket fails, and gives no figure") {
    int calls = 0;
    auto noisy = [&](const std::vector<double>& phases) {
        std::vector<ChargePoint> result;
        for (const double phase : phases) {
            ++calls;
            const double noise = (calls % 2 ? 1 : -1) * 0.3 * pump * 1e-12;
            result.push_back({phase, pump * (phase - 15e-12) + noise});
        }
        return result;
    };
    check::throws([&] { find_charge_zero(noisy, -3e-12, pump, 0.01e-12, 4, 2e-12, 40e-12); }, "bracketed end");
    check::require(calls == 4, "four runs before it gives up, got " + std::to_string(calls));
}

TEST_CASE("the code list holds the ends of every non-empty set and the lowest at N = 8, once each") {
    const auto table = model::parse_bounds_include(read_case("mismatch_bounds_small.svh"));
    const auto codes = bound_pump_codes(table);
    const std::vector<int> expected = {88, 100, 109, 124, 200, 240};
    check::require(codes == expected, "codes " + listed(codes) + ", expected " + listed(expected));
}

TEST_CASE("a table whose sets are all empty, or one that cannot be read, fails") {
    const auto table = model::parse_bounds_include(read_case("mismatch_bounds_empty.svh"));
    check::throws([&] { bound_pump_codes(table); }, "every set empty");
    check::throws([] { model::parse_bounds_include(read_case("mismatch_bounds_short.svh")); }, "short table");
}

TEST_CASE("the worst pick keeps the sign of the largest magnitude in either order") {
    check::near(signed_worst({3e-12, -7e-12}), -7e-12, 1e-18, "negative last");
    check::near(signed_worst({-7e-12, 3e-12}), -7e-12, 1e-18, "negative first");
    check::near(signed_worst({2e-12, 9e-12}), 9e-12, 1e-18, "positive last");
    check::near(signed_worst({9e-12, -2e-12}), 9e-12, 1e-18, "positive first");
    check::throws([] { signed_worst({}); }, "empty list");
    check::throws([] { signed_worst({1.0, NAN}); }, "NaN entry");
}

TEST_CASE("spread gives the mean and sample sigma") {
    const auto result = spread_of({1, 2, 3, 4});
    check::near(result.mean, 2.5, 1e-12, "mean");
    check::near(result.sigma, std::sqrt(5.0 / 3.0), 1e-12, "sample sigma");
    check::throws([] { spread_of({1}); }, "one value");
    check::throws([] { spread_of({1, INFINITY}); }, "infinite value");
}

int main() {
    std::printf("test_mismatch: charge balance measurements\n");
    return check::run_all("test_mismatch");
}
