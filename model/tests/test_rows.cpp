// Case helper tests
#include "check.hpp"
#include "first_cut.hpp"
#include "rows.hpp"

#include <cmath>
#include <stdexcept>

using namespace pll::model;

TEST_CASE("strongest and weakest codes are the bound's ends in loop strength") {
    const Parameters p = testing::first_cut();
    const Bound bound{40, 60, 100, 200};
    const GridCodes high = strongest_code(p, bound), low = weakest_code(p, bound);
    check::require(high.icp16 == 60 && high.gain == 200, "strongest is the top corner");
    check::require(low.icp16 == 40 && low.gain == 100, "weakest is the bottom corner");
    Parameters falling = p;
    for (int code = 0; code < dac_codes; ++code) falling.gain_transconductance_a_per_v[code] = 300e-6 - code * 0.98e-6;
    check::require(strongest_code(falling, bound).gain == 100 && weakest_code(falling, bound).gain == 200,
                   "a falling gain DAC swaps the gain ends");
}

TEST_CASE("codes across a bound run evenly from the weakest to the strongest") {
    const auto codes = codes_across(testing::first_cut(), Bound{40, 60, 100, 200}, 5);
    check::require(codes.size() == 5, "five codes");
    check::require(codes.front().icp16 == 40 && codes.front().gain == 100, "first is the weakest");
    check::require(codes.back().icp16 == 60 && codes.back().gain == 200, "last is the strongest");
    check::require(codes[2].icp16 == 50 && codes[2].gain == 150, "middle");
}

TEST_CASE("discordant pairs count readings ordered against the jitter, in either order") {
    std::vector<ReadingPoint> points(3);
    points[0].reading_mean = 100, points[0].jitter_ps = 1;
    points[1].reading_mean = 200, points[1].jitter_ps = 2;
    points[2].reading_mean = 300, points[2].jitter_ps = 3;
    check::require(discordant_pairs(points) == 0, "ordered");
    std::swap(points[0].jitter_ps, points[2].jitter_ps);
    check::require(discordant_pairs(points) == 3, "reversed");
    std::swap(points[0], points[2]);
    check::require(discordant_pairs(points) == 3, "reversed, listed the other way");
}

TEST_CASE("the grid's best jitter lies at or below the jitter of every corner code") {
    const Parameters p = testing::first_cut();
    const Bound bound{40, 60, 100, 200};
    const double best = best_jitter_ps(p, 1, bound, 0.01);
    for (const GridCodes code : {GridCodes{40, 100}, GridCodes{60, 200}, GridCodes{40, 200}, GridCodes{60, 100}})
        check::require(best <= jitter_with_ripple_ps(p, 1, code.icp16, code.gain, 0.01) + 1e-9, "best is a minimum");
    check::require(jitter_with_ripple_ps(p, 1, 50, 150, 0.01) > jitter_with_ripple_ps(p, 1, 50, 150, 0),
                   "ripple adds to the jitter");
}

TEST_CASE("the sigma of one reading is the sample standard deviation") {
    check::near(sigma_of({2, 4, 4, 4, 5, 5, 7, 9}), std::sqrt(32.0 / 7), 1e-12, "eight readings");
    check::near(mean_of({2, 4, 4, 4, 5, 5, 7, 9}), 5, 1e-12, "their mean");
    check::require(sigma_of({7}) == 0 && sigma_of({}) == 0, "fewer than two readings give no sigma");
}

TEST_CASE("a step over the spread divides the move of the mean by the sigma given, in either order") {
    auto point = [](std::vector<double> values) {
        ReadingPoint p;
        p.values = values;
        p.readings = static_cast<int>(values.size());
        p.reading_mean = mean_of(values);
        p.reading_sigma = sigma_of(values);
        return p;
    };
    const ReadingPoint low = point({90, 100, 110}), high = point({120, 130, 140}), wide = point({460, 500, 540});
    check::near(step_over_spread(low, high, 10), 3, 1e-12, "30 counts over a sigma of 10");
    check::near(step_over_spread(high, low, 10), 3, 1e-12, "the same step downward");
    check::near(step_over_spread(low, high, 0.25), 30, 1e-12, "a sigma under one count is taken as one");

    // Pooled over codes with unequal sigmas, in both orders
    check::near(pooled_sigma({low, wide}, false), std::sqrt((100.0 + 1600.0) / 2), 1e-9, "10 and 40 counts pool");
    check::near(pooled_sigma({wide, low}, false), std::sqrt((100.0 + 1600.0) / 2), 1e-9, "in either order");
    check::near(pooled_sigma({low, wide}, true), std::sqrt((0.01 + 0.0064) / 2), 1e-12, "10 % and 8 % of the mean pool");
    const ReadingPoint four = point({100, 110, 90, 100});
    check::near(pooled_sigma({four, low}, false), std::sqrt((3 * 200.0 / 3 + 2 * 100.0) / 5), 1e-9,
                "weighted by each code's readings");

    bool refused = false;
    try {
        step_over_spread(point({100}), high, 10);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    check::require(refused, "a code with one reading is refused");
    refused = false;
    try {
        pooled_sigma({low, point({100})}, false);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    check::require(refused, "a pooled sigma with a one-reading code is refused");
}
