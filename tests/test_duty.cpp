// Duty cycle tests
#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include "measure.hpp"
#include "piecewise.hpp"
#include "trace.hpp"

using namespace pll;

namespace {

const double vdd = 0.7;
const double edge = 10e-12;
const std::string cases_dir = CASES_DIR;

// A clock with linear edges centred on the rising times and on each rising
// time plus its own high time, sampled every `step`
Trace clock(double period, const std::vector<double>& high, double step, double stop) {
    std::vector<std::pair<double, double>> corners = {{0, 0}};
    double rise = 20e-12;
    for (std::size_t k = 0; rise + period < stop; ++k, rise += period) {
        const double fall = rise + high[k % high.size()];
        corners.push_back({rise - edge / 2, 0});
        corners.push_back({rise + edge / 2, vdd});
        corners.push_back({fall - edge / 2, vdd});
        corners.push_back({fall + edge / 2, 0});
    }
    corners.push_back({stop, 0});
    return pll::testing::piecewise_trace("v(tile)", corners, step, stop);
}

DutyCycle measure(const Trace& trace, double start, double stop) {
    return duty_cycle(trace, vdd / 2, 0.1 * vdd, start, stop, 4);
}

}  // namespace

TEST(Duty, AThirtyPercentPulseReadsThirtyAndItsMirrorSeventy) {
    // A swapped edge would read 70 for 30, and a count of both edges as periods 60
    const double period = 250e-12;
    const auto low = measure(clock(period, {0.3 * period}, 1.25e-12, 5e-9), 1e-9, 5e-9);
    EXPECT_NEAR(low.mean_pct, 30, 0.01);
    EXPECT_NEAR(low.shortest_pct, 30, 0.01);
    EXPECT_NEAR(low.longest_pct, 30, 0.01);
    EXPECT_GE(low.periods, 14u);
    const auto high = measure(clock(period, {0.7 * period}, 1.25e-12, 5e-9), 1e-9, 5e-9);
    EXPECT_NEAR(high.mean_pct, 70, 0.01);
}

TEST(Duty, AHalfRateClockKeepsItsDuty) {
    // The same 30 % at 2 GHz, on a coarser step, must not read as half or double
    const double period = 500e-12;
    const auto duty = measure(clock(period, {0.3 * period}, 5e-12, 8e-9), 2e-9, 8e-9);
    EXPECT_NEAR(duty.mean_pct, 30, 0.02);
    EXPECT_EQ(duty.periods, 10u);
}

TEST(Duty, ShortestAndLongestPeriodsInBothOrders) {
    const double period = 250e-12;
    for (const auto& high : {std::vector<double>{0.45 * period, 0.55 * period},
                             std::vector<double>{0.55 * period, 0.45 * period}}) {
        const auto duty = measure(clock(period, high, 1.25e-12, 5e-9), 1e-9, 5e-9);
        EXPECT_NEAR(duty.shortest_pct, 45, 0.01);
        EXPECT_NEAR(duty.longest_pct, 55, 0.01);
        EXPECT_NEAR(duty.mean_pct, 50, 0.5);
    }
}

TEST(Duty, ExtremesInBothOrders) {
    const auto forward = extremes({48.7, 50.2, 51.3});
    const auto backward = extremes({51.3, 50.2, 48.7});
    for (const auto& found : {forward, backward}) {
        EXPECT_DOUBLE_EQ(found.least, 48.7);
        EXPECT_DOUBLE_EQ(found.greatest, 51.3);
    }
    EXPECT_THROW(extremes({}), std::runtime_error);
    EXPECT_THROW(extremes({50.0, std::stod("nan")}), std::runtime_error);
}

TEST(Duty, SeedsAlternateBetweenTheTwoInputs) {
    // Odd seeds below 50 %, even seeds above, ten of each over seeds 1 to 20
    EXPECT_EQ(seed_input(1), 0u);
    EXPECT_EQ(seed_input(2), 1u);
    EXPECT_EQ(seed_input(19), 0u);
    EXPECT_EQ(seed_input(20), 1u);
    std::size_t low = 0;
    for (unsigned seed = 1; seed <= 20; ++seed) low += seed_input(seed) == 0;
    EXPECT_EQ(low, 10u);
    EXPECT_THROW(seed_input(0), std::runtime_error);
}

TEST(Duty, AHeldClockReadsZeroOrHundred) {
    // Low and high in both orders, so neither end is a default
    const Trace low{"v(tile)", {0, 1e-9, 5e-9}, {0.01, 0.02, 0.01}};
    const Trace high{"v(tile)", {0, 1e-9, 5e-9}, {0.69, 0.68, 0.69}};
    EXPECT_DOUBLE_EQ(measure(low, 1e-9, 5e-9).mean_pct, 0);
    EXPECT_DOUBLE_EQ(measure(high, 1e-9, 5e-9).mean_pct, 100);
    EXPECT_EQ(measure(high, 1e-9, 5e-9).periods, 0u);
    const Trace broken{"v(tile)", {0, 1e-9, 5e-9}, {0.69, std::stod("nan"), 0.69}};
    EXPECT_THROW(measure(broken, 0, 5e-9), std::runtime_error);
}

TEST(Duty, AStoppedClockFails) {

    // Edges that end at 3 ns leave the last 2 ns of the window empty
    const auto stopped = clock(250e-12, {0.5 * 250e-12}, 1.25e-12, 3e-9);
    Trace longer = stopped;
    longer.time.push_back(5e-9);
    longer.value.push_back(0);
    EXPECT_THROW(measure(longer, 1e-9, 5e-9), std::runtime_error);
}

TEST(Duty, AGlitchInAPeriodFails) {
    // A second falling edge inside one period
    auto trace = clock(250e-12, {0.5 * 250e-12}, 1.25e-12, 5e-9);
    for (std::size_t i = 0; i < trace.time.size(); ++i)
        if (trace.time[i] > 2.1e-9 && trace.time[i] < 2.12e-9) trace.value[i] = 0;
    EXPECT_THROW(measure(trace, 1e-9, 5e-9), std::runtime_error);
}

TEST(Duty, ATileClockWithItsPeriodsReadsAsTheDutyCycle) {
    // A 30 % clock at 250 ps has 16 periods in the window, so both measures agree
    const auto trace = clock(250e-12, {0.3 * 250e-12}, 1.25e-12, 5e-9);
    EXPECT_NEAR(tile_duty(trace, vdd / 2, 0.1 * vdd, 1e-9, 5e-9, 6).mean_pct, 30, 0.2);
    EXPECT_NEAR(tile_duty(trace, vdd / 2, 0.1 * vdd, 1e-9, 5e-9, 6).mean_pct, measure(trace, 1e-9, 5e-9).mean_pct, 1e-9);
}

TEST(Duty, ATileClockThatDropsPulsesReadsAsStuckOnTheSideItSpendsMoreTimeOn) {
    // A half-rate clock high 54 % of the window holds 7 periods where the rate asks for 14; it
    // must not pass as 50 %, and a 30 % and a 70 % one read 0 and 100
    const auto half = clock(500e-12, {0.5 * 500e-12 + 20e-12}, 1.25e-12, 5e-9);
    EXPECT_DOUBLE_EQ(tile_duty(half, vdd / 2, 0.1 * vdd, 1e-9, 4.5e-9, 13).mean_pct, 100);
    const auto low = clock(500e-12, {0.3 * 500e-12}, 1.25e-12, 5e-9);
    const auto high = clock(500e-12, {0.7 * 500e-12}, 1.25e-12, 5e-9);
    EXPECT_DOUBLE_EQ(tile_duty(low, vdd / 2, 0.1 * vdd, 1e-9, 5e-9, 15).mean_pct, 0);
    EXPECT_DOUBLE_EQ(tile_duty(high, vdd / 2, 0.1 * vdd, 1e-9, 5e-9, 15).mean_pct, 100);
    EXPECT_EQ(tile_duty(high, vdd / 2, 0.1 * vdd, 1e-9, 5e-9, 15).periods, 0u);

    // A value that is not finite or a window outside the trace still fails
    auto broken = low;
    broken.value[broken.value.size() / 2] = std::stod("nan");
    EXPECT_THROW(tile_duty(broken, vdd / 2, 0.1 * vdd, 1e-9, 5e-9, 15), std::runtime_error);
    EXPECT_THROW(tile_duty(low, vdd / 2, 0.1 * vdd, 1e-9, 6e-9, 15), std::runtime_error);
}

TEST(Duty, AWindowOutsideTheTraceOrAValueNotFiniteFails) {
    auto trace = clock(250e-12, {0.5 * 250e-12}, 1.25e-12, 5e-9);
    EXPECT_THROW(measure(trace, 1e-9, 6e-9), std::runtime_error);
    EXPECT_THROW(measure(trace, 3e-9, 3e-9), std::runtime_error);
    trace.value[trace.value.size() / 2] = std::stod("nan");
    EXPECT_THROW(measure(trace, 1e-9, 5e-9), std::runtime_error);
}

TEST(Duty, ATableReadsThirtyPercentAndMissingOrGarbledTracesFail) {
    const auto traces = read_table(cases_dir + "/duty_table_low_only.txt");
    EXPECT_NEAR(measure(find_trace(traces, "v(tile_low)"), 0, 1.03e-9).mean_pct, 30, 1e-6);
    EXPECT_THROW(find_trace(traces, "v(tile_high)"), std::runtime_error);
    EXPECT_THROW(read_table(cases_dir + "/duty_table_garbled.txt"), std::runtime_error);
    EXPECT_THROW(read_table(cases_dir + "/duty_table_absent.txt"), std::runtime_error);
}
