// Codes of the bound table that a bench runs at
#pragma once

#include "analysis.hpp"

namespace pll {

// The code of the bound table that the loop bench runs at. The speed class
// is the band found at N = 16 over 4, as pll_ctrl takes it. Of that class's
// non-empty damping sets, the one with the least pump current is taken (the
// lower damping code on a tie), at its lowest icp16 and gain: the code where
// a fixed charge gives the largest static error and the loop is slowest.
// Throws on a band outside 0 to 15 or a class with every set empty.
struct BoundCode {
    int zeta = 0;
    int icp16 = 0;
    int gain = 0;
    int speed_class = 0;
};
BoundCode weakest_bound_code(const model::BoundTable& table, int band);

// The largest gain code of any non-empty set, the most control current the
// loop can reach. Throws when every set is empty.
int largest_bound_gain(const model::BoundTable& table);

}  // namespace pll
