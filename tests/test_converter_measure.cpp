// V-to-I measurement tests
#include <cmath>
#include <limits>
#include <vector>

#include <gtest/gtest.h>

#include "converter_measure.hpp"

using namespace pll;

namespace {

const double pi = 3.14159265358979323846;

// Ideal ramp of 256 codes from 100 with a step of 2
std::vector<double> ramp() {
    std::vector<double> values;
    for (int code = 0; code < 256; ++code) values.push_back(100 + 2 * code);
    return values;
}

}  // namespace

TEST(ConverterMeasure, AnIdealRampHasADNLOfZeroAndUnitSteps) {
    const auto result = dac_linearity(ramp());
    ASSERT_NEAR(result.lsb, 2, 1e-12) << "LSB";
    ASSERT_NEAR(result.largest_step_lsb, 1, 1e-12) << "largest step";
    ASSERT_NEAR(result.smallest_step_lsb, 1, 1e-12) << "smallest step";
    ASSERT_NEAR(result.worst_dnl_lsb, 0, 1e-12) << "worst DNL";
}

TEST(ConverterMeasure, AnExtraStepAtCode127ShowsAsTheWorstDNLThere) {
    auto values = ramp();
    for (int code = 128; code < 256; ++code) values[code] += 4;
    const auto result = dac_linearity(values);
    const double lsb = (values.back() - values.front()) / 255;
    ASSERT_NEAR(result.lsb, lsb, 1e-12) << "LSB";
    ASSERT_NEAR(result.largest_step_lsb, 6 / lsb, 1e-9) << "largest step";
    ASSERT_NEAR(result.worst_dnl_lsb, 6 / lsb - 1, 1e-9) << "worst DNL";
    ASSERT_TRUE(result.worst_code == 127) << "worst code is 127";
}

TEST(ConverterMeasure, AStepDownIsCaughtAsNotMonotonicWhereverItLies) {
    for (const int code : {15, 200}) {
        auto values = ramp();
        for (int above = code + 1; above < 256; ++above) values[above] -= 3;
        const auto result = dac_linearity(values);
        ASSERT_TRUE(result.smallest_step_lsb < 0) << "negative smallest step";
        ASSERT_TRUE(result.worst_code == static_cast<std::size_t>(code)) << "worst code at the step down";
    }
}

TEST(ConverterMeasure, TheWorstDNLIsPickedWhicheverOfTwoFaultsComesFirst) {
    // A step of 0.2 LSB and one of 2.5 LSB, in both orders
    for (const bool large_first : {true, false}) {
        auto values = ramp();
        const int large = large_first ? 40 : 180, small = large_first ? 180 : 40;
        for (int code = large + 1; code < 256; ++code) values[code] += 3;
        for (int code = small + 1; code < 256; ++code) values[code] -= 1.6;
        const auto result = dac_linearity(values);
        ASSERT_TRUE(result.worst_code == static_cast<std::size_t>(large)) << "worst code at the large step";
        ASSERT_NEAR(result.worst_dnl_lsb, 5 / result.lsb - 1, 1e-9) << "worst DNL from the large step";
    }
}

TEST(ConverterMeasure, AShortFallingOrGarbledDACTransferIsRefused) {
    ASSERT_THROW(dac_linearity({1, 2}), std::exception) << "two codes";
    ASSERT_THROW(dac_linearity({3, 2, 1}), std::exception) << "falling transfer";
    ASSERT_THROW(dac_linearity({1, std::numeric_limits<double>::quiet_NaN(), 3}), std::exception) << "NaN";
    ASSERT_THROW(dac_linearity({1, 2, INFINITY}), std::exception) << "infinity";
}

// Codes of the V-to-I bench: both ends, and both sides of every carry
const std::vector<int> carry_codes = {0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 254, 255};

std::vector<double> sampled(const std::vector<double>& transfer) {
    std::vector<double> values;
    for (const int code : carry_codes) values.push_back(transfer[code]);
    return values;
}

TEST(ConverterMeasure, AnIdealRampSampledAtItsCarriesHasUnitSteps) {
    const auto result = sampled_steps(carry_codes, sampled(ramp()));
    ASSERT_NEAR(result.linearity.lsb, 2, 1e-12) << "LSB";
    ASSERT_NEAR(result.linearity.smallest_step_lsb, 1, 1e-12) << "smallest step";
    ASSERT_NEAR(result.linearity.worst_dnl_lsb, 0, 1e-12) << "worst DNL";
    ASSERT_NEAR(result.largest_relative_step, 0.02, 1e-12) << "first step of 2 on 100";
}

TEST(ConverterMeasure, ALightMSBShowsAsAStepDownAtTheMiddleCarry) {
    // Binary DAC with the MSB at 126.5 LSB in place of 128
    std::vector<double> transfer;
    for (int code = 0; code < 256; ++code) transfer.push_back(100 + (code & 127) + (code & 128 ? 126.5 : 0));
    const auto result = sampled_steps(carry_codes, sampled(transfer));
    const double lsb = (transfer[255] - transfer[0]) / 255;
    ASSERT_NEAR(result.linearity.smallest_step_lsb, -0.5 / lsb, 1e-9) << "carry step of -0.5";
    ASSERT_TRUE(result.linearity.worst_code == 127) << "worst step at code 127";
}

TEST(ConverterMeasure, StepsBetweenSamplesThatAreNotAdjacentCodesAreNotJudged) {
    // A jump of 50 between codes 32 and 63 lies between samples, not in a step
    auto transfer = ramp();
    for (int code = 40; code < 256; ++code) transfer[code] += 50;
    const auto result = sampled_steps(carry_codes, sampled(transfer));
    ASSERT_NEAR(result.linearity.lsb, (transfer[255] - transfer[0]) / 255, 1e-12) << "LSB over the whole span";
    ASSERT_NEAR(result.linearity.worst_dnl_lsb, 1 - 2 / result.linearity.lsb, 1e-9) << "unit steps all below the LSB";
}

TEST(ConverterMeasure, TheWorstDNLAndRelativeStepArePickedWhicheverComesFirst) {
    // A 3 LSB step at code 15 and a 2 LSB one at code 127, in both orders
    for (const bool large_first : {true, false}) {
        auto transfer = ramp();
        for (auto& value : transfer) value += 900;
        const int large = large_first ? 15 : 127, small = large_first ? 127 : 15;
        for (int code = large + 1; code < 256; ++code) transfer[code] += 4;
        for (int code = small + 1; code < 256; ++code) transfer[code] += 2;
        const auto result = sampled_steps(carry_codes, sampled(transfer));
        ASSERT_TRUE(result.linearity.worst_code == static_cast<std::size_t>(large)) << "worst code at the large step";
        ASSERT_NEAR(result.linearity.largest_step_lsb, 6 / result.linearity.lsb, 1e-9) << "largest step";
        ASSERT_NEAR(result.largest_relative_step, 6 / transfer[large], 1e-12) << "relative step at the large one";
    }
}

TEST(ConverterMeasure, AStepDownAtTheTopCodeIsCaught) {
    auto transfer = ramp();
    transfer[255] = transfer[254] - 1;
    const auto result = sampled_steps(carry_codes, sampled(transfer));
    ASSERT_TRUE(result.linearity.smallest_step_lsb < 0) << "negative smallest step";
    ASSERT_TRUE(result.linearity.worst_code == 254) << "worst code 254";
}

TEST(ConverterMeasure, MissingUnorderedOrGarbledSamplesAreRefused) {
    const auto values = sampled(ramp());
    ASSERT_THROW(sampled_steps(carry_codes, {values.begin(), values.end() - 1}), std::exception) << "a sample missing";
    ASSERT_THROW(sampled_steps({0, 1, 1, 255}, {1, 2, 2, 9}), std::exception) << "a code twice";
    ASSERT_THROW(sampled_steps({0, 2, 4, 255}, {1, 2, 3, 9}), std::exception) << "no adjacent codes";
    ASSERT_THROW(sampled_steps({0, 1, 2}, {1, 2, 1}), std::exception) << "falling ends";
    auto garbled = values;
    garbled[5] = std::numeric_limits<double>::quiet_NaN();
    ASSERT_THROW(sampled_steps(carry_codes, garbled), std::exception) << "NaN value";
    ASSERT_THROW(sampled_steps({0, 1, 2}, {0, 1, 2}), std::exception) << "relative step from zero";
}

TEST(ConverterMeasure, TwoSweepsAgreeWithinTheToleranceAndPartBeyondItWhicheverIsHigher) {
    ASSERT_TRUE(sweeps_agree({1, 2, 3}, {1.0001, 2, 2.9999}, 0.001)) << "within the tolerance";
    ASSERT_FALSE(sweeps_agree({1, 2, 3}, {1, 2.1, 3}, 0.001)) << "down sweep higher";
    ASSERT_FALSE(sweeps_agree({1, 2.1, 3}, {1, 2, 3}, 0.001)) << "up sweep higher";
    ASSERT_FALSE(sweeps_agree({1, 2, 3}, {1, 2, 3.002}, 0.001)) << "last point";
}

TEST(ConverterMeasure, MissingOrGarbledSweepsAreRefused) {
    ASSERT_THROW(sweeps_agree({1, 2, 3}, {1, 2}, 0.001), std::exception) << "a point missing";
    ASSERT_THROW(sweeps_agree({1, std::numeric_limits<double>::quiet_NaN()}, {1, 2}, 0.001), std::exception) << "NaN";
    ASSERT_THROW(sweeps_agree({1, 2}, {1, 2}, 0), std::exception) << "zero tolerance";
}

TEST(ConverterMeasure, AThirdSweepSettlesAPartedPointTowardsTheSweepItAgreesWith) {
    // Point 1 wrong in the upward sweep, point 2 wrong in the downward one
    const auto result = settled_sweep({1, 5, 3, 4}, {1, 2, 9, 4}, {1, 2, 3, 4}, 0.001);
    ASSERT_NEAR(result[1], 2, 1e-12) << "downward value where the upward one was off";
    ASSERT_NEAR(result[2], 3, 1e-12) << "upward value where the downward one was off";
    ASSERT_NEAR(result[3], 4, 1e-12) << "agreed value kept";
    ASSERT_TRUE(sweeps_agree({1, 2}, {1.0005, 2}, 0.001)) << "agree within the tolerance";
    ASSERT_FALSE(sweeps_agree({1, 2}, {1, 2.01}, 0.001)) << "part beyond it";
}

TEST(ConverterMeasure, APointThatThreeSweepsGiveThreeWaysIsRefused) {
    ASSERT_THROW(settled_sweep({1, 5, 3}, {1, 2, 3}, {1, 7, 3}, 0.001), std::exception) << "three values";
    ASSERT_THROW(settled_sweep({1, 5, 3}, {1, 2, 3}, {1, 2}, 0.001), std::exception) << "short third";
    ASSERT_THROW(settled_sweep({1, 5, 3}, {1, 2, 3}, {1, INFINITY, 3}, 0.001), std::exception) << "infinite third";
}

TEST(ConverterMeasure, A10MHzSineOf4MHzOn4GHzFitsToItsAmplitudeAndMean) {
    // 0.1 % of 4 GHz over one period, sampled unevenly like cycle midpoints
    std::vector<double> times, values;
    for (double time = 1e-9; time < 101e-9; time += 250e-12 * (1 + 0.001 * std::sin(time * 1e9))) {
        times.push_back(time);
        values.push_back(4e9 + 4e6 * std::sin(2 * pi * 10e6 * time + 0.7));
    }
    const auto fit = fit_sine(times, values, 10e6);
    ASSERT_NEAR(fit.mean, 4e9, 1e3) << "mean";
    ASSERT_NEAR(fit.amplitude, 4e6, 4e6 * 1e-3) << "amplitude";
}

TEST(ConverterMeasure, TheSineFitPicksTheNamedFrequencyNotOneTwiceAsFast) {
    std::vector<double> times, values;
    for (int point = 0; point < 400; ++point) {
        times.push_back(point * 0.25e-9);
        values.push_back(1 + 0.5 * std::sin(2 * pi * 20e6 * times.back()) + 0.1 * std::cos(2 * pi * 10e6 * times.back()));
    }
    ASSERT_NEAR(fit_sine(times, values, 10e6).amplitude, 0.1, 0.01) << "10 MHz part alone";
}

TEST(ConverterMeasure, AShortUnequalOrGarbledSineRecordIsRefused) {
    std::vector<double> times, values;
    for (int point = 0; point < 20; ++point) times.push_back(point * 1e-9), values.push_back(1);
    ASSERT_THROW(fit_sine(times, values, 10e6), std::exception) << "19 ns of a 100 ns period";
    ASSERT_THROW(fit_sine({0, 1}, {1}, 10e6), std::exception) << "unequal lengths";
    auto garbled = values;
    garbled[3] = std::numeric_limits<double>::quiet_NaN();
    std::vector<double> long_times;
    for (int point = 0; point < 20; ++point) long_times.push_back(point * 5e-9);
    ASSERT_THROW(fit_sine(long_times, garbled, 10e6), std::exception) << "NaN value";
}

TEST(ConverterMeasure, CycleFrequenciesComeFromThePeriodsBetweenEdges) {
    const auto result = cycle_frequencies({0, 250e-12, 750e-12});
    ASSERT_TRUE(result.frequency.size() == 2) << "two cycles";
    ASSERT_NEAR(result.frequency[0], 4e9, 1) << "first cycle 4 GHz";
    ASSERT_NEAR(result.frequency[1], 2e9, 1) << "second cycle 2 GHz";
    ASSERT_NEAR(result.time[1], 500e-12, 1e-18) << "second cycle centred at 500 ps";
    ASSERT_THROW(cycle_frequencies({1e-9}), std::exception) << "one edge";
    ASSERT_THROW(cycle_frequencies({2e-9, 1e-9}), std::exception) << "edges backwards";
}

TEST(ConverterMeasure, TheShareRangeTakesTheLeastLowAndTheLargestHighShareInEitherOrder) {
    const ShareRange forward = share_range({0.5, 0.9, 0.8}, {1.2, 1.1, 2.0});
    ASSERT_NEAR(forward.low, 0.5, 1e-12) << "least low share, first chain";
    ASSERT_NEAR(forward.high, 2.0, 1e-12) << "largest high share, last chain";
    const ShareRange backward = share_range({0.8, 0.9, 0.5}, {2.0, 1.1, 1.2});
    ASSERT_NEAR(backward.low, 0.5, 1e-12) << "least low share, last chain";
    ASSERT_NEAR(backward.high, 2.0, 1e-12) << "largest high share, first chain";
}

TEST(ConverterMeasure, AShareRangeWithNoChainsAChainNoSeedReachedOrAGarbledShareFails) {
    ASSERT_THROW(share_range({}, {}), std::exception) << "no chains";
    ASSERT_THROW(share_range({0.5}, {1.2, 1.1}), std::exception) << "unequal lists";
    ASSERT_THROW(share_range({INFINITY}, {0}), std::exception) << "a chain that no seed reached";
    ASSERT_THROW(share_range({NAN}, {1.1}), std::exception) << "a share that is not a number";
    ASSERT_THROW(share_range({1.2}, {0.9}), std::exception) << "lowest above highest";
    ASSERT_THROW(share_range({0}, {1.1}), std::exception) << "a share of zero";
}
