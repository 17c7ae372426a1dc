// Waveform measurements
#pragma once

#include <cstddef>
#include <functional>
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

// Phase error at the PFD inputs, one entry per judged reference edge.
struct PhaseRecord {
    std::vector<double> reference_time;  // reference edge times, s
    std::vector<double> error;           // feedback edge minus reference edge, s (positive: feedback lags)
    std::size_t windows = 0;             // windows judged
    std::size_t slips = 0;               // windows that held no feedback edge, or more than one
};

// Centres a window of one reference period on every reference edge. Every
// window that lies wholly inside the run [start, stop] is judged: one that
// holds exactly one feedback edge gives one phase error, and any other count
// is a slip, so a feedback that stops or never starts is a slip. Throws when
// there are fewer than two reference edges or the run is empty.
PhaseRecord phase_errors(const std::vector<double>& reference_edges, const std::vector<double>& feedback_edges,
                         double start, double stop);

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

// The settling run's verdict. The run starts with the reference `lead`
// seconds ahead of the feedback (positive: the feedback lags), so its first
// error must lie within half the lead of it, which shows that the loop had
// to pull in. Then assess_lock over the last `cycles` with `tolerance`, and
// the mean of those cycles must lie inside `limit`. A loop whose pump is
// dead holds the lead and fails on the limit. Throws on a lead of zero.
struct Settling {
    LockResult lock;
    double first_error = 0;  // s
    bool pulled_in = false;  // first error near the lead, last mean inside the limit
    bool locked = false;
};
Settling judge_settling(const PhaseRecord& record, double lead, std::size_t cycles, double tolerance, double limit);

// Mean of the trace over [start, stop] by the trapezoid rule. Throws when the
// window is empty or reaches outside the trace.
double mean_over(const Trace& trace, double start, double stop);

// Least overlap of adjacent frequency bands, as a percentage of the narrower
// band. Band k spans [low[k], high[k]]; bands are taken in the order given.
// A gap gives a negative overlap. Throws on fewer than two bands, unequal
// lists, or a band whose high end is not above its low end.
double least_band_overlap_pct(const std::vector<double>& low, const std::vector<double>& high);

// Lowest low end and highest high end over the bands. Throws on unequal or
// empty lists, or a value that is not finite.
struct BandEnds {
    double low = 0;
    double high = 0;
};
BandEnds band_ends(const std::vector<double>& low, const std::vector<double>& high);

// Largest magnitude in the list. Throws on an empty list or a value that is
// not finite.
double largest_magnitude(const std::vector<double>& values);

// Oscillator gain between two runs, (f2 - f1) / (v2 - v1) in Hz/V. Throws
// unless it is finite and positive.
double oscillator_gain(double frequency_1, double control_1, double frequency_2, double control_2);

// Power drawn from a supply source of voltage vdd, from the source's current
// (ngspice's sign: negative while it delivers), averaged over [start, stop].
double supply_power(const Trace& source_current, double vdd, double start, double stop);

// Time from the first source edge to the first output edge after it. Throws
// when either is missing.
double edge_delay(const std::vector<double>& source_edges, const std::vector<double>& output_edges);

// The transistor run's lock verdict from the reference edge at `from` on:
// no slip anywhere in the record, at least `cycles` errors judged, every
// judged error within `tolerance` of the static error, and the fed-back
// frequency (feedback edges from `from` on, times the ratio) within
// `frequency_tolerance` (a fraction) of the target.
struct InLock {
    std::size_t slips = 0;
    std::size_t judged = 0;
    double largest_departure = 0;  // s, from the static error
    double frequency = 0;          // Hz, fed back and multiplied by the ratio
    double frequency_error = 0;    // fraction of the target, signed
    bool locked = false;
};
InLock judge_in_lock(const PhaseRecord& record, const std::vector<double>& feedback_edges, double from,
                     double static_error, double tolerance, std::size_t cycles, double ratio, double target,
                     double frequency_tolerance);

// The response to a step of the phase error at `step_time` (positive: the
// feedback lags more after it), in a loop closed at `from`. The baseline is
// the mean error from `from` to the step. The control must move the way the
// step asks: its largest excursion, as a mean over one reference period
// against the period before the step, must be up for a positive step. In a
// type-II loop the control returns to where it was once the phase is
// caught up, so its end value says nothing. The error must also fall back
// from its peak.
//
// The loop closes the step when, besides the right sign, the departure falls
// below half the step within the first `cycles` errors after it and the
// control's excursion reaches `control_floor` (see step_control_floor). A
// dead pump leaves the departure at the step and the control still; a pump
// of the wrong sign makes the departure grow.
struct StepResponse {
    double error_before = 0;   // s, mean of the errors before the step
    double error_peak = 0;     // s, largest departure from error_before after the step, signed
    double error_last = 0;     // s, last departure from error_before
    double control_move = 0;   // V, largest excursion of the period means, signed
    std::size_t cycles_to_half = 0;  // errors after the step until the departure is under half the step, 0 if never
    bool right_sign = false;
    bool closed = false;       // right sign, under half within `cycles`, control past its floor
};
StepResponse judge_phase_step(const PhaseRecord& record, const Trace& control, double from, double step_time,
                              double step, double period, std::size_t cycles, double control_floor);

// Least control excursion that a closed loop shows for a phase step: a
// quarter of Icp * R * |step| / period, the mean of the proportional path's
// step over one period for a held error. The factor leaves room for C3,
// which takes the first part of each pulse, and for the error's decay.
// Throws unless every input is finite and positive (the step by magnitude).
double step_control_floor(double pump_current, double resistance, double step, double period);

// The phase error from `from` on, less the straight line fitted by least
// squares to the errors of [from, until), so that a slow drift that a run
// carries from its start drops out of what follows. Throws on fewer than
// three errors to fit or an error that is not finite.
PhaseRecord detrend(const PhaseRecord& record, double from, double until);

// The largest code from 0 to 255 whose frequency lies below `target`, for a
// frequency that rises with the code, as a bisection would find it but in
// fewer runs: each step interpolates inside the bracket and then tries the
// code next to it on the far side, which ends a smooth curve in one or two
// steps. `low` and `high` are the frequencies at codes 0 and 255, already
// measured. Throws when the target lies outside them or a frequency does not
// rise with the code.
int code_below(const std::function<double(int)>& frequency, double target, double low, double high);

// Largest difference between two phase-error responses, as a percentage of
// the step. Throws on unequal or empty lists or a zero step.
double largest_difference_pct(const std::vector<double>& first, const std::vector<double>& second, double step);

// The reference spur that ripple on the control voltage puts beside the
// carrier. A mean, a straight line and the component at `reference_hz` are
// fitted together by least squares over the last whole reference periods of
// [start, stop], so that the window ends at `stop`. Each sample is weighted
// by its share of the time, because ngspice steps unevenly. With a ripple of
// amplitude A the oscillator's narrowband FM index is
// beta = kvco * A / reference_hz, and each sideband lies at 20 log10(beta / 2)
// dBc. Throws when the window holds less than one whole period or reaches
// outside the trace, the trace is empty or holds a value that is not finite,
// the frequency or the gain is not positive, or no ripple at all is found.
struct ReferenceSpur {
    double amplitude_v = 0;
    double index = 0;         // beta
    double dbc = 0;           // each sideband against the carrier
    std::size_t periods = 0;  // whole reference periods fitted
};
ReferenceSpur reference_spur(const Trace& control, double start, double stop, double reference_hz,
                             double kvco_hz_per_v);

// Periods between successive rising edges of a clock, over a window.
struct PeriodSpread {
    std::vector<double> start;   // s, first edge of each period
    std::vector<double> period;  // s
    double mean = 0;             // s
    double shortest = 0;         // s
    double longest = 0;          // s
    double peak_to_peak = 0;     // s, longest less shortest
};

// Every whole period whose two edges lie inside [start, stop] counts. The
// edges are the trace's rising crossings of `level` (see crossings). Throws
// on an empty window, a window outside the trace, fewer than `least` periods,
// or a clock whose first edge comes more than two mean periods after the
// window opens or whose last edge comes more than two before it closes,
// which is how a ring that starts late or stalls shows.
PeriodSpread period_spread(const Trace& trace, double level, double hysteresis, double start, double stop,
                           std::size_t least);

// High and low times of a clock between its crossings of `level`.
struct PulseWidths {
    double opening = 0;         // s, first rising crossing at or after the window opens
    double shortest_high = 0;   // s
    double shortest_low = 0;    // s
    double shortest = 0;        // s, the lesser of the two
    bool shortest_is_high = false;
    double shortest_at = 0;     // s, crossing that begins the shortest
    std::size_t highs = 0;
    std::size_t lows = 0;
};

// Every crossing of `level` counts, without hysteresis, so that a runt that
// reaches the level is found. Times are taken from the first rising crossing
// at or after `start` on, and every high or low time whose two crossings lie
// inside [start, stop] counts. The time before the first rise and the part
// pulse at the end do not. Throws on an empty window, a window outside the
// trace, a value that is not finite, or a window without at least one whole
// high and one whole low time.
PulseWidths pulse_widths(const Trace& trace, double level, double start, double stop);

// Signed time from the edge nearest `time` to `time`, positive when `time`
// comes after it. A time halfway between two edges counts from the earlier.
// Throws on no edges or a time that is not finite.
double offset_from_nearest_edge(const std::vector<double>& edges, double time);

}  // namespace pll

namespace pll {

// Duty cycle of a clock over a window. Each whole period from one rising
// crossing of `level` to the next counts, and its high time runs to the one
// falling crossing between them (see crossings for the hysteresis).
struct DutyCycle {
    double mean_pct = 0;      // total high time over total time of the periods
    double shortest_pct = 0;  // least of one period
    double longest_pct = 0;   // greatest of one period
    std::size_t periods = 0;
};

// A clock held on one side of the level over the whole window reads 0 or
// 100 % with no periods, because a stuck tile clock is a result, not a fault
// of the run. Otherwise throws on an empty window, a window outside the
// trace, fewer than `least` periods, a period without exactly one falling
// crossing, or a clock whose first or last rising edge lies more than two
// mean periods from an end of the window, which is how a clock that stops or
// starts late shows.
DutyCycle duty_cycle(const Trace& trace, double level, double hysteresis, double start, double stop,
                     std::size_t least);

// Duty of a tile clock that may drop pulses. With at least `least` whole
// periods in the window it is duty_cycle's mean. With fewer, the clock has
// dropped pulses and reads as stuck, 100 % when it spent more than half of the
// window above the level and 0 % otherwise, with no periods, because a half
// rate clock would otherwise pass at 50 %. Throws as duty_cycle does on a
// window outside the trace or a value that is not finite.
DutyCycle tile_duty(const Trace& trace, double level, double hysteresis, double start, double stop,
                    std::size_t least);

// Least and greatest of a list. Throws on an empty list or a value that is
// not finite.
struct Extremes {
    double least = 0;
    double greatest = 0;
};
Extremes extremes(const std::vector<double>& values);

// Which of the duty bench's two inputs feeds a mismatch seed: 0 (below 50 %)
// for odd seeds and 1 (above) for even ones, so any run of consecutive seeds
// tests both directions of the loop. Throws on seed 0.
std::size_t seed_input(unsigned seed);

}  // namespace pll
