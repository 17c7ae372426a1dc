// Range measurement tests
#include <cmath>
#include <limits>
#include <optional>
#include <vector>

#include <gtest/gtest.h>

#include "range_measure.hpp"

using namespace pll;

namespace {

SeedRange ran(double foot, double top, double slowest, double fastest) {
    SeedRange seed;
    seed.frequency = {foot, top, slowest, fastest};
    return seed;
}

SeedRange failed() {
    SeedRange seed;
    seed.failed = true;
    return seed;
}

}  // namespace

TEST(RangeMeasure, TheWorstEndsOfTwoSeedsAreFound) {
    const auto figures = range_figures({ran(1.6e9, 4.8e9, 1.2e9, 6.0e9), ran(1.9e9, 4.3e9, 1.5e9, 5.5e9)});
    ASSERT_DOUBLE_EQ(figures.foot_max, 1.9e9) << "largest foot";
    ASSERT_DOUBLE_EQ(figures.top_min, 4.3e9) << "least top";
    ASSERT_DOUBLE_EQ(figures.slowest_max, 1.5e9) << "largest slowest state";
    ASSERT_DOUBLE_EQ(figures.fastest_min, 5.5e9) << "least fastest state";
    ASSERT_EQ(figures.seeds, 2) << "seeds that ran";
    ASSERT_EQ(figures.stopped_runs, 0) << "no stopped run";
    ASSERT_EQ(figures.failed_seeds, 0) << "no failed seed";
}

TEST(RangeMeasure, TheSeedsInTheOtherOrderGiveTheSameEnds) {
    const auto figures = range_figures({ran(1.9e9, 4.3e9, 1.5e9, 5.5e9), ran(1.6e9, 4.8e9, 1.2e9, 6.0e9)});
    ASSERT_DOUBLE_EQ(figures.foot_max, 1.9e9) << "largest foot";
    ASSERT_DOUBLE_EQ(figures.top_min, 4.3e9) << "least top";
    ASSERT_DOUBLE_EQ(figures.slowest_max, 1.5e9) << "largest slowest state";
    ASSERT_DOUBLE_EQ(figures.fastest_min, 5.5e9) << "least fastest state";
}

TEST(RangeMeasure, AStoppedRunIsCountedAndNeverTakenAsAnEnd) {
    auto stopped = ran(1.7e9, 4.6e9, 1.3e9, 5.8e9);
    stopped.frequency[static_cast<std::size_t>(RangeRun::top)].reset();
    stopped.frequency[static_cast<std::size_t>(RangeRun::slowest)].reset();
    const auto figures = range_figures({ran(1.6e9, 4.8e9, 1.2e9, 6.0e9), stopped});
    ASSERT_EQ(figures.stopped_runs, 2) << "two stopped runs";
    ASSERT_DOUBLE_EQ(figures.top_min, 4.8e9) << "least top of the seed that oscillated";
    ASSERT_DOUBLE_EQ(figures.slowest_max, 1.2e9) << "largest slowest state of the seed that oscillated";
    ASSERT_DOUBLE_EQ(figures.foot_max, 1.7e9) << "the stopped seed's other runs still count";
}

TEST(RangeMeasure, AFailedSeedIsCountedAndLeftOut) {
    const auto figures = range_figures({failed(), ran(1.6e9, 4.8e9, 1.2e9, 6.0e9), failed()});
    ASSERT_EQ(figures.failed_seeds, 2) << "two failed seeds";
    ASSERT_EQ(figures.seeds, 1) << "one seed ran";
    ASSERT_EQ(figures.stopped_runs, 0) << "a failed seed's runs are not stopped runs";
    ASSERT_DOUBLE_EQ(figures.foot_max, 1.6e9) << "foot of the seed that ran";
    ASSERT_DOUBLE_EQ(figures.top_min, 4.8e9) << "top of the seed that ran";
}

TEST(RangeMeasure, AFailedSeedThatHoldsAFrequencyFails) {
    auto garbled = failed();
    garbled.frequency[static_cast<std::size_t>(RangeRun::foot)] = 1.9e9;
    ASSERT_THROW(range_figures({ran(1.6e9, 4.8e9, 1.2e9, 6.0e9), garbled}), std::exception)
        << "failed seed with a foot";
}

TEST(RangeMeasure, ARunStoppedAtEverySeedGivesNoFigure) {
    auto first = ran(1.6e9, 4.8e9, 1.2e9, 6.0e9);
    auto second = ran(1.7e9, 4.6e9, 1.3e9, 5.8e9);
    first.frequency[static_cast<std::size_t>(RangeRun::fastest)].reset();
    second.frequency[static_cast<std::size_t>(RangeRun::fastest)].reset();
    ASSERT_THROW(range_figures({first, second}), std::exception) << "fastest state stopped at every seed";
    ASSERT_THROW(range_figures({first, failed()}), std::exception) << "stopped at the one seed that ran";
    ASSERT_THROW(range_figures({SeedRange{}}), std::exception) << "every run stopped";
}

TEST(RangeMeasure, NoSeedsOrEveryFailedSeedGivesNoFigure) {
    ASSERT_THROW(range_figures({}), std::exception) << "no seeds";
    ASSERT_THROW(range_figures({failed(), failed()}), std::exception) << "every seed failed";
}

TEST(RangeMeasure, AFrequencyThatIsNotFiniteAndPositiveFails) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double infinity = std::numeric_limits<double>::infinity();
    const auto good = ran(1.6e9, 4.8e9, 1.2e9, 6.0e9);
    ASSERT_THROW(range_figures({good, ran(nan, 4.6e9, 1.3e9, 5.8e9)}), std::exception) << "NaN foot";
    ASSERT_THROW(range_figures({good, ran(1.7e9, nan, 1.3e9, 5.8e9)}), std::exception) << "NaN top";
    ASSERT_THROW(range_figures({good, ran(1.7e9, 4.6e9, -1.3e9, 5.8e9)}), std::exception) << "negative slowest";
    ASSERT_THROW(range_figures({good, ran(1.7e9, 4.6e9, 1.3e9, 0)}), std::exception) << "zero fastest";
    ASSERT_THROW(range_figures({good, ran(1.7e9, infinity, 1.3e9, 5.8e9)}), std::exception) << "infinite top";
}
