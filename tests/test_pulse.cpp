// Pulse width tests
#include <cmath>
#include <limits>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>
#include "measure.hpp"
#include "piecewise.hpp"
#include "trace.hpp"

using namespace pll;

namespace {

const double vdd = 0.7;
const double edge = 10e-12;
const double step = 1e-12;
const std::string cases_dir = CASES_DIR;

// Sample straight lines between corners every `step`, as a simulator writes them
Trace sampled(const std::vector<std::pair<double, double>>& corners) {
    const double stop = corners.back().first;
    return pll::testing::piecewise_trace("v(tile0)", corners, step, stop);
}

// A clock held low until `open`, then high for each of `highs` and low for
// each of `lows` in turn, with linear edges centred on the vdd/2 crossings
Trace clock(double open, const std::vector<double>& highs, const std::vector<double>& lows, double stop) {
    std::vector<std::pair<double, double>> corners = {{0, 0}};
    double time = open;
    for (std::size_t k = 0; k < highs.size(); ++k) {
        corners.push_back({time - edge / 2, 0});
        corners.push_back({time + edge / 2, vdd});
        time += highs[k];
        corners.push_back({time - edge / 2, vdd});
        corners.push_back({time + edge / 2, 0});
        time += lows[k];
    }
    corners.push_back({stop, 0});
    return sampled(corners);
}

std::vector<double> repeated(double value, std::size_t count) { return std::vector<double>(count, value); }

}  // namespace

TEST(Pulse, EvenClockGivesHalfPeriodsAndSkipsTheHeldLowTime) {
    // Hold low for 2 ns, which must not count as a low time
    const auto trace = clock(2e-9, repeated(150e-12, 20), repeated(150e-12, 20), 9e-9);
    const auto widths = pulse_widths(trace, vdd / 2, 0, 8e-9);
    ASSERT_NEAR(widths.opening, 2e-9, 0.01e-12) << "opening";
    ASSERT_NEAR(widths.shortest_high, 150e-12, 0.01e-12) << "high time";
    ASSERT_NEAR(widths.shortest_low, 150e-12, 0.01e-12) << "low time";
    ASSERT_NEAR(widths.shortest, 150e-12, 0.01e-12) << "shortest";
    ASSERT_EQ(widths.highs, 20u) << "high times";
    ASSERT_EQ(widths.lows, 19u) << "low times, the last one runs past the end of the clock";
}

TEST(Pulse, RuntHighPulseIsFound) {
    auto highs = repeated(150e-12, 20);
    highs[7] = 40e-12;
    const auto widths = pulse_widths(clock(1e-9, highs, repeated(150e-12, 20), 8e-9), vdd / 2, 0, 8e-9);
    ASSERT_NEAR(widths.shortest, 40e-12, 0.01e-12) << "runt";
    ASSERT_TRUE(widths.shortest_is_high) << "the runt is high";
    ASSERT_NEAR(widths.shortest_at, 1e-9 + 7 * 300e-12, 0.01e-12) << "where the runt begins";
    ASSERT_NEAR(widths.shortest_low, 150e-12, 0.01e-12) << "low times untouched";
}

TEST(Pulse, RuntThatOnlyJustReachesTheLevelIsFound) {
    // A bump to 0.6 vdd, 20 ps wide at its base, between two whole pulses
    const Trace trace = sampled({{0, 0},
                                 {1e-9 - 5e-12, 0}, {1e-9 + 5e-12, vdd}, {1.15e-9 - 5e-12, vdd}, {1.15e-9 + 5e-12, 0},
                                 {1.3e-9, 0}, {1.31e-9, 0.6 * vdd}, {1.32e-9, 0},
                                 {1.6e-9 - 5e-12, 0}, {1.6e-9 + 5e-12, vdd}, {1.75e-9 - 5e-12, vdd},
                                 {1.75e-9 + 5e-12, 0}, {2e-9, 0}});
    const auto widths = pulse_widths(trace, vdd / 2, 0, 2e-9);
    ASSERT_TRUE(widths.shortest_is_high) << "the bump is high";
    ASSERT_NEAR(widths.shortest, 20e-12 * (1 - 0.5 / 0.6), 0.05e-12) << "width of the bump at vdd/2";
    ASSERT_EQ(widths.highs, 3u) << "the bump counts as a high time";
}

TEST(Pulse, ShortLowTimeIsNotTakenForAHighOne) {
    auto lows = repeated(150e-12, 20);
    lows[4] = 60e-12;
    const auto widths = pulse_widths(clock(1e-9, repeated(150e-12, 20), lows, 8e-9), vdd / 2, 0, 8e-9);
    ASSERT_FALSE(widths.shortest_is_high) << "the short time is low";
    ASSERT_NEAR(widths.shortest_low, 60e-12, 0.01e-12) << "short low";
    ASSERT_NEAR(widths.shortest_high, 150e-12, 0.01e-12) << "highs untouched";
    ASSERT_NEAR(widths.shortest_at, 1e-9 + 4 * 300e-12 + 150e-12, 0.01e-12) << "the low begins at a falling edge";
}

TEST(Pulse, UnequalShortPulsesGiveTheShorterInEitherOrder) {
    for (const auto& [first, second] : {std::pair{80e-12, 100e-12}, std::pair{100e-12, 80e-12}}) {
        auto highs = repeated(150e-12, 20);
        highs[3] = first;
        highs[11] = second;
        const auto widths = pulse_widths(clock(1e-9, highs, repeated(150e-12, 20), 8e-9), vdd / 2, 0, 8e-9);
        ASSERT_NEAR(widths.shortest, 80e-12, 0.01e-12) << "shorter of " << first << " and " << second;
    }
    for (const auto& [first, second] : {std::pair{70e-12, 90e-12}, std::pair{90e-12, 70e-12}}) {
        auto highs = repeated(150e-12, 20);
        auto lows = repeated(150e-12, 20);
        highs[5] = first;
        lows[9] = second;
        const auto widths = pulse_widths(clock(1e-9, highs, lows, 8e-9), vdd / 2, 0, 8e-9);
        ASSERT_NEAR(widths.shortest, 70e-12, 0.01e-12) << "high " << first << " against low " << second;
        ASSERT_EQ(widths.shortest_is_high, first < second) << "side of the shorter";
    }
}

TEST(Pulse, WindowLeavesOutPulsesAcrossItsEnds) {
    // A runt before the window and one that the window's end cuts are both left out
    auto highs = repeated(150e-12, 20);
    highs[0] = 30e-12;
    highs[19] = 300e-12;
    const auto trace = clock(1e-9, highs, repeated(150e-12, 20), 8e-9);
    const auto widths = pulse_widths(trace, vdd / 2, 1.1e-9, 1e-9 + 19 * 300e-12 - 120e-12 + 100e-12);
    ASSERT_NEAR(widths.shortest, 150e-12, 0.01e-12) << "whole pulses only";
    ASSERT_NEAR(widths.opening, 1e-9 + 300e-12 - 120e-12, 0.01e-12) << "first rise inside the window";
}

TEST(Pulse, FlatMissingOrGarbledTracesFail) {
    const auto trace = clock(1e-9, repeated(150e-12, 5), repeated(150e-12, 5), 4e-9);
    ASSERT_THROW(pulse_widths(trace, vdd / 2, 2e-9, 2e-9), std::exception) << "empty window";
    ASSERT_THROW(pulse_widths(trace, vdd / 2, 0, 5e-9), std::exception) << "window past the trace";
    ASSERT_THROW(pulse_widths(trace, vdd / 2, 0, 1.2e-9), std::exception) << "one high and no low";
    ASSERT_THROW(pulse_widths(sampled({{0, 0}, {4e-9, 0}}), vdd / 2, 0, 4e-9), std::exception) << "never opens";
    ASSERT_THROW(pulse_widths(sampled({{0, vdd}, {4e-9, vdd}}), vdd / 2, 0, 4e-9), std::exception) << "stuck high";
    ASSERT_THROW(pulse_widths(Trace{"v(tile0)", {}, {}}, vdd / 2, 0, 1e-9), std::exception) << "empty trace";

    // Garble one sample
    Trace garbled = trace;
    garbled.value[garbled.value.size() / 2] = std::numeric_limits<double>::quiet_NaN();
    ASSERT_THROW(pulse_widths(garbled, vdd / 2, 0, 4e-9), std::exception) << "a value that is not a number";

    // Read tables that lack a tile or cannot be read
    ASSERT_THROW(find_trace(read_table(cases_dir + "/table_good.txt"), "v(tile0)"), std::exception) << "absent tile";
    ASSERT_THROW(read_table(cases_dir + "/table_garbled.txt"), std::exception) << "garbled table";
    ASSERT_THROW(read_table(cases_dir + "/gate_table_absent.txt"), std::exception) << "missing table";
}

TEST(Pulse, OffsetFromNearestEdgeKeepsItsSign) {
    const std::vector<double> edges = {1e-9, 1.3e-9, 1.6e-9};
    ASSERT_NEAR(offset_from_nearest_edge(edges, 1.302e-9), 2e-12, 1e-16) << "just after an edge";
    ASSERT_NEAR(offset_from_nearest_edge(edges, 1.298e-9), -2e-12, 1e-16) << "just before an edge";
    ASSERT_NEAR(offset_from_nearest_edge(edges, 1.59e-9), -10e-12, 1e-16) << "nearer the later edge";
    ASSERT_EQ(offset_from_nearest_edge({0.25, 0.75}, 0.5), 0.25) << "halfway counts from the earlier";
    ASSERT_NEAR(offset_from_nearest_edge(edges, 0.9e-9), -100e-12, 1e-16) << "before the first edge";
    ASSERT_NEAR(offset_from_nearest_edge(edges, 1.7e-9), 100e-12, 1e-16) << "after the last edge";
    ASSERT_NEAR(offset_from_nearest_edge({1e-9}, 1e-9), 0, 1e-16) << "on the edge";
}

TEST(Pulse, OffsetWithoutEdgesOrTimeFails) {
    ASSERT_THROW(offset_from_nearest_edge({}, 1e-9), std::exception) << "no edges";
    ASSERT_THROW(offset_from_nearest_edge({1e-9}, std::numeric_limits<double>::quiet_NaN()), std::exception)
        << "a time that is not a number";
}
