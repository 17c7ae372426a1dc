// Period spread tests
#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include "measure.hpp"
#include "piecewise.hpp"
#include "trace.hpp"

using namespace pll;

namespace {

const double pi = 3.14159265358979323846;
const double vdd = 0.7;
const double rise = 10e-12;
const std::string cases_dir = CASES_DIR;

// A clock with linear 10 ps edges centred on the given rising and falling
// times, sampled every `step` as a simulator would write it
Trace clock(const std::vector<double>& rising, const std::vector<double>& falling, double step, double stop) {
    std::vector<std::pair<double, double>> corners = {{0, 0}};
    for (std::size_t k = 0; k < rising.size(); ++k) {
        corners.push_back({rising[k] - rise / 2, 0});
        corners.push_back({rising[k] + rise / 2, vdd});
        corners.push_back({falling[k] - rise / 2, vdd});
        corners.push_back({falling[k] + rise / 2, 0});
    }
    corners.push_back({stop, 0});
    return pll::testing::piecewise_trace("v(tile)", corners, step, stop);
}

// Rising edges whose periods are `period` plus `swing` times a sine of
// `cycle` periods, and falling edges a half period after each, moved by
// `skew` one way and the other on alternate edges
struct Edges {
    std::vector<double> rising, falling;
};
Edges modulated(double period, double swing, double cycle, double skew, double stop) {
    Edges edges;
    double time = 20e-12;
    for (int k = 0; time + period < stop - 20e-12; ++k) {
        edges.rising.push_back(time);
        edges.falling.push_back(time + period / 2 + (k % 2 ? skew : -skew));
        time += period + swing * std::sin(2 * pi * k / cycle);
    }
    return edges;
}

}  // namespace

TEST(Period, ACleanClockGivesNoPeriodSpread) {
    const double stop = 100e-9;
    const auto edges = modulated(251.3e-12, 0, 200, 0, stop);
    const auto spread = period_spread(clock(edges.rising, edges.falling, 1.25e-12, stop), vdd / 2, 0.1 * vdd,
                                      10e-9, stop, 100);
    ASSERT_NEAR(spread.peak_to_peak, 0, 1e-16) << "peak to peak";
    ASSERT_NEAR(spread.mean, 251.3e-12, 1e-16) << "mean period";
    ASSERT_TRUE(spread.period.size() > 300) << "periods after 10 ns, got " + std::to_string(spread.period.size());
}

TEST(Period, SwingOf3PsEachWayGives6PsPeakToPeak) {
    // The falling edges swing 10 ps more from period to period, so a
    // measurement on them would read about 26 ps
    const double stop = 100e-9;
    const auto edges = modulated(250e-12, 3e-12, 197.3, 5e-12, stop);
    const auto spread =
        period_spread(clock(edges.rising, edges.falling, 1.25e-12, stop), vdd / 2, 0.1 * vdd, 10e-9, stop, 100);
    ASSERT_NEAR(spread.peak_to_peak, 6e-12, 0.02 * 6e-12) << "peak to peak";
    ASSERT_NEAR(spread.longest, 253e-12, 0.1e-12) << "longest period";
    ASSERT_NEAR(spread.shortest, 247e-12, 0.1e-12) << "shortest period";
    ASSERT_NEAR(spread.mean, 250e-12, 1e-12) << "mean period, over a part cycle of the swing";
}

TEST(Period, SpreadHoldsInEitherOrderOfLongAndShort) {
    const double stop = 2e-9;
    const std::vector<double> long_first = {100e-12, 350e-12, 610e-12, 850e-12, 1100e-12, 1350e-12};
    const std::vector<double> short_first = {100e-12, 350e-12, 590e-12, 850e-12, 1100e-12, 1350e-12};
    for (const auto& rising : {long_first, short_first}) {
        std::vector<double> falling;
        for (const double edge : rising) falling.push_back(edge + 100e-12);
        const auto spread = period_spread(clock(rising, falling, 1e-12, stop), vdd / 2, 0.1 * vdd, 0, 1.5e-9, 4);
        ASSERT_NEAR(spread.peak_to_peak, 20e-12, 1e-16) << "peak to peak";
        ASSERT_NEAR(spread.longest, 260e-12, 1e-16) << "longest";
        ASSERT_NEAR(spread.shortest, 240e-12, 1e-16) << "shortest";
    }
}

TEST(Period, FewEdgesStallsBadWindowsOrMissingTracesFail) {
    const double stop = 10e-9;
    const auto edges = modulated(250e-12, 0, 200, 0, stop);
    const auto trace = clock(edges.rising, edges.falling, 1.25e-12, stop);
    ASSERT_THROW(period_spread(trace, vdd / 2, 0.1 * vdd, 0, stop, 100), std::exception) << "39 periods for 100";
    ASSERT_THROW(period_spread(trace, vdd / 2, 0.1 * vdd, 5e-9, 5e-9, 1), std::exception) << "empty window";
    ASSERT_THROW(period_spread(trace, vdd / 2, 0.1 * vdd, 0, 20e-9, 1), std::exception) << "window past the trace";
    ASSERT_THROW(period_spread(trace, vdd / 2, 0.1 * vdd, 0, stop, 0), std::exception) << "zero periods";

    // Stop the clock at 6 ns
    const std::vector<double> early(edges.rising.begin(), edges.rising.begin() + 24);
    const std::vector<double> early_falling(edges.falling.begin(), edges.falling.begin() + 24);
    ASSERT_THROW(period_spread(clock(early, early_falling, 1.25e-12, stop), vdd / 2, 0.1 * vdd, 0, stop, 4),
                 std::exception) << "a clock that stalls";

    // Start it at 4 ns
    const std::vector<double> late(edges.rising.begin() + 16, edges.rising.end());
    const std::vector<double> late_falling(edges.falling.begin() + 16, edges.falling.end());
    ASSERT_THROW(period_spread(clock(late, late_falling, 1.25e-12, stop), vdd / 2, 0.1 * vdd, 0, stop, 4),
                 std::exception) << "a clock that starts late";

    // Garble one sample
    Trace garbled = trace;
    garbled.value[garbled.value.size() / 2] = std::numeric_limits<double>::quiet_NaN();
    ASSERT_THROW(period_spread(garbled, vdd / 2, 0.1 * vdd, 0, stop, 4), std::exception) << "a value that is not a number";

    // Look for the tile output in a table that lacks it
    const auto traces = read_table(cases_dir + "/table_good.txt");
    ASSERT_THROW(find_trace(traces, "v(tile)"), std::exception) << "absent tile output";
}
