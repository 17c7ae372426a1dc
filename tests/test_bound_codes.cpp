// Bound code tests
#include <string>

#include <gtest/gtest.h>

#include "bound_codes.hpp"

using namespace pll;

namespace {

model::BoundTable empty_table() {
    model::BoundTable table;
    for (auto& row : table.sets)
        for (auto& bound : row) bound = model::Bound{};
    return table;
}

void set_bound(model::BoundTable& table, int zeta, int speed, int icp16_min, int icp16_max, int gain_min, int gain_max) {
    table[static_cast<std::size_t>(zeta)][static_cast<std::size_t>(speed)] = {icp16_min, icp16_max, gain_min, gain_max};
}

}  // namespace

TEST(BoundCodes, TheLoopRunsAtTheLowestPumpCurrentOfItsClass) {
    auto table = empty_table();
    set_bound(table, 0, 2, 140, 200, 100, 150);
    set_bound(table, 1, 2, 110, 180, 90, 160);
    set_bound(table, 3, 2, 120, 150, 70, 120);
    set_bound(table, 2, 1, 60, 80, 10, 20);
    const auto code = weakest_bound_code(table, 9);
    ASSERT_TRUE(code.speed_class == 2) << "band 9 is class 2";
    ASSERT_TRUE(code.zeta == 1 && code.icp16 == 110 && code.gain == 90)
        << "zeta 1 at 110/90, got zeta " + std::to_string(code.zeta) + " at " + std::to_string(code.icp16) + "/" +
               std::to_string(code.gain);

    // The same sets in the other order of damping codes
    auto swapped = empty_table();
    set_bound(swapped, 3, 2, 140, 200, 100, 150);
    set_bound(swapped, 2, 2, 110, 180, 90, 160);
    set_bound(swapped, 0, 2, 120, 150, 70, 120);
    ASSERT_TRUE(weakest_bound_code(swapped, 8).zeta == 2) << "zeta 2 holds the least current";
}

TEST(BoundCodes, ATieKeepsTheLowerDampingCodeAndABandTakesItsClass) {
    auto table = empty_table();
    set_bound(table, 2, 0, 100, 120, 50, 60);
    set_bound(table, 1, 0, 100, 130, 40, 70);
    ASSERT_TRUE(weakest_bound_code(table, 3).zeta == 1) << "tie to zeta 1";
    ASSERT_TRUE(weakest_bound_code(table, 0).speed_class == 0) << "band 0 in class 0";
    set_bound(table, 0, 3, 150, 160, 80, 90);
    ASSERT_TRUE(weakest_bound_code(table, 15).speed_class == 3 && weakest_bound_code(table, 15).icp16 == 150)
        << "band 15 in class 3";
}

TEST(BoundCodes, AnEmptyClassOrABandOutOfRangeFails) {
    auto table = empty_table();
    set_bound(table, 0, 1, 100, 120, 50, 60);
    ASSERT_THROW(weakest_bound_code(table, 0), std::exception) << "class 0 is empty";
    ASSERT_THROW(weakest_bound_code(table, 16), std::exception) << "band 16";
    ASSERT_THROW(weakest_bound_code(table, -1), std::exception) << "band -1";
}

TEST(BoundCodes, TheLargestGainComesFromAnyNonEmptySet) {
    auto table = empty_table();
    set_bound(table, 0, 0, 80, 90, 140, 250);
    set_bound(table, 2, 3, 80, 90, 60, 120);
    ASSERT_TRUE(largest_bound_gain(table) == 250) << "250 from zeta 0, class 0";

    // The same sets in the other order, with an empty set holding a larger gain
    auto swapped = empty_table();
    set_bound(swapped, 0, 0, 80, 90, 60, 120);
    set_bound(swapped, 2, 3, 80, 90, 140, 250);
    set_bound(swapped, 1, 1, 255, 0, 255, 0);
    set_bound(swapped, 3, 2, 90, 80, 10, 255);
    ASSERT_TRUE(largest_bound_gain(swapped) == 250) << "250 from zeta 2, class 3, empty sets left out";
}

TEST(BoundCodes, ATableWithEveryBoundEmptyHasNoLargestGain) {
    ASSERT_THROW(largest_bound_gain(empty_table()), std::exception) << "every set empty";
}
