// Charge balance tests
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "charge_balance.hpp"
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

TEST(Mismatch, ASteady100UAOver1NsCarries100FC) {
    Trace trace{"i", {0, 1e-9, 2e-9}, {100e-6, 100e-6, 100e-6}};
    ASSERT_NEAR(net_charge(trace, 0, 1e-9), 100e-15, 1e-20) << "whole intervals";
    ASSERT_NEAR(net_charge(trace, 0.25e-9, 1.75e-9), 150e-15, 1e-20) << "cut intervals";
}

TEST(Mismatch, ARampsChargeIsItsMeanTimesTheWindow) {
    Trace trace{"i", {0, 2e-9}, {0, 200e-6}};
    ASSERT_NEAR(net_charge(trace, 0, 1e-9), 50e-15, 1e-20) << "first half of the ramp";
    ASSERT_NEAR(net_charge(trace, 1e-9, 2e-9), 150e-15, 1e-20) << "second half of the ramp";
}

TEST(Mismatch, AChargeWindowThatIsEmptyOrReachesOutsideTheTraceFails) {
    Trace trace{"i", {0, 1e-9}, {1e-6, 1e-6}};
    ASSERT_THROW(net_charge(trace, 0.5e-9, 0.5e-9), std::exception) << "empty window";
    ASSERT_THROW(net_charge(trace, 0.5e-9, 0.2e-9), std::exception) << "reversed window";
    ASSERT_THROW(net_charge(trace, -1e-9, 0.5e-9), std::exception) << "window before the trace";
    ASSERT_THROW(net_charge(trace, 0.5e-9, 2e-9), std::exception) << "window after the trace";
    Trace empty{"i", {}, {}};
    ASSERT_THROW(net_charge(empty, 0, 1e-9), std::exception) << "empty trace";
}

TEST(Mismatch, AChargeOverASampleThatIsNotANumberFails) {
    Trace trace{"i", {0, 1e-9, 2e-9}, {1e-6, NAN, 1e-6}};
    ASSERT_THROW(net_charge(trace, 0, 2e-9), std::exception) << "NaN sample";
    trace.value[1] = INFINITY;
    ASSERT_THROW(net_charge(trace, 0, 2e-9), std::exception) << "infinite sample";
}

TEST(Mismatch, ALaggingFeedbackEdgeGivesPositiveNetChargeEqualToThePumpCurrentTimesTheLag) {
    const std::vector<double> phases = {10e-12, -6e-12};
    const auto points = cycle_charges(pump_current(phases), edges(phases, false), edges(phases, true), period, 1e-9);
    ASSERT_TRUE(points.size() == 2) << "two cycles";
    ASSERT_NEAR(points[0].phase, 10e-12, 1e-15) << "phase of the lagging cycle";
    ASSERT_NEAR(points[0].charge, pump * 10e-12, 0.1 * pump * 1e-12) << "charge of the lagging cycle";
    ASSERT_NEAR(points[1].phase, -6e-12, 1e-15) << "phase of the leading cycle";
    ASSERT_NEAR(points[1].charge, -pump * 6e-12, 0.1 * pump * 1e-12) << "charge of the leading cycle";
}

TEST(Mismatch, SwappedEdgeListsFlipThePhaseAndLeaveThePumpsCharge) {
    const std::vector<double> phases = {10e-12};
    const auto points = cycle_charges(pump_current(phases), edges(phases, true), edges(phases, false), period, 1e-9);
    ASSERT_NEAR(points[0].phase, -10e-12, 1e-15) << "phase with the edges swapped";
    ASSERT_NEAR(points[0].charge, pump * 10e-12, 0.1 * pump * 1e-12) << "charge with the edges swapped";
}

TEST(Mismatch, A10PctStrongerUpCurrentShiftsTheBalanceByTheResetPulseOverTen) {
    const std::vector<double> phases = {0, -4e-12};
    const auto points =
        cycle_charges(pump_current(phases, 1.1), edges(phases, false), edges(phases, true), period, 1e-9);
    ASSERT_NEAR(points[0].charge, 0.1 * pump * reset, 0.1 * pump * 1e-12) << "charge at zero phase";
    ASSERT_NEAR(points[1].charge, pump * (0.1 * reset - 4e-12), 0.1 * pump * 1e-12) << "charge at -4 ps";
}

TEST(Mismatch, AReferenceEdgeWithoutItsFeedbackEdgeOrWithTwoFails) {
    const std::vector<double> phases = {5e-12, 5e-12};
    const auto current = pump_current(phases);
    auto feedback = edges(phases, true);
    feedback.pop_back();
    ASSERT_THROW(cycle_charges(current, edges(phases, false), feedback, period, 1e-9), std::exception)
        << "missing edge";
    feedback = edges(phases, true);
    feedback.push_back(feedback.back() + 0.1e-9);
    ASSERT_THROW(cycle_charges(current, edges(phases, false), feedback, period, 1e-9), std::exception) << "extra edge";
    ASSERT_THROW(cycle_charges(current, edges(phases, false), edges(phases, true), period, 4e-9), std::exception)
        << "lead of a whole period";
}

TEST(Mismatch, TheSearchFindsTheZeroOfARisingLineInTwoRuns) {
    Known known{[](double phase) { return pump * (phase - 3e-12); }};
    const auto zero = find_charge_zero(std::ref(known), -8e-12, 0.5 * pump, 0.25e-12, 5, 2e-12, 40e-12);
    ASSERT_NEAR(zero.phase, 3e-12, 1e-15) << "zero of the rising line";
    ASSERT_NEAR(zero.slope, pump, 1e-9) << "slope of the rising line";
    ASSERT_TRUE(zero.evaluations == 3 || zero.evaluations == 2)
        << "two or three runs, got " + std::to_string(zero.evaluations);
    ASSERT_TRUE(known.points == zero.evaluations) << "one point a run";
}

TEST(Mismatch, TheSearchFindsTheZeroOfAFallingLineToo) {
    Known known{[](double phase) { return -pump * (phase + 5e-12); }};
    const auto zero = find_charge_zero(std::ref(known), 8e-12, -2 * pump, 0.25e-12, 5, 2e-12, 40e-12);
    ASSERT_NEAR(zero.phase, -5e-12, 1e-15) << "zero of the falling line";
}

TEST(Mismatch, ASlopeGuessOfTheWrongSignStillFindsTheZeroInsideTheStepLimit) {
    Known known{[](double phase) { return pump * (phase - 30e-12); }};
    const auto zero = find_charge_zero(std::ref(known), 0, -pump, 0.25e-12, 6, 2e-12, 10e-12);
    ASSERT_NEAR(zero.phase, 30e-12, 1e-15) << "zero beyond the first step";
}

TEST(Mismatch, TheSearchConvergesOnAChargeThatIsSteeperNearItsZero) {
    Known known{[](double phase) {
        const double x = (phase - 2e-12) / 1e-12;
        return pump * 1e-12 * (x + 2 * std::tanh(x));
    }};
    const auto zero = find_charge_zero(std::ref(known), -8e-12, pump, 0.05e-12, 8, 2e-12, 40e-12);
    ASSERT_NEAR(zero.phase, 2e-12, 0.1e-12) << "zero of the curved charge";
}

TEST(Mismatch, AStartWithinTheToleranceOfTheZeroEndsAfterTwoRuns) {
    Known known{[](double phase) { return pump * (phase - 5.1e-12); }};
    const auto zero = find_charge_zero(std::ref(known), 5e-12, 0.8 * pump, 0.25e-12, 5, 2e-12, 40e-12);
    ASSERT_NEAR(zero.phase, 5.1e-12, 1e-15) << "zero near the start";
    ASSERT_TRUE(zero.evaluations == 2) << "two runs, got " + std::to_string(zero.evaluations);
}

TEST(Mismatch, AFirstStepShorterThanTheLeastIsLengthenedSoThatNoiseCannotSetTheSlope) {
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
    ASSERT_TRUE(asked.size() >= 2) << "two runs";
    ASSERT_NEAR(asked[1], 2e-12, 1e-18) << "second phase at the least step, on the side of the zero";
    ASSERT_NEAR(zero.phase, 0.1e-12, 1e-15) << "zero of the line";
}

TEST(Mismatch, AChargeWithNoZeroAFlatOneOrOneThatIsNotANumberFails) {
    Known none{[](double phase) { return pump * 1e-12 * (1 + (phase / 1e-12) * (phase / 1e-12)); }};
    ASSERT_THROW(find_charge_zero(std::ref(none), -8e-12, pump, 0.25e-12, 5, 2e-12, 40e-12), std::exception)
        << "no zero";
    ASSERT_TRUE(none.points <= 5) << "the run limit holds";
    Known flat{[](double) { return 1e-15; }};
    ASSERT_THROW(find_charge_zero(std::ref(flat), -8e-12, pump, 0.25e-12, 5, 2e-12, 40e-12), std::exception)
        << "flat charge";
    Known broken{[](double) { return NAN; }};
    ASSERT_THROW(find_charge_zero(std::ref(broken), -8e-12, pump, 0.25e-12, 5, 2e-12, 40e-12), std::exception)
        << "NaN charge";
    auto two_answers = [](const std::vector<double>&) { return std::vector<ChargePoint>{{0, 0}, {1e-12, 1e-16}}; };
    ASSERT_THROW(find_charge_zero(two_answers, -8e-12, pump, 0.25e-12, 5, 2e-12, 40e-12), std::exception)
        << "two points for one";
    Known line{[](double phase) { return pump * phase; }};
    ASSERT_THROW(find_charge_zero(std::ref(line), 0, 0, 0.25e-12, 5, 2e-12, 40e-12), std::exception)
        << "no slope to start";
    ASSERT_THROW(find_charge_zero(std::ref(line), 0, pump, 0, 5, 2e-12, 40e-12), std::exception) << "no tolerance";
}

TEST(Mismatch, ANoisyChargeThatExhaustsTheRunsWithinABracketFailsAndGivesNoFigure) {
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
    ASSERT_THROW(find_charge_zero(noisy, -3e-12, pump, 0.01e-12, 4, 2e-12, 40e-12), std::exception) << "bracketed end";
    ASSERT_TRUE(calls == 4) << "four runs before it gives up, got " + std::to_string(calls);
}

TEST(Mismatch, TheCodeListHoldsTheEndsOfEveryNonEmptySetAndTheLowestAtN8OnceEach) {
    const auto table = model::parse_bounds_include(read_case("mismatch_bounds_small.svh"));
    const auto codes = bound_pump_codes(table);
    const std::vector<int> expected = {88, 100, 109, 124, 200, 240};
    ASSERT_TRUE(codes == expected) << "codes " + listed(codes) + ", expected " + listed(expected);
}

TEST(Mismatch, ATableWhoseSetsAreAllEmptyOrOneThatCannotBeReadFails) {
    const auto table = model::parse_bounds_include(read_case("mismatch_bounds_empty.svh"));
    ASSERT_THROW(bound_pump_codes(table), std::exception) << "every set empty";
    ASSERT_THROW(model::parse_bounds_include(read_case("mismatch_bounds_short.svh")), std::exception) << "short table";
}

TEST(Mismatch, TheWorstPickKeepsTheSignOfTheLargestMagnitudeInEitherOrder) {
    ASSERT_NEAR(signed_worst({3e-12, -7e-12}), -7e-12, 1e-18) << "negative last";
    ASSERT_NEAR(signed_worst({-7e-12, 3e-12}), -7e-12, 1e-18) << "negative first";
    ASSERT_NEAR(signed_worst({2e-12, 9e-12}), 9e-12, 1e-18) << "positive last";
    ASSERT_NEAR(signed_worst({9e-12, -2e-12}), 9e-12, 1e-18) << "positive first";
    ASSERT_THROW(signed_worst({}), std::exception) << "empty list";
    ASSERT_THROW(signed_worst({1.0, NAN}), std::exception) << "NaN entry";
}

TEST(Mismatch, SpreadGivesTheMeanAndSampleSigma) {
    const auto result = spread_of({1, 2, 3, 4});
    ASSERT_NEAR(result.mean, 2.5, 1e-12) << "mean";
    ASSERT_NEAR(result.sigma, std::sqrt(5.0 / 3.0), 1e-12) << "sample sigma";
    ASSERT_THROW(spread_of({1}), std::exception) << "one value";
    ASSERT_THROW(spread_of({1, INFINITY}), std::exception) << "infinite value";
}

// Print the binary's heading, then run every case
int main(int argc, char** argv) {
    std::printf("test_mismatch: charge balance measurements\n");
    testing::InitGoogleTest(&argc, argv);
    return RUN_ALL_TESTS();
}
