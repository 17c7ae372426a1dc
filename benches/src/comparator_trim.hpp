// Comparator offset and trim search
#pragma once

#include <functional>
#include <vector>

namespace pll {

inline constexpr int trim_codes = 32;
inline constexpr int trim_middle = 16;

// Reads a latched comparator output. High above 80 % of vdd, low below 20 %.
// Throws for a level in between (an unresolved decision) and for a value or
// supply that is not a finite number.
bool comparator_level(double value, double vdd);

// Reads a decision from vc_high and the latch nodes op and on together. The
// latch must have resolved (op and on more than half the supply apart, the
// low one on the side of the decision: op low for vc_high high), and
// vc_high must agree with it, otherwise it throws, so a run read before the
// decision reached the output never passes for one.
bool latched_decision(double output, double op, double on, double vdd);

// Input (vctrl - vref, V) at which the decision turns from low to high,
// found by `count` bisections of [low, high]. The ends are decided first:
// low must read low and high must read high, otherwise it throws, so an
// offset outside the bracket or a decision of the wrong sense never passes.
double trip_point(const std::function<bool(double)>& decide, double low, double high, int count);

// The start-up trim search of the logic, with vctrl tied to vref. A higher
// code lowers the trip point. From the middle code the search steps one code
// at a time toward the flip and returns the lowest code at which vc_high
// reads high; `saturated` is set when it ran into either end.
struct TrimSearch {
    int code = trim_middle;
    int compares = 0;
    bool saturated = false;
};
TrimSearch search_trim(const std::function<bool(int)>& high_at_code);

// Standard deviation with n - 1, for two or more finite values.
double offset_sigma(const std::vector<double>& values);

// Largest magnitude, for one or more finite values.
double worst_magnitude(const std::vector<double>& values);

// Ring move of one background search step (6 % of a 5 GHz/V gain) with
// vctrl `residual` volts from vref, as a percentage of 4 GHz.
double search_step_move_pct(double residual);

}  // namespace pll
