// Measurement tests
#include <cmath>
#include <string>
#include <vector>

#include <gtest/gtest.h>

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

TEST(Measure, RisingCrossingsOfA1GHzSineFallAQuarterPeriodIntoEachCycle) {
    const auto edges = crossings(sine(1e9, 1e-12, 5e-9, -pi / 2), 0.35, 0.05, Edge::rising);
    ASSERT_TRUE(edges.size() >= 4) << "four rising edges";
    ASSERT_NEAR(edges[0], 0.25e-9, 0.05e-12) << "first rising edge";
    ASSERT_NEAR(edges[3], 3.25e-9, 0.05e-12) << "fourth rising edge";
}

TEST(Measure, FallingCrossingsSitHalfAPeriodAfterRisingOnes) {
    const auto falling = crossings(sine(1e9, 1e-12, 5e-9, -pi / 2), 0.35, 0.05, Edge::falling);
    ASSERT_NEAR(falling[0], 0.75e-9, 0.05e-12) << "first falling edge";
}

TEST(Measure, MeanFrequencyTells1GHzFrom2GHz) {
    const auto slow = crossings(sine(1e9, 1e-12, 10e-9), 0.35, 0.05, Edge::rising);
    const auto fast = crossings(sine(2e9, 1e-12, 10e-9), 0.35, 0.05, Edge::rising);
    ASSERT_NEAR(mean_frequency(slow), 1e9, 1e5) << "1 GHz";
    ASSERT_NEAR(mean_frequency(fast), 2e9, 2e5) << "2 GHz";
}

TEST(Measure, RingingAtTheThresholdCountsAsOneEdge) {
    Trace trace{"v(x)", {0, 1, 2, 3, 4, 5, 6}, {0, 0.36, 0.34, 0.37, 0.7, 0.7, 0.0}};
    const auto edges = crossings(trace, 0.35, 0.1, Edge::rising);
    ASSERT_TRUE(edges.size() == 1) << "one rising edge, got " + std::to_string(edges.size());
}

TEST(Measure, ALaggingFeedbackEdgeGivesAPositiveError) {
    const auto record = phase_errors(comb(4e-9, 20, 1e-9), comb(4e-9, 20, 1e-9 + 30e-12), 0, 80e-9);
    ASSERT_TRUE(record.slips == 0) << "no slip";
    ASSERT_NEAR(record.error.back(), 30e-12, 1e-15) << "error of a 30 ps lag";
}

TEST(Measure, ALeadingFeedbackEdgeGivesANegativeError) {
    const auto record = phase_errors(comb(4e-9, 20, 1e-9), comb(4e-9, 20, 1e-9 - 20e-12), 0, 80e-9);
    ASSERT_NEAR(record.error[5], -20e-12, 1e-15) << "error of a 20 ps lead";
}

TEST(Measure, AnErrorThatDithersAboutZeroIsNoSlip) {
    auto feedback = comb(4e-9, 20, 1e-9);
    for (std::size_t k = 0; k < feedback.size(); ++k) feedback[k] += k % 2 ? 1e-12 : -1e-12;
    const auto record = phase_errors(comb(4e-9, 20, 1e-9), feedback, 0, 80e-9);
    ASSERT_TRUE(record.slips == 0) << "no slip, got " + std::to_string(record.slips);
    // The first window reaches before the run, so error[2] is the fourth edge's
    ASSERT_NEAR(record.error[2], 1e-12, 1e-15) << "error of an odd cycle";
}

TEST(Measure, AMissingFeedbackEdgeIsASlip) {
    auto feedback = comb(4e-9, 20, 1e-9 + 10e-12);
    feedback.erase(feedback.begin() + 7);
    ASSERT_TRUE(phase_errors(comb(4e-9, 20, 1e-9), feedback, 0, 80e-9).slips == 1) << "one slip";
}

TEST(Measure, AnExtraFeedbackEdgeIsASlip) {
    auto feedback = comb(4e-9, 20, 1e-9 + 10e-12);
    feedback.insert(feedback.begin() + 8, 8 * 4e-9 + 1e-9 + 2e-9);
    ASSERT_TRUE(phase_errors(comb(4e-9, 20, 1e-9), feedback, 0, 80e-9).slips == 1) << "one slip";
}

TEST(Measure, LockHoldsWhenTheLast25ErrorsStayWithin5Ps) {
    PhaseRecord record;
    for (int k = 0; k < 40; ++k) record.error.push_back(k < 15 ? 80e-12 : 10e-12 + (k % 2 ? 4e-12 : -4e-12));
    const auto lock = assess_lock(record, 25, 5e-12);
    ASSERT_TRUE(lock.locked) << "locked";
    ASSERT_NEAR(lock.mean_error, 10e-12 + 4e-12 / 25, 1e-15) << "mean error";
}

TEST(Measure, OneError6PsOffTheMeanBreaksLockInEitherOrder) {
    for (int order = 0; order < 2; ++order) {
        PhaseRecord record;
        for (int k = 0; k < 25; ++k) record.error.push_back(0);
        record.error[10] = order ? 6e-12 : -3e-12;
        record.error[20] = order ? -3e-12 : 6e-12;
        const auto lock = assess_lock(record, 25, 5e-12);
        ASSERT_FALSE(lock.locked) << "not locked";
        ASSERT_NEAR(lock.largest_spread, 6e-12 - 3e-12 / 25, 1e-15) << "largest spread";
    }
}

TEST(Measure, ASlipBreaksLockHoweverQuietTheError) {
    PhaseRecord record;
    record.error.assign(30, 1e-12);
    record.slips = 1;
    ASSERT_FALSE(assess_lock(record, 25, 5e-12).locked) << "not locked";
}

TEST(Measure, LockNeedsTheWholeWindow) {
    PhaseRecord record;
    record.error.assign(10, 0);
    ASSERT_THROW(assess_lock(record, 25, 5e-12), std::exception) << "short record";
}

TEST(Measure, MeanOfAConstantAndOfARamp) {
    Trace constant{"i(vdd)", {0, 1e-9, 2e-9, 3e-9}, {2e-3, 2e-3, 2e-3, 2e-3}};
    ASSERT_NEAR(mean_over(constant, 0.5e-9, 2.5e-9), 2e-3, 1e-12) << "constant";
    Trace ramp{"v(x)", {0, 0.25, 1.0}, {0, 0.25, 1.0}};
    ASSERT_NEAR(mean_over(ramp, 0, 1), 0.5, 1e-12) << "ramp";
    ASSERT_NEAR(mean_over(ramp, 0.5, 1), 0.75, 1e-12) << "half ramp";
}

TEST(Measure, AWindowOutsideTheTraceFails) {
    Trace ramp{"v(x)", {0, 1}, {0, 1}};
    ASSERT_THROW(mean_over(ramp, 0.5, 2), std::exception) << "window past the end";
    ASSERT_THROW(mean_over(ramp, 0.5, 0.5), std::exception) << "empty window";
}

TEST(Measure, LeastBandOverlapPicksTheWorstPairFirstOrLast) {
    ASSERT_NEAR(least_band_overlap_pct({1, 1.8, 2.5}, {2, 3, 4}), 20.0, 1e-9) << "worst pair first";
    ASSERT_NEAR(least_band_overlap_pct({1, 1.5, 2.9}, {2, 3, 4}), 100.0 * 0.1 / 1.1, 1e-9) << "worst pair last";
}

TEST(Measure, AGapBetweenBandsIsANegativeOverlap) {
    ASSERT_NEAR(least_band_overlap_pct({1, 2.2}, {2, 3}), -25.0, 1e-9) << "gap of a quarter band";
}

TEST(Measure, BandOverlapRefusesBadInput) {
    ASSERT_THROW(least_band_overlap_pct({1, 2}, {2}), std::exception) << "unequal lists";
    ASSERT_THROW(least_band_overlap_pct({1}, {2}), std::exception) << "one band";
    ASSERT_THROW(least_band_overlap_pct({1, 3}, {2, 2.5}), std::exception) << "band with no width";
}

TEST(Measure, AGoodSimulationTableReads) {
    const auto traces = read_table(cases_dir + "/table_good.txt");
    ASSERT_TRUE(traces.size() == 2) << "two traces";
    const auto& current = find_trace(traces, "i(vdd)");
    ASSERT_NEAR(current.value[2], -3e-3, 1e-15) << "last current";
    ASSERT_NEAR(current.time[1], 1e-12, 1e-24) << "second time";
}

TEST(Measure, AMissingOrDamagedTableFails) {
    ASSERT_THROW(read_table(cases_dir + "/no_such_table.txt"), std::exception) << "missing file";
    ASSERT_THROW(read_table(cases_dir + "/table_garbled.txt"), std::exception) << "garbled number";
    ASSERT_THROW(read_table(cases_dir + "/table_short.txt"), std::exception) << "short row";
    ASSERT_THROW(read_table(cases_dir + "/table_backwards.txt"), std::exception) << "time backwards";
    const auto traces = read_table(cases_dir + "/table_good.txt");
    ASSERT_THROW(find_trace(traces, "v(fb)"), std::exception) << "absent trace";
}

TEST(Measure, AFeedbackThatStopsIsASlipInEveryWindowAfterIt) {
    const auto feedback = comb(4e-9, 10, 1e-9 + 5e-12);
    const auto record = phase_errors(comb(4e-9, 20, 1e-9), feedback, 0, 80e-9);
    ASSERT_TRUE(record.slips == 10) << "ten slips, got " + std::to_string(record.slips);
    ASSERT_TRUE(record.windows == 19) << "nineteen windows judged, got " + std::to_string(record.windows);
}

TEST(Measure, WindowsReachingOutsideTheRunAreNotJudged) {
    const auto record = phase_errors(comb(4e-9, 20, 1e-9), comb(4e-9, 20, 1e-9), 0, 40e-9);
    ASSERT_TRUE(record.windows == 9) << "nine windows inside 40 ns, got " + std::to_string(record.windows);
    ASSERT_THROW(phase_errors(comb(4e-9, 20, 1e-9), {}, 5e-9, 5e-9), std::exception) << "empty run";
}

TEST(Measure, ANaNSampleFailsACrossingSearch) {
    Trace trace{"v(x)", {0, 1, 2, 3}, {0, 0.7, NAN, 0}};
    ASSERT_THROW(crossings(trace, 0.35, 0.05, Edge::rising), std::exception) << "NaN sample";
}

TEST(Measure, BandEndsTakeTheLowestLowAndHighestHighInEitherOrder) {
    const auto forward = band_ends({1.0, 1.8, 2.5}, {2.0, 3.0, 4.0});
    const auto backward = band_ends({2.5, 1.8, 1.0}, {4.0, 3.0, 2.0});
    ASSERT_NEAR(forward.low, 1.0, 0) << "low, forward";
    ASSERT_NEAR(forward.high, 4.0, 0) << "high, forward";
    ASSERT_NEAR(backward.low, 1.0, 0) << "low, backward";
    ASSERT_NEAR(backward.high, 4.0, 0) << "high, backward";
    ASSERT_THROW(band_ends({1.0, NAN}, {2.0, 3.0}), std::exception) << "NaN end";
    ASSERT_THROW(band_ends({}, {}), std::exception) << "no band";
}

TEST(Measure, LargestMagnitudeKeepsTheSignBlindWorstInEitherOrder) {
    ASSERT_NEAR(largest_magnitude({0.5e-9, -1.2e-9, 0.7e-9}), 1.2e-9, 0) << "negative worst";
    ASSERT_NEAR(largest_magnitude({1.2e-9, -0.5e-9}), 1.2e-9, 0) << "positive worst first";
    ASSERT_NEAR(largest_magnitude({-0.5e-9, 1.2e-9}), 1.2e-9, 0) << "positive worst last";
    ASSERT_THROW(largest_magnitude({1e-9, NAN}), std::exception) << "NaN";
    ASSERT_THROW(largest_magnitude({}), std::exception) << "empty";
}

TEST(Measure, OscillatorGainIsTheSlopeBetweenTwoRuns) {
    ASSERT_NEAR(oscillator_gain(4.0e9, 0.35, 4.06e9, 0.37), 3e9, 1) << "3 GHz/V";
    ASSERT_NEAR(oscillator_gain(4.06e9, 0.37, 4.0e9, 0.35), 3e9, 1) << "runs in the other order";
    ASSERT_THROW(oscillator_gain(4.06e9, 0.35, 4.0e9, 0.37), std::exception) << "falling gain";
    ASSERT_THROW(oscillator_gain(4.0e9, 0.35, 4.06e9, 0.35), std::exception) << "same control";
}

TEST(Measure, SupplyPowerHasTheDeliveringSignAndTheSupplysVoltage) {
    Trace current{"i(vdd)", {0, 1e-9, 2e-9}, {-2e-3, -2e-3, -2e-3}};
    ASSERT_NEAR(supply_power(current, 0.7, 0, 2e-9), 1.4e-3, 1e-12) << "1.4 mW";
    current.value = {2e-3, 2e-3, 2e-3};
    ASSERT_NEAR(supply_power(current, 0.7, 0, 2e-9), -1.4e-3, 1e-12) << "a sinking source reads negative";
}

TEST(Measure, EdgeDelayPairsTheFirstSourceEdgeWithTheNextOutputEdge) {
    ASSERT_NEAR(edge_delay({1e-9, 5e-9}, {0.2e-9, 1.03e-9, 5.03e-9}), 30e-12, 1e-18) << "30 ps";
    ASSERT_THROW(edge_delay({1e-9}, {0.5e-9}), std::exception) << "no output edge after";
    ASSERT_THROW(edge_delay({}, {1e-9}), std::exception) << "no source edge";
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

TEST(Measure, InLockErrorsNearTheStaticErrorAndTheFrequencyOnTarget) {
    const auto record = steady_record(3e-12, -1, 0);
    const auto feedback = comb(4e-9, 13, 1e-9 + 3e-12);
    const auto verdict = judge_in_lock(record, feedback, 12e-9, 1e-12, 10e-12, 10, 16, 4e9, 2e-4);
    ASSERT_TRUE(verdict.locked) << "locked";
    ASSERT_TRUE(verdict.judged == 10) << "ten judged, got " + std::to_string(verdict.judged);
    ASSERT_NEAR(verdict.largest_departure, 2e-12, 1e-18) << "departure";
    ASSERT_NEAR(verdict.frequency, 4e9, 1) << "4 GHz";
}

TEST(Measure, InLockFailsOnOneError11PsOffEarlyOrLate) {
    for (const int changed : {4, 12}) {
        const auto record = steady_record(1e-12, changed, 12e-12);
        const auto verdict = judge_in_lock(record, comb(4e-9, 13, 1e-9), 12e-9, 1e-12, 10e-12, 10, 16, 4e9, 2e-4);
        ASSERT_FALSE(verdict.locked) << "not locked with cycle " + std::to_string(changed) + " off";
        ASSERT_NEAR(verdict.largest_departure, 11e-12, 1e-18) << "departure";
    }
}

TEST(Measure, InLockFailsOnALoopDrifting0p5PercentAndOnASlip) {
    std::vector<double> feedback;
    for (int k = 0; k < 13; ++k) feedback.push_back(1e-9 + 4e-9 * 1.005 * k);
    auto record = steady_record(0, -1, 0);
    const auto drifting = judge_in_lock(record, feedback, 12e-9, 0, 1, 10, 16, 4e9, 2e-4);
    ASSERT_FALSE(drifting.locked) << "a drifting loop is not locked";
    ASSERT_NEAR(drifting.frequency_error, 1 / 1.005 - 1, 1e-9) << "frequency error";
    record.slips = 1;
    ASSERT_FALSE(judge_in_lock(record, comb(4e-9, 13, 1e-9), 12e-9, 0, 10e-12, 10, 16, 4e9, 2e-4).locked)
        << "a slip breaks lock";
}

TEST(Measure, InLockFailsWhenTheFeedbackStops) {
    const auto record = phase_errors(comb(4e-9, 14, 1e-9), comb(4e-9, 6, 1e-9), 0, 56e-9);
    const auto verdict = judge_in_lock(record, comb(4e-9, 6, 1e-9), 12e-9, 0, 10e-12, 10, 16, 4e9, 2e-4);
    ASSERT_FALSE(verdict.locked) << "not locked";
    ASSERT_TRUE(verdict.slips == 8) << "eight slips, got " + std::to_string(verdict.slips);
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

TEST(Measure, ALaggingStepCorrectedByARisingControlHasTheRightSign) {
    PhaseRecord record;
    Trace control;
    step_case(20e-12, 1, 0.7, record, control);
    const auto response = judge_phase_step(record, control, 8e-9, 20e-9, 20e-12, 4e-9, 10, 0);
    ASSERT_TRUE(response.right_sign) << "right sign";
    ASSERT_NEAR(response.error_peak, 20e-12, 1e-18) << "peak";
    ASSERT_NEAR(response.control_move, 1e-3 * (44e-9 - 2e-9) / 44e-9, 2e-5) << "control move";
}

TEST(Measure, AControlThatRisesAndReturnsAsInATypeIILoopHasTheRightSign) {
    PhaseRecord record;
    Trace control;
    step_case(20e-12, 1, 0.7, record, control);

    // Rise by 1 mV over 8 ns after the step, then fall back to where it was
    for (std::size_t k = 0; k < control.time.size(); ++k) {
        const double after = control.time[k] - 20e-9;
        control.value[k] = 0.35 + (after <= 0 ? 0 : after < 8e-9 ? 1e-3 * after / 8e-9 : 1e-3 * std::exp(-(after - 8e-9) / 8e-9));
    }
    const auto response = judge_phase_step(record, control, 8e-9, 20e-9, 20e-12, 4e-9, 10, 0);
    ASSERT_TRUE(response.right_sign) << "right sign";
    ASSERT_TRUE(response.control_move > 0.5e-3) << "excursion up";

    // The same shape downwards is the wrong sign
    for (auto& value : control.value) value = 0.7 - value;
    ASSERT_FALSE(judge_phase_step(record, control, 8e-9, 20e-9, 20e-12, 4e-9, 10, 0).right_sign) << "excursion down";
}

TEST(Measure, AControlMovingTheWrongWayOrAnErrorThatGrowsIsCaught) {
    PhaseRecord record;
    Trace control;
    step_case(20e-12, -1, 0.7, record, control);
    ASSERT_FALSE(judge_phase_step(record, control, 8e-9, 20e-9, 20e-12, 4e-9, 10, 0).right_sign) << "control falls";
    step_case(20e-12, 1, 1.1, record, control);
    ASSERT_FALSE(judge_phase_step(record, control, 8e-9, 20e-9, 20e-12, 4e-9, 10, 0).right_sign) << "error grows";
    step_case(-20e-12, -1, 0.7, record, control);
    ASSERT_TRUE(judge_phase_step(record, control, 8e-9, 20e-9, -20e-12, 4e-9, 10, 0).right_sign)
        << "leading step, falling control";
    ASSERT_THROW(judge_phase_step(record, control, 8e-9, 20e-9, 0, 4e-9, 10, 0), std::exception) << "zero step";
    ASSERT_THROW(judge_phase_step(record, control, 20e-9, 20e-9, 20e-12, 4e-9, 10, 0), std::exception)
        << "no error before the step";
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

TEST(Measure, ASampledLoopSettlesFromA100PsLeadInside20Ps) {
    const auto loop = sampled_loop(1, 100e-12, 1000, 0, 100);
    const auto verdict = judge_settling(loop.record, 100e-12, 25, 5e-12, 20e-12);
    ASSERT_TRUE(verdict.locked) << "settled and locked";
    ASSERT_NEAR(verdict.first_error, 100e-12, 1e-18) << "first error is the lead";
    ASSERT_NEAR(verdict.lock.mean_error, 0, 0.5e-12) << "mean error";
}

TEST(Measure, AnOpenLoopThatHoldsItsLeadIsNotSettled) {
    // Dead pump, oscillator on frequency: the errors are steady, so assess_lock alone reads locked
    const auto loop = sampled_loop(0, 100e-12, 1000, 0, 100);
    const auto verdict = judge_settling(loop.record, 100e-12, 25, 5e-12, 20e-12);
    ASSERT_TRUE(verdict.lock.locked) << "steady errors pass assess_lock";
    ASSERT_TRUE(!verdict.pulled_in && !verdict.locked) << "an open loop fails";
}

TEST(Measure, APumpOfTheWrongSignDoesNotSettle) {
    const auto loop = sampled_loop(-1, 100e-12, 1000, 0, 100);
    ASSERT_FALSE(judge_settling(loop.record, 100e-12, 25, 5e-12, 20e-12).locked) << "reversed pump";
}

TEST(Measure, ASettlingRunThatStartsFarFromItsLeadOrLagsTheOtherWayIsRefused) {
    // A run that starts already in lock shows no pull-in
    const auto started = sampled_loop(1, 10e-12, 1000, 0, 100);
    ASSERT_FALSE(judge_settling(started.record, 100e-12, 25, 5e-12, 20e-12).locked) << "no lead applied";
    const auto opposite = sampled_loop(1, -100e-12, 1000, 0, 100);
    ASSERT_FALSE(judge_settling(opposite.record, 100e-12, 25, 5e-12, 20e-12).locked) << "lead of the other sign";
    ASSERT_TRUE(judge_settling(opposite.record, -100e-12, 25, 5e-12, 20e-12).locked) << "a leading start judged as one";
    ASSERT_THROW(judge_settling(opposite.record, 0, 25, 5e-12, 20e-12), std::exception) << "zero lead";
    ASSERT_THROW(judge_settling(PhaseRecord{}, 100e-12, 25, 5e-12, 20e-12), std::exception) << "empty record";
}

TEST(Measure, ASampledLoopClosesA20PsStepWithinTenCycles) {
    const auto loop = sampled_loop(1, 0, 5, 20e-12, 20);
    const double floor = step_control_floor(100e-6, 3e3, 20e-12, 4e-9);
    const auto response = judge_phase_step(loop.record, loop.control, 4e-9, 22e-9, 20e-12, 4e-9, 10, floor);
    ASSERT_TRUE(response.closed) << "closed";
    ASSERT_TRUE(response.cycles_to_half >= 2 && response.cycles_to_half <= 5)
        << "under half within five cycles, got " + std::to_string(response.cycles_to_half);
    ASSERT_TRUE(response.control_move > floor) << "control past its floor";
}

TEST(Measure, ADeadPumpOrAPumpOfTheWrongSignDoesNotCloseTheStep) {
    const double floor = step_control_floor(100e-6, 3e3, 20e-12, 4e-9);
    const auto dead = sampled_loop(0, 0, 5, 20e-12, 20);
    const auto held = judge_phase_step(dead.record, dead.control, 4e-9, 22e-9, 20e-12, 4e-9, 10, floor);
    ASSERT_TRUE(!held.closed && held.cycles_to_half == 0) << "dead pump";
    const auto reversed = sampled_loop(-1, 0, 5, 20e-12, 20);
    ASSERT_FALSE(judge_phase_step(reversed.record, reversed.control, 4e-9, 22e-9, 20e-12, 4e-9, 10, floor).closed)
        << "reversed pump";
}

TEST(Measure, AStepThatHalvesLateOrAControlUnderItsFloorIsNotClosed) {
    const double floor = step_control_floor(100e-6, 3e3, 20e-12, 4e-9);
    const auto loop = sampled_loop(1, 0, 5, 20e-12, 20);
    const auto response = judge_phase_step(loop.record, loop.control, 4e-9, 22e-9, 20e-12, 4e-9, 10, floor);
    const std::size_t late = response.cycles_to_half - 1;
    ASSERT_FALSE(judge_phase_step(loop.record, loop.control, 4e-9, 22e-9, 20e-12, 4e-9, late, floor).closed)
        << "one cycle too few";
    ASSERT_TRUE(!judge_phase_step(loop.record, loop.control, 4e-9, 22e-9, 20e-12, 4e-9, 10,
                                  2 * std::fabs(response.control_move))
                     .closed)
        << "control under its floor";
}

TEST(Measure, ControlFloorOfA20PsStepAt100UAAnd3KOhm) {
    ASSERT_NEAR(step_control_floor(100e-6, 3e3, 20e-12, 4e-9), 0.375e-3, 1e-12) << "a quarter of 1.5 mV";
    ASSERT_NEAR(step_control_floor(100e-6, 3e3, -20e-12, 4e-9), 0.375e-3, 1e-12) << "a leading step";
    ASSERT_NEAR(step_control_floor(200e-6, 6e3, 20e-12, 4e-9), 1.5e-3, 1e-12) << "four times the product";
    ASSERT_THROW(step_control_floor(0, 3e3, 20e-12, 4e-9), std::exception) << "no current";
    ASSERT_THROW(step_control_floor(100e-6, NAN, 20e-12, 4e-9), std::exception) << "resistance not a number";
}

TEST(Measure, AFittedDriftIsTakenAwayAndALaterStepKept) {
    PhaseRecord record;
    for (int k = 0; k < 20; ++k) {
        const double time = 4e-9 * (k + 1);
        record.reference_time.push_back(time);
        // 3 ps offset, 0.4 ps a cycle of drift, and a 20 ps step from edge 10 decaying by 0.7 a cycle
        record.error.push_back(3e-12 + 0.4e-12 * k + (k >= 10 ? 20e-12 * std::pow(0.7, k - 10) : 0));
    }
    const auto detrended = detrend(record, 8e-9, 40e-9);
    ASSERT_TRUE(detrended.error.size() == 19) << "errors from the second edge on";
    ASSERT_NEAR(detrended.error[0], 0, 1e-18) << "no error before the step";
    ASSERT_NEAR(detrended.error[8], 0, 1e-18) << "the edge before the step, past the fitted window";
    ASSERT_NEAR(detrended.error[9], 20e-12, 1e-18) << "the step itself";
    ASSERT_NEAR(detrended.error[11], 20e-12 * 0.49, 1e-18) << "two cycles on";

    // A drift of the other sign is taken away just the same
    for (int k = 0; k < 20; ++k) record.error[static_cast<std::size_t>(k)] -= 0.8e-12 * k;
    ASSERT_NEAR(detrend(record, 8e-9, 40e-9).error[9], 20e-12, 1e-18) << "falling drift";
}

TEST(Measure, ADriftFitWithTooFewErrorsOrAGarbledErrorFails) {
    PhaseRecord record;
    record.reference_time = {4e-9, 8e-9, 12e-9};
    record.error = {1e-12, 2e-12, 3e-12};
    ASSERT_THROW(detrend(record, 4e-9, 12e-9), std::exception) << "two errors";
    ASSERT_NEAR(detrend(record, 4e-9, 16e-9).error[2], 0, 1e-18) << "three errors on a line";
    record.error[1] = NAN;
    ASSERT_THROW(detrend(record, 4e-9, 16e-9), std::exception) << "not a number";
}

TEST(Measure, TheCodeBelowATargetOnAPowerLawInFewRunsAsABisectionFindsIt) {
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
        ASSERT_TRUE(code == lowest) << "code " + std::to_string(code) + " against " + std::to_string(lowest);
        ASSERT_TRUE(searched <= 4) << "at most four runs, took " + std::to_string(searched);
    }
}

TEST(Measure, ACodeSearchOutsideTheBandOrOnAFallingCurveFails) {
    auto rising = [](int code) { return 3.6e9 + 1e6 * code; };
    ASSERT_THROW(code_below(rising, 3.5e9, rising(0), rising(255)), std::exception) << "target below code 0";
    ASSERT_THROW(code_below(rising, 3.9e9, rising(0), rising(255)), std::exception) << "target above code 255";
    auto dented = [](int code) { return code == 127 || code == 128 ? 3.0e9 : 3.6e9 + 1e6 * code; };
    ASSERT_THROW(code_below(dented, 3.7275e9, dented(0), dented(255)), std::exception) << "a frequency under code 0's";
}

TEST(Measure, LargestResponseDifferenceAsAShareOfTheStep) {
    ASSERT_NEAR(largest_difference_pct({0, 10e-12, 5e-12}, {0, 12e-12, 5e-12}, 20e-12), 10, 1e-9) << "2 ps of 20";
    ASSERT_NEAR(largest_difference_pct({0, 14e-12, 5e-12}, {0, 10e-12, 5e-12}, 20e-12), 20, 1e-9) << "4 ps of 20";
    ASSERT_THROW(largest_difference_pct({0, 1}, {0}, 20e-12), std::exception) << "unequal lengths";
    ASSERT_THROW(largest_difference_pct({0}, {0}, 0), std::exception) << "zero step";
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

TEST(Measure, SpurOf1MVAt250MHzAnd2GHzPerVIsMinus48DBc) {
    const auto spur = reference_spur(rippled_control(1e-3, 250e6, 0.3, 45e-9), 3e-9, 43e-9, 250e6, 2e9);
    ASSERT_TRUE(spur.periods == 10) << "ten whole periods, got " + std::to_string(spur.periods);
    ASSERT_NEAR(spur.amplitude_v, 1e-3, 1e-6) << "ripple amplitude";
    ASSERT_NEAR(spur.index, 8e-3, 1e-5) << "FM index";
    ASSERT_NEAR(spur.dbc, 20 * std::log10(4e-3), 0.5) << "sideband";
    ASSERT_NEAR(spur.dbc, -47.96, 0.05) << "sideband, tight";
}

TEST(Measure, SpurRisesBy6DBForTwiceTheRippleOrGain) {
    const auto base = reference_spur(rippled_control(1e-3, 250e6, 0.3, 45e-9), 3e-9, 43e-9, 250e6, 2e9);
    const auto doubled = reference_spur(rippled_control(2e-3, 250e6, 1.9, 45e-9), 3e-9, 43e-9, 250e6, 2e9);
    const auto steeper = reference_spur(rippled_control(1e-3, 250e6, -2.2, 45e-9), 3e-9, 43e-9, 250e6, 4e9);
    ASSERT_NEAR(doubled.dbc - base.dbc, 6.02, 0.05) << "twice the ripple";
    ASSERT_NEAR(steeper.dbc - base.dbc, 6.02, 0.05) << "twice the gain";
    const auto halved = reference_spur(rippled_control(0.5e-3, 250e6, 0.3, 45e-9), 3e-9, 43e-9, 250e6, 2e9);
    ASSERT_NEAR(halved.dbc - base.dbc, -6.02, 0.05) << "half the ripple";
}

TEST(Measure, SpurIgnoresARippleAt500MHz) {
    const auto fundamental = reference_spur(rippled_control(1e-3, 250e6, 0.3, 45e-9), 3e-9, 43e-9, 250e6, 2e9);
    const auto harmonic = reference_spur(rippled_control(1e-3, 500e6, 0.3, 45e-9), 3e-9, 43e-9, 250e6, 2e9);
    ASSERT_TRUE(harmonic.dbc < fundamental.dbc - 40) << "500 MHz at " + std::to_string(harmonic.dbc) + " dBc against " + std::to_string(fundamental.dbc);
}

TEST(Measure, SpurTakesTheLastWholePeriods) {
    auto trace = rippled_control(0.1e-3, 250e6, 0.3, 45e-9);
    for (std::size_t k = 0; k < trace.time.size(); ++k)
        if (trace.time[k] < 5e-9) trace.value[k] += 5e-3 * std::sin(2 * pi * 250e6 * trace.time[k]);
    const auto spur = reference_spur(trace, 4e-9, 43e-9, 250e6, 2e9);
    ASSERT_TRUE(spur.periods == 9) << "nine whole periods of 9.75, got " + std::to_string(spur.periods);
    ASSERT_NEAR(spur.amplitude_v, 0.1e-3, 1e-6) << "the last periods' ripple alone";
}

TEST(Measure, SpurFailsOnAShortWindowOrABadTrace) {
    const auto trace = rippled_control(1e-3, 250e6, 0.3, 45e-9);
    ASSERT_THROW(reference_spur(trace, 3e-9, 6.9e-9, 250e6, 2e9), std::exception) << "3.9 ns window";
    ASSERT_THROW(reference_spur(trace, 3e-9, 3e-9, 250e6, 2e9), std::exception) << "empty window";
    ASSERT_THROW(reference_spur(trace, 3e-9, 46e-9, 250e6, 2e9), std::exception) << "window past the trace's end";
    ASSERT_THROW(reference_spur(trace, -2e-9, 2.5e-9, 250e6, 2e9), std::exception) << "window before the trace's start";
    ASSERT_THROW(reference_spur(trace, 3e-9, 43e-9, 250e6, 0), std::exception) << "no oscillator gain";
    ASSERT_THROW(reference_spur(trace, 3e-9, 43e-9, 0, 2e9), std::exception) << "no reference frequency";
    ASSERT_THROW(reference_spur(Trace{"v(vctrl)", {}, {}}, 3e-9, 43e-9, 250e6, 2e9), std::exception) << "empty trace";
    auto garbled = trace;
    garbled.value[garbled.value.size() / 2] = NAN;
    ASSERT_THROW(reference_spur(garbled, 3e-9, 43e-9, 250e6, 2e9), std::exception) << "a value that is not a number";
    Trace flat{"v(vctrl)", {0, 20e-9, 45e-9}, {0.35, 0.35, 0.35}};
    ASSERT_THROW(reference_spur(flat, 3e-9, 43e-9, 250e6, 2e9), std::exception) << "no ripple at all";
    const auto table = read_table(cases_dir + "/table_good.txt");
    ASSERT_THROW(find_trace(table, "v(vctrl)"), std::exception) << "a table without v(vctrl)";
}

