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

// Control current gain * shape(dv) * dv and its slope in dv
double control_current(const Parameters& parameters, int gain, double control_offset_v);
double control_slope(const Parameters& parameters, int gain, double control_offset_v);

// Which parts of the loop the linearised gain holds
struct LoopShape {
    bool sampling_lag = true;   // zero-order hold of the pump over one reference period
    bool vi_pole = true;
    bool third_pole = true;     // C3
};
Complex open_loop_gain(const Parameters& parameters, const LoopCodes& codes, double frequency_hz,
                       const LoopShape& shape);
LinearLoop linearise(const Parameters& parameters, const LoopCodes& codes, const LoopShape& shape);

// The corner with R scaled by r and C, C3 by c. Because every bias current
// goes as 1/R, the pump current, the band currents and the V-to-I
// transconductance (a degeneration conductance) scale by 1/r.
Parameters with_passives(const Parameters& parameters, double r, double c);

// Phase noise at the output by source, one-sided S_phi in rad^2/Hz
struct NoiseDensity {
    double ring = 0, pump = 0, resistor = 0, reference = 0;
    double total() const { return ring + pump + resistor + reference; }
};
NoiseDensity output_phase_noise(const Parameters& parameters, const LoopCodes& codes, double frequency_hz);

// Ring phase noise of the free-running ring at its lock frequency, before
// the loop, one-sided S_phi in rad^2/Hz
double ring_open_loop_noise(const Parameters& parameters, double ring_hz, double frequency_hz);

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
using BoundTable = std::array<std::array<Bound, 4>, damping_codes>;  // [zeta][speed class]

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
CodeFigures code_figures(const std::vector<Parameters>& corners, int zeta, int icp16, int gain);

// Largest rectangle of codes that all meet the window over the corners
Bound largest_bound(const std::vector<Parameters>& corners, int zeta, const Window& window);

// The whole table. Every corner is crossed with its passives at 0.8, 1 and
// 1.2, and each crossing enters the class of the band it finds at N = 16. A
// class that no crossing lands in takes the crossings of its nearest
// classes on both sides.
BoundTable bound_table(const std::vector<Parameters>& corners, const Window& window);

// Figures over every code inside a class's bounds at every N, for one corner
CodeFigures bounded_figures(const Parameters& corner, const BoundTable& table, int zeta);

// The SystemVerilog include
std::string bounds_include(const BoundTable& table, const std::string& origin);
BoundTable parse_bounds_include(const std::string& text);

}  // namespace pll::model
