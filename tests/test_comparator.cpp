// Comparator trim tests
#include <cmath>
#include <functional>
#include <limits>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "comparator_trim.hpp"

using namespace pll;

namespace {

const double not_a_number = std::numeric_limits<double>::quiet_NaN();

// Comparator with a known input offset: high once vctrl - vref exceeds it
std::function<bool(double)> offset_comparator(double offset, int* decisions = nullptr) {
    return [offset, decisions](double input) {
        if (decisions) ++*decisions;
        return input > offset;
    };
}

// Trip point that falls by `step` a code from `offset` at the middle code
std::function<bool(int)> trimmed_comparator(double offset, double step) {
    return [offset, step](int code) { return 0.0 > offset - step * (code - trim_middle); };
}

}  // namespace

TEST(Comparator, BisectionFindsAPlus12p3MVOffsetToWithinTheLastInterval) {
    int decisions = 0;
    const double trip = trip_point(offset_comparator(12.3e-3, &decisions), -0.15, 0.15, 12);
    ASSERT_NEAR(trip, 12.3e-3, 0.3 / 4096) << "trip point";
    ASSERT_TRUE(decisions == 14) << "two bracket checks and twelve bisections, got " + std::to_string(decisions);
}

TEST(Comparator, BisectionKeepsTheSignOfAMinus12p3MVOffset) {
    const double trip = trip_point(offset_comparator(-12.3e-3), -0.15, 0.15, 12);
    ASSERT_NEAR(trip, -12.3e-3, 0.3 / 4096) << "trip point";
}

TEST(Comparator, AnOffsetOutsideTheBracketFails) {
    ASSERT_THROW(trip_point(offset_comparator(0.2), -0.15, 0.15, 8), std::exception) << "offset above the bracket";
    ASSERT_THROW(trip_point(offset_comparator(-0.2), -0.15, 0.15, 8), std::exception) << "offset below the bracket";
}

TEST(Comparator, ADecisionOfTheWrongSenseFails) {
    auto inverted = [](double input) { return input < 0.01; };
    ASSERT_THROW(trip_point(inverted, -0.15, 0.15, 8), std::exception) << "inverted comparator";
}

TEST(Comparator, ABadBracketOrCountFails) {
    ASSERT_THROW(trip_point(offset_comparator(0), 0.1, -0.1, 8), std::exception) << "reversed bracket";
    ASSERT_THROW(trip_point(offset_comparator(0), not_a_number, 0.1, 8), std::exception) << "NaN bracket";
    ASSERT_THROW(trip_point(offset_comparator(0), -0.1, 0.1, 0), std::exception) << "no bisection";
}

TEST(Comparator, TheOutputLevelReadsHighLowAndFailsWhenUnresolved) {
    ASSERT_TRUE(comparator_level(0.69, 0.70)) << "0.69 V reads high";
    ASSERT_FALSE(comparator_level(0.01, 0.70)) << "0.01 V reads low";
    ASSERT_THROW(comparator_level(0.35, 0.70), std::exception) << "half supply";
    ASSERT_THROW(comparator_level(not_a_number, 0.70), std::exception) << "NaN output";
    ASSERT_THROW(comparator_level(0.69, std::numeric_limits<double>::infinity()), std::exception) << "infinite supply";
}

TEST(Comparator, ALatchedDecisionAgreesWithOpAndOn) {
    ASSERT_TRUE(latched_decision(0.70, 0.0, 0.70, 0.70)) << "op low gives high";
    ASSERT_FALSE(latched_decision(0.0, 0.70, 0.0, 0.70)) << "on low gives low";
    ASSERT_THROW(latched_decision(0.70, 0.30, 0.40, 0.70), std::exception) << "latch still near the middle";
    ASSERT_THROW(latched_decision(0.70, 0.70, 0.0, 0.70), std::exception) << "output high while on is low";
    ASSERT_THROW(latched_decision(0.0, 0.0, 0.70, 0.70), std::exception) << "output low while op is low";
    ASSERT_THROW(latched_decision(0.70, not_a_number, 0.70, 0.70), std::exception) << "NaN latch node";
}

TEST(Comparator, APositiveOffsetIsTrimmedByACodeAboveTheMiddle) {
    // 10 mV of offset and 4 mV steps: code 18 leaves +2 mV, code 19 leaves -2 mV
    const auto search = search_trim(trimmed_comparator(10e-3, 4e-3));
    ASSERT_TRUE(search.code == 19) << "code 19, got " + std::to_string(search.code);
    ASSERT_FALSE(search.saturated) << "inside the range";
    ASSERT_TRUE(search.compares == 4) << "codes 16 to 19, got " + std::to_string(search.compares);
}

TEST(Comparator, ANegativeOffsetIsTrimmedByACodeBelowTheMiddle) {
    // -10 mV: code 14 leaves -2 mV and code 13 leaves +2 mV, so 14 is the lowest code that reads high
    const auto search = search_trim(trimmed_comparator(-10e-3, 4e-3));
    ASSERT_TRUE(search.code == 14) << "code 14, got " + std::to_string(search.code);
    ASSERT_TRUE(search.compares == 4) << "codes 16 to 13, got " + std::to_string(search.compares);
}

TEST(Comparator, AnOffsetBeyondTheRangeSaturatesAtEitherEnd) {
    const auto high = search_trim(trimmed_comparator(0.2, 4e-3));
    ASSERT_TRUE(high.code == trim_codes - 1 && high.saturated) << "high end";
    const auto low = search_trim(trimmed_comparator(-0.2, 4e-3));
    ASSERT_TRUE(low.code == 0 && low.saturated) << "low end";
}

TEST(Comparator, SigmaAndWorstMagnitudeHaveKnownAnswersInEitherOrder) {
    ASSERT_NEAR(offset_sigma({1, 2, 3, 4}), std::sqrt(5.0 / 3.0), 1e-12) << "sigma of 1 to 4";
    ASSERT_NEAR(worst_magnitude({3e-3, -5e-3}), 5e-3, 1e-15) << "worst of +3 and -5";
    ASSERT_NEAR(worst_magnitude({-5e-3, 3e-3}), 5e-3, 1e-15) << "worst of -5 and +3";
    ASSERT_NEAR(worst_magnitude({5e-3, -3e-3}), 5e-3, 1e-15) << "worst of +5 and -3";
}

TEST(Comparator, StatisticsRefuseMissingOrNonFiniteValues) {
    ASSERT_THROW(offset_sigma({1e-3}), std::exception) << "one value";
    ASSERT_THROW(offset_sigma({1e-3, not_a_number}), std::exception) << "NaN value";
    ASSERT_THROW(worst_magnitude({}), std::exception) << "no value";
}

TEST(Comparator, TheSearchStepMoveIs0p06X5GHzVXResidualOver4GHz) {
    ASSERT_NEAR(search_step_move_pct(6.7e-3), 0.050250, 1e-9) << "6.7 mV";
    ASSERT_NEAR(search_step_move_pct(-6.7e-3), 0.050250, 1e-9) << "-6.7 mV";
    ASSERT_THROW(search_step_move_pct(not_a_number), std::exception) << "NaN residual";
}
