// Waveform measurements
#pragma once

#include <cstddef>
#include <vector>

#include "trace.hpp"

namespace pll {

enum class Edge { rising, falling };

// Times at which the trace crosses level in the given direction, found by
// linear interpolation. A crossing counts only after the trace has been on
// the far side of level by at least hysteresis since the last one, so that
// ringing near the threshold is not taken for an edge.
std::vector<double> crossings(const Trace& trace, double level, double hysteresis, Edge edge);

// Mean frequency from the first to the last of the edges, in Hz.
double mean_frequency(const std::vector<double>& edges);

// Phase error at the PFD inputs, one entry per reference edge.
struct PhaseRecord {
    std::vector<double> reference_time;  // reference edge times, s
    std::vector<double> error;           // feedback edge minus reference edge, s (positive: feedback lags)
    std::size_t slips = 0;               // windows that held no feedback edge, or more than one
};

// Centres a window of one reference period on every reference edge. A window
// that holds exactly one feedback edge gives one phase error; any other
// count is a slip. Windows before the first feedback edge or after the last
// are not judged. Throws when there are fewer than two reference edges.
PhaseRecord phase_errors(const std::vector<double>& reference_edges, const std::vector<double>& feedback_edges);

// The lock decision over the last cycles of a run.
struct LockResult {
    bool locked = false;
    double mean_error = 0;       // s, over the last cycles
    double largest_spread = 0;   // s, largest distance of one of those cycles from their mean
    std::size_t slips = 0;
};

// Locked means no cycle slip, and the last `cycles` errors all lie within
// tolerance of their mean. Throws when fewer errors than that were recorded.
LockResult assess_lock(const PhaseRecord& record, std::size_t cycles, double tolerance);

// Mean of the trace over [start, stop] by the trapezoid rule. Throws when the
// window is empty or reaches outside the trace.
double mean_over(const Trace& trace, double start, double stop);

// Least overlap of adjacent frequency bands, as a percentage of the narrower
// band. Band k spans [low[k], high[k]]; bands are taken in the order given.
// A gap gives a negative overlap. Throws on fewer than two bands, unequal
// lists, or a band whose high end is not above its low end.
double least_band_overlap_pct(const std::vector<double>& low, const std::vector<double>& high);

}  // namespace pll
