// Pump charge balance
#pragma once

#include <functional>
#include <vector>

#include "analysis.hpp"
#include "trace.hpp"

namespace pll {

// Charge carried by a current trace over [start, stop], by the trapezoid
// rule. Throws when the window is empty, reaches outside the trace, or meets
// a value that is not finite.
double net_charge(const Trace& current, double start, double stop);

// One reference cycle: the feedback edge minus the reference edge at the PFD
// inputs (positive: feedback lags), and the net charge into vctrl over the
// cycle.
struct ChargePoint {
    double phase = 0;
    double charge = 0;
};

// Pairs each reference edge with the one feedback edge within half a window
// of it, and integrates the current over the window, which starts `lead`
// before the reference edge. Throws when a reference edge has no feedback
// edge or two, or when a window reaches outside the trace.
std::vector<ChargePoint> cycle_charges(const Trace& current, const std::vector<double>& reference_edges,
                                       const std::vector<double>& feedback_edges, double window, double lead);

// Runs simulations at the requested phases and returns one point for each.
using ChargeEvaluation = std::function<std::vector<ChargePoint>(const std::vector<double>& phases)>;

struct ChargeZero {
    double phase = 0;     // s, where the net charge a cycle is zero
    double slope = 0;     // C/s, the net charge's slope in phase over the last pair of runs
    int evaluations = 0;  // calls of the evaluation
};

// Secant search for the phase at which the net charge is zero, kept to a
// pair of points that brackets the zero once one is found (false position).
// It runs at `start`, then one step along `slope_guess`, held between
// `least_step` and `largest_step` so that the first pair is far enough apart
// for the simulator's charge noise, then at each secant estimate. It stops
// when the estimate lies within `tolerance` of either phase of the pair. It
// throws when `limit` evaluations pass without that, on a flat or
// non-finite charge, and when an evaluation returns the wrong number of
// points, so an unconverged bracket is never taken as the answer.
ChargeZero find_charge_zero(const ChargeEvaluation& evaluate, double start, double slope_guess, double tolerance,
                            int limit, double least_step, double largest_step);

// The entry of largest magnitude, with its sign. Throws on an empty list or
// a value that is not finite.
double signed_worst(const std::vector<double>& values);

// Mean and sample standard deviation. Throws on fewer than two values or a
// value that is not finite.
struct Spread {
    double mean = 0;
    double sigma = 0;
};
Spread spread_of(const std::vector<double>& values);

// Pump codes at the edges of the bound table, ascending and each once: the
// lowest and highest icp16 of every non-empty set, which is the code at
// N = 16, and the lowest taken to N = 8 through the table's pump scale.
// Throws when every set is empty.
std::vector<int> bound_pump_codes(const model::BoundTable& table);

}  // namespace pll
