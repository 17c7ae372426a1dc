// Case helper tests
#include <gtest/gtest.h>

#include "first_cut.hpp"
#include "rows.hpp"

#include <cmath>
#include <stdexcept>
#include <vector>

using namespace pll::model;

TEST(Rows, StrongestAndWeakestCodesAreTheBoundsEndsInLoopStrength) {
    const Parameters p = fixtures::first_cut();
    const Bound bound{40, 60, 100, 200};
    const GridCodes high = strongest_code(p, bound), low = weakest_code(p, bound);
    ASSERT_TRUE(high.icp16 == 60 && high.gain == 200) << "strongest is the top corner";
    ASSERT_TRUE(low.icp16 == 40 && low.gain == 100) << "weakest is the bottom corner";
    Parameters falling = p;
    for (int code = 0; code < dac_codes; ++code) falling.gain_transconductance_a_per_v[code] = 300e-6 - code * 0.98e-6;
    ASSERT_TRUE(strongest_code(falling, bound).gain == 100 && weakest_code(falling, bound).gain == 200)
        << "a falling gain DAC swaps the gain ends";
}

TEST(Rows, CodesAcrossABoundRunEvenlyFromTheWeakestToTheStrongest) {
    const auto codes = codes_across(fixtures::first_cut(), Bound{40, 60, 100, 200}, 5);
    ASSERT_TRUE(codes.size() == 5) << "five codes";
    ASSERT_TRUE(codes.front().icp16 == 40 && codes.front().gain == 100) << "first is the weakest";
    ASSERT_TRUE(codes.back().icp16 == 60 && codes.back().gain == 200) << "last is the strongest";
    ASSERT_TRUE(codes[2].icp16 == 50 && codes[2].gain == 150) << "middle";
}

TEST(Rows, DiscordantPairsCountReadingsOrderedAgainstTheJitterInEitherOrder) {
    std::vector<ReadingPoint> points(3);
    points[0].reading_mean = 100, points[0].jitter_ps = 1;
    points[1].reading_mean = 200, points[1].jitter_ps = 2;
    points[2].reading_mean = 300, points[2].jitter_ps = 3;
    ASSERT_TRUE(discordant_pairs(points) == 0) << "ordered";
    std::swap(points[0].jitter_ps, points[2].jitter_ps);
    ASSERT_TRUE(discordant_pairs(points) == 3) << "reversed";
    std::swap(points[0], points[2]);
    ASSERT_TRUE(discordant_pairs(points) == 3) << "reversed, listed the other way";
}

TEST(Rows, TheGridsBestJitterLiesAtOrBelowTheJitterOfEveryCornerCode) {
    const Parameters p = fixtures::first_cut();
    const Bound bound{40, 60, 100, 200};
    const double best = best_jitter_ps(p, 1, bound, 0.01);
    for (const GridCodes code : {GridCodes{40, 100}, GridCodes{60, 200}, GridCodes{40, 200}, GridCodes{60, 100}})
        ASSERT_TRUE(best <= jitter_with_ripple_ps(p, 1, code.icp16, code.gain, 0.01) + 1e-9) << "best is a minimum";
    ASSERT_TRUE(jitter_with_ripple_ps(p, 1, 50, 150, 0.01) > jitter_with_ripple_ps(p, 1, 50, 150, 0))
        << "ripple adds to the jitter";
}

TEST(Rows, TheSigmaOfOneReadingIsTheSampleStandardDeviation) {
    ASSERT_NEAR(sigma_of({2, 4, 4, 4, 5, 5, 7, 9}), std::sqrt(32.0 / 7), 1e-12) << "eight readings";
    ASSERT_NEAR(mean_of({2, 4, 4, 4, 5, 5, 7, 9}), 5, 1e-12) << "their mean";
    ASSERT_TRUE(sigma_of({7}) == 0 && sigma_of({}) == 0) << "fewer than two readings give no sigma";
}

TEST(Rows, AStepOverTheSpreadDividesTheMoveOfTheMeanByTheSigmaGivenInEitherOrder) {
    auto point = [](std::vector<double> values) {
        ReadingPoint p;
        p.values = values;
        p.readings = static_cast<int>(values.size());
        p.reading_mean = mean_of(values);
        p.reading_sigma = sigma_of(values);
        return p;
    };
    const ReadingPoint low = point({90, 100, 110}), high = point({120, 130, 140}), wide = point({460, 500, 540});
    ASSERT_NEAR(step_over_spread(low, high, 10), 3, 1e-12) << "30 counts over a sigma of 10";
    ASSERT_NEAR(step_over_spread(high, low, 10), 3, 1e-12) << "the same step downward";
    ASSERT_NEAR(step_over_spread(low, high, 0.25), 30, 1e-12) << "a sigma under one count is taken as one";

    // Pooled over codes with unequal sigmas, in both orders
    ASSERT_NEAR(pooled_sigma({low, wide}, false), std::sqrt((100.0 + 1600.0) / 2), 1e-9) << "10 and 40 counts pool";
    ASSERT_NEAR(pooled_sigma({wide, low}, false), std::sqrt((100.0 + 1600.0) / 2), 1e-9) << "in either order";
    ASSERT_NEAR(pooled_sigma({low, wide}, true), std::sqrt((0.01 + 0.0064) / 2), 1e-12)
        << "10 % and 8 % of the mean pool";
    const ReadingPoint four = point({100, 110, 90, 100});
    ASSERT_NEAR(pooled_sigma({four, low}, false), std::sqrt((3 * 200.0 / 3 + 2 * 100.0) / 5), 1e-9)
        << "weighted by each code's readings";

    bool refused = false;
    try {
        step_over_spread(point({100}), high, 10);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    ASSERT_TRUE(refused) << "a code with one reading is refused";
    refused = false;
    try {
        pooled_sigma({low, point({100})}, false);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    ASSERT_TRUE(refused) << "a pooled sigma with a one-reading code is refused";
}
