// Loop analysis helpers
#pragma once

#include <array>
#include <string>
#include <vector>

#include "loop_model.hpp"

namespace pll::model {

// Ring frequency for a V-to-I output current, log-log interpolation of
// ring_tuning, extrapolated along the end segments
double ring_frequency(const Parameters& parameters, double current_a);

// Current that gives a ring frequency, and df/dI there
double ring_current(const Parameters& parameters, double frequency_hz);
double ring_slope_hz_per_a(const Parameters& parameters, double current_a);

// Control current gain * shape(dv) * dv and its slope in dv, at the middle band
double control_current(const Parameters& parameters, int gain, double control_offset_v);
double control_slope(const Parameters& parameters, int gain, double control_offset_v);

// The copy of the control current at a static ring current against the
// middle band's, linear between the measured bands and held past the ends
double copy_factor(const Parameters& parameters, double current_a);

// How the pump's sampling enters the linearised loop. The pump delivers its
// charge in a pulse as long as the phase error at each reference edge, so the
// rows take `edges`: the open-loop gain of the charge at the edges,
// sum over k of G(s + j k 2 pi fref). `hold` spreads each cycle's charge
// over the whole period, a zero-order hold (1 - e^(-sT)) / (sT), whose lag of
// pi fc / fref is about 5 deg more at 8 MHz.
enum class PumpSampling { edges, hold };

// Which parts of the loop the linearised gain holds
struct LoopShape {
    bool sampling_lag = true;   // the pump's sampling, in the form below
    PumpSampling pump_sampling = PumpSampling::edges;
    bool vi_pole = true;
    bool third_pole = true;     // C3
};
Complex open_loop_gain(const Parameters& parameters, const LoopCodes& codes, double frequency_hz,
                       const LoopShape& shape);
LinearLoop linearise(const Parameters& parameters, const LoopCodes& codes, const LoopShape& shape);

// The corner with R scaled by r and C, C3 by c. Because every bias current
// goes as 1/R, the pump current, the band currents and the V-to-I
// transconductance (a degeneration conductance) scale by 1/r. The ring's
// tuning and its copy of the control current are the ring's own and keep
// their currents: characterised crossings put the copy's slope within 15 %
// of that rule and 40 % from one that moves the copy with the band currents.
Parameters with_passives(const Parameters& parameters, double r, double c);

// The corner with R at r and C at c times nominal. The characterised corner
// already holds its own res_scale and cap_scale (1.2 at ss, 0.8 at ff), so the
// crossing scales by r / res_scale and c / cap_scale.
Parameters at_passives(const Parameters& parameters, double r, double c);

// Phase noise at the output by source, one-sided S_phi in rad^2/Hz. The
// ring's share from its shared bias is also given apart, inside `ring`.
// Throws when the pump or the reference path is not characterised.
struct NoiseDensity {
    double ring = 0, pump = 0, resistor = 0, reference = 0;
    double ring_bias = 0;
    double total() const { return ring + pump + resistor + reference; }
};
NoiseDensity output_phase_noise(const Parameters& parameters, const LoopCodes& codes, double frequency_hz);

// Ring phase noise of the free-running ring at its lock frequency, before
// the loop, one-sided S_phi in rad^2/Hz
double ring_open_loop_noise(const Parameters& parameters, double ring_hz, double frequency_hz);

// The same noise as a frequency noise of the ring, one-sided
// S_f(f) = white + flicker / f in Hz^2/Hz, so that S_phi = S_f / f^2. It holds
// the stages' own node noise through the ISF and the shared bias noise as a
// frequency modulation, both scaled from the characterised frequency as
// relative noise.
struct FrequencyNoise {
    double white_hz2_per_hz = 0;
    double flicker_hz2 = 0;
    double at(double frequency_hz) const { return white_hz2_per_hz + flicker_hz2 / frequency_hz; }
};
FrequencyNoise ring_frequency_noise(const Parameters& parameters, double ring_hz);

// Factor that raises a fit of the form white + flicker / f until it lies at or
// above every given density between low_hz and high_hz, or 1 when it already
// does, so that a fitted source never falls below what was simulated. Throws
// when no density lies in the band or a value is not positive and finite.
double covering_factor(const FrequencyNoise& fit, const std::vector<double>& frequency_hz,
                       const std::vector<double>& density, double low_hz, double high_hz);
FrequencyNoise ring_node_frequency_noise(const Parameters& parameters, double ring_hz);
FrequencyNoise ring_bias_frequency_noise(const Parameters& parameters, double ring_hz);

// Node noise of the ring's own devices, weighted by the ISF over one cycle.
// The ISF comes as samples at phases 0 to 1 (any order), the noise as
// densities at `count` points evenly spread over the cycle (phase j / count),
// each marked with the side that conducts there (for example the sign of the
// current into the node). White noise of every device is weighted by the ISF
// squared where it flows. Flicker is coherent through one device's window, so
// each side's flicker is weighted by the ISF's mean over its own window, and
// the sides add in power because their devices are independent.
struct IsfSample {
    double phase = 0;
    double isf = 0;
};
struct NodeNoisePoint {
    double white = 0;    // A^2/Hz
    double flicker = 0;  // A^2
    int side = 0;
};
struct NodeNoise {
    double white = 0;    // mean over the cycle, A^2/Hz
    double flicker = 0;  // mean over the cycle, A^2
    double isf_rms = 0;
    double isf_dc = 0;
};
NodeNoise weigh_node_noise(const std::vector<IsfSample>& isf, const std::vector<NodeNoisePoint>& points);

// Ring frequency against the bias voltages from three steady runs: before any
// step, after a step on vbn (which vbp follows), and after a further step on
// vbp. Solves f = f0 + per_vbn * dvbn + per_vbp * dvbp. Throws when the steps
// move a voltage too little to solve or a value is not finite.
struct BiasPlateau {
    double frequency_hz = 0;
    double vbn_v = 0;
    double vbp_v = 0;
};
struct BiasSensitivity {
    double per_vbn_hz_per_v = 0;
    double per_vbp_hz_per_v = 0;
};
BiasSensitivity bias_sensitivity(const BiasPlateau& before, const BiasPlateau& after_vbn,
                                 const BiasPlateau& after_both);

// Relative frequency change for 10 mV on vdd at a ripple frequency, between
// the 10 and 20 MHz measurements and held flat outside them
double supply_sensitivity(const Parameters& parameters, double ripple_hz);

// Rms phase wander at the PFD in seconds from a supply sine of ripple_v at
// ripple_hz, with the loop closed
double ripple_wander_rms_s(const Parameters& parameters, const LoopCodes& codes, double ripple_v, double ripple_hz);

// Search bounds for one damping code and speed class, in icp16 and gain
// codes. An empty set has min > max.
struct Bound {
    int icp16_min = 255, icp16_max = 0;
    int gain_min = 255, gain_max = 0;
    bool empty() const { return icp16_min > icp16_max || gain_min > gain_max; }
};

// Bound sets [zeta][speed class] and the pump scale for each N that goes with them
struct BoundTable {
    std::array<std::array<Bound, 4>, damping_codes> sets;
    PumpScale pump_scale = ratio_pump_scale;
    int icp16_step = 8, gain_step = 8;  // first background search step on each axis
    std::array<Bound, 4>& operator[](size_t zeta) { return sets[zeta]; }
    const std::array<Bound, 4>& operator[](size_t zeta) const { return sets[zeta]; }
    const std::array<Bound, 4>& at(size_t zeta) const { return sets.at(zeta); }
};

// Oscillator gain per unit of middle-band transconductance at N times the
// reference: the ring's tuning slope times the copy factor there
double kvco_per_transconductance(const Parameters& parameters, int ratio);

// Pump scale that holds Icp * Kvco / N at its N = 16 value: the N / 16 rule
// times Kvco(16) / Kvco(N), the geometric mean over the corners. Kvco at a
// fixed gain code rises with the ring frequency, so the pump must fall less
// than N does. Throws when no corner is given.
PumpScale kvco_pump_scale(const std::vector<Parameters>& corners);

// Band found at N = 16 with vctrl at vref and the offset in the middle
int band_at_16(const Parameters& parameters);
int speed_class(const Parameters& parameters);

// Rows a code must meet at every N
struct Window {
    double bandwidth_min_hz = 5e6;
    double bandwidth_max_hz = 12e6;
    double phase_margin_min_deg = 45;
};

// Worst figures of one code over a set of corners and every N
struct CodeFigures {
    double phase_margin_min_deg = 1e9;
    double bandwidth_min_hz = 1e30;
    double bandwidth_max_hz = 0;
    bool meets(const Window& window) const {
        return phase_margin_min_deg >= window.phase_margin_min_deg && bandwidth_min_hz >= window.bandwidth_min_hz &&
               bandwidth_max_hz <= window.bandwidth_max_hz;
    }
};
CodeFigures code_figures(const std::vector<Parameters>& corners, int zeta, int icp16, int gain,
                         const PumpScale& scale);

// Codes [icp16][gain] whose strength lies inside the window at every corner
// and N, and the log of each code's strength at N = 16, the mean over the
// corners, which goes as the log of its bandwidth
struct CodeMap {
    std::vector<std::vector<char>> allowed;
    std::vector<std::vector<double>> log_strength;
};
CodeMap code_map(const std::vector<Parameters>& corners, int zeta, const Window& window, const PumpScale& scale);

// The set kept among the allowed codes. It must leave the search the
// bandwidth span of the widest allowed rectangle, less one search step
// (`move`, 0.06 for 6 %). Of the rectangles that do, it takes the one with
// the most pump current at its lowest code, then the least gain at its
// highest, then the most pump current at its highest and the least gain at
// its lowest. Empty when no code is allowed.
Bound chosen_bound(const CodeMap& map, double move = 0.06);

// A guard band inside the window, for the characterisation's own spread
struct GuardBand {
    double margin_deg = 0.5;
    double bandwidth_fraction = 0.02;
};
Window guarded(const Window& limits, const GuardBand& guard);

// Largest difference of phase margin (deg) and of bandwidth (as a fraction)
// between two characterisations of one corner, over the corner codes of
// every non-empty set of the first one's class at every N. Throws when that
// class has no non-empty set or a figure is not finite.
GuardBand figure_spread(const Parameters& first, const Parameters& second, const BoundTable& table);

// Twice the largest spread on each axis, and never under `floor`. Throws on
// a negative or non-finite spread.
GuardBand guard_from_spread(const std::vector<GuardBand>& spreads, const GuardBand& floor = GuardBand{});

// One range of icp16 codes that every set whose widest rectangle spans
// `least_room` or more in bandwidth can share, each with the run of gains
// allowed over the whole range, so that each run still spans `least_room`:
// the range with the highest lowest code, then the highest highest code.
// Both ends are -1 when no range serves every such set.
struct PumpRange {
    int low = -1, high = -1;
};
// Least room a set leaves the search, as a ratio of bandwidth: about six and
// a half search steps of 6 %. At 1.5 the sets of the rescaled V-to-I shared
// no pump range (doc/failures/model-bound-shared-range.md).
constexpr double search_room = 1.45;
PumpRange shared_pump_range(const std::vector<CodeMap>& maps, double least_room = search_room);

// The whole table. Every corner is crossed with its passives at 0.8, 1 and
// 1.2, and each crossing enters the class of the band it finds at N = 16. A
// class that no crossing lands in takes the crossings of its nearest
// classes on both sides. The pump scale is kvco_pump_scale of the corners.
// With derive_crossings false, each corner enters as it stands, for a set
// whose passive crossings were characterised themselves. Every set takes
// the shared pump range where there is one, with the widest run of gains
// allowed over it, so the loop reaches few pump codes and each set gets the
// most pump current that leaves every set its room; otherwise each set is
// its chosen_bound. A set whose widest rectangle spans less than
// `least_room` in bandwidth is left empty, because it would give the
// search almost no room and pin the shared range.
BoundTable bound_table(const std::vector<Parameters>& corners, const Window& window, bool derive_crossings = true,
                       double move = 0.06, double least_room = search_room);

// First search step on each axis: the codes that move fc at N = 16 by
// `move` (0.06 for 6 %) at the middle of each non-empty set of a corner's
// class, from the mean slope of ln fc over those sets and corners, rounded
// and held to 1 to 64. Throws when no corner has a non-empty set or a slope
// is not finite.
struct SearchSteps {
    int icp16 = 0, gain = 0;
};
SearchSteps search_steps(const std::vector<Parameters>& corners, const BoundTable& table, double move = 0.06);

// Figures over every code inside a class's bounds at every N, for one corner
CodeFigures bounded_figures(const Parameters& corner, const BoundTable& table, int zeta);

// The SystemVerilog include
std::string bounds_include(const BoundTable& table, const std::string& origin);
BoundTable parse_bounds_include(const std::string& text);

}  // namespace pll::model
