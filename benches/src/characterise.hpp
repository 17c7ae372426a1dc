// Block characterisation for the loop model
#pragma once

#include <array>
#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "fixture.hpp"
#include "parameters.hpp"
#include "spice.hpp"

namespace pll {

// What a characterisation measures. The loop bench needs only the pump, the
// filter, the tuning near its own codes and the V-to-I pole.
struct CharacteriseOptions {
    bool vi_tables = true;       // band, offset and gain tables from DC sweeps
    bool tuning = true;          // ring frequency against current, about ten transients
    bool poles = true;           // vctrl pole (AC) and offset pole (two steps)
    bool supply = true;          // DC supply sensitivity and the 10 and 20 MHz ripple runs
    bool pump = true;            // pump currents and leakage
    bool filter = true;          // R for each damping code, C and C3
    bool noise = true;           // ring ISF and noise, pump noise
    bool delays = true;          // sample delay, feedback delay, PFD reset pulse

    // Codes that the runs centre on (middle band, offset and gain by default)
    Codes codes{8, 128, 128, 128, 1, 16, 4};

    // Only the codes above: the tuning from three transients about them and
    // the V-to-I slope there, with every band and code table entry left zero
    // except at these codes
    bool one_code = false;

    // Print the characterisation's own figures as figures (char_NAME) rather
    // than as progress lines
    bool print_figures = false;

    // Temperature of the header in use, C; NAN takes SIGNOFF_TEMP
    double temperature_c = std::nan("");
};

// Fills the model's parameters at the corner of `setting`. Every ngspice run
// has a folder of its own under setting.dir/characterise. Throws on an
// ngspice error, an unparsed or non-finite value, or a run that ends early.
model::Parameters characterise(const Setting& setting, const CharacteriseOptions& options);

// The parameters of the model's phase-step response at one set of codes:
// pump currents, filter, tuning about the codes and the V-to-I pole.
model::Parameters phase_step_parameters(const Setting& setting, const Codes& codes);

// Measurements, each tested on its own in tests/test_characterise.cpp

// A table written by wrdata with wr_vecnames: named columns of numbers. The
// first column (the sweep) may repeat, unlike read_table's time axis.
struct Columns {
    std::vector<std::string> names;
    std::vector<std::vector<double>> values;
    const std::vector<double>& column(const std::string& name) const;
    std::size_t rows() const { return values.empty() ? 0 : values.front().size(); }
};

// Throws on a missing file, a header with no names, a short or garbled row,
// a non-finite value, or no rows at all.
Columns read_columns(const std::string& path);

// Reads "name = value" lines, as ngspice's print writes them. Throws on a
// missing file, a line of another form, or a non-finite value.
std::map<std::string, double> read_printed(const std::string& path);

// Rows that a deck echoed into its log: lines that start with `tag` and a
// space, each with `count` numbers after the tag. Throws on a missing file, a
// short, long or garbled row, or no rows at all.
std::vector<std::vector<double>> read_echoed(const std::string& path, const std::string& tag, std::size_t count);

// The frequency where |H| first falls 3 dB below its value at the lowest
// frequency, interpolated on log-log axes. Throws when it never falls that
// far or the axes are unequal, unsorted or too short.
double corner_frequency(const std::vector<double>& frequency, const std::vector<double>& magnitude);

// R in series with C, both shunted by C3, fitted to the impedance at the
// given frequencies by linear least squares on Y*(1 + jwRC) = jw(C + C3) - w^2 RC C3.
struct FilterValues {
    double resistance = 0;
    double capacitance = 0;
    double capacitance3 = 0;
};
FilterValues fit_filter(const std::vector<double>& frequency, const std::vector<double>& real,
                        const std::vector<double>& imaginary);

// The same fit on an AC table (frequency, real, imaginary) up to 300 MHz only.
// Above it the open switches' capacitance in the resistor string adds poles
// that R, C and C3 cannot follow, and over the whole run the fit read C as
// 11.3 pF at damping code 2.
inline constexpr double filter_fit_top_hz = 300e6;
FilterValues fit_filter_table(const Columns& table);

// value(t) = mean + slope*(t - start) + amplitude*sin(2*pi*frequency*(t - start) + phase),
// fitted by least squares. Throws on fewer than 8 samples or less than one period.
struct SineFit {
    double mean = 0;
    double slope = 0;
    double amplitude = 0;
    double phase = 0;  // rad, in (-pi, pi]
};
SineFit fit_sine(const std::vector<double>& time, const std::vector<double>& value, double frequency, double start);

// One-sided noise density S(f) = white + flicker/f, fitted with relative
// weights. Throws on a negative, zero or non-finite density.
struct NoiseFit {
    double white = 0;    // A^2/Hz
    double flicker = 0;  // A^2
};
NoiseFit fit_noise(const std::vector<double>& frequency, const std::vector<double>& density);

// Phase shifts from charge kicks in one transient. The edges (rising, one a
// cycle) are fitted as start + n*period + the sum of the shifts of the kicks
// before them, leaving out the edges within `guard` periods after a kick.
struct KickShift {
    double phase = 0;  // kick time after the last edge before it, in periods (0 to 1)
    double shift = 0;  // s, positive when the edges come later
};
struct KickFit {
    double period = 0;
    std::vector<KickShift> shifts;
};
KickFit fit_kicks(const std::vector<double>& edges, const std::vector<double>& kick_times, double guard);

// The ring's node noise in the model's ISF form, from the shifts of kicks of
// charge `charge` and the white and flicker densities at points evenly spread
// over one cycle (phase j / count). The ISF is gamma = -2*pi*f*q_max*shift/charge
// and the densities' cycle modulation is folded into its rms and mean
// (model::weigh_node_noise). `sides` marks the device that conducts at each
// point, whose flicker is coherent over its own window; empty means one side.
struct RingNoise {
    double white = 0;    // mean over the cycle, A^2/Hz
    double flicker = 0;  // mean over the cycle, A^2
    double isf_rms = 0;
    double isf_dc = 0;
};
RingNoise ring_noise(const KickFit& kicks, double charge, double charge_max, const std::vector<NoiseFit>& points,
                     const std::vector<int>& sides = {});

// Crossings of `level` inside [start, stop] by the nodes of a table that
// `members` names: whole names, or prefixes that end in a dot for every node
// of an instance. Device-internal nodes (names holding '#') are left out.
// Each crossing has its time, interpolated, and the slope of its step.
struct Crossing {
    std::string node;
    double time = 0;
    double slope = 0;  // V/s
};
std::vector<Crossing> window_crossings(const Columns& table, const std::vector<std::string>& members, double level,
                                       double start, double stop);

// Timing noise at the PFD from one node's edge. With every node held where
// the edge crosses mid-supply, the node takes `current` and a current noise
// `noise`. Noise charge gathers on the node for the time it takes the edge
// from its rail to mid-supply, T = half_swing / |slope|, and moves the
// crossing by that charge over the current:
// sigma^2 = (white / 2) T / I^2 for each edge, one a reference period, so
// the one-sided density is 2 sigma^2 / fref; a slow current noise moves it
// by T / I, so the flicker part is flicker T^2 / I^2. Throws on a current,
// slope or swing that is zero or not finite.
struct EdgeNoise {
    double white_s2_per_hz = 0;
    double flicker_s2 = 0;
    double sigma_s = 0;  // rms of one edge, white part
};
EdgeNoise edge_noise(double current, const NoiseFit& noise, double slope, double half_swing, double reference_hz);

// Children's CPU seconds from the two lines that a POSIX shell's `times`
// prints (user and system of the shell, then of its children). Throws on a
// missing file or a line of another form.
double children_seconds(const std::string& path);

// Mean delay of a step that begins at `step_time`: the integral of
// 1 - y(t) from the step on, with y the change so far over the final change.
// Where the means of the last three tenths of the record fall geometrically,
// the final value and the area past the end come from that exponential tail,
// and otherwise the last tenth's mean is the final value. For poles in series
// it is the sum of their time constants. Throws when the change is below
// `least_change` or the last two tenths differ by more than 1 % of it.
double step_mean_delay(const std::vector<double>& time, const std::vector<double>& value, double step_time,
                       double least_change);

// Largest and smallest relative step between neighbours, value[k]/value[k-1] - 1,
// and the index k of each. Throws on fewer than two values or a value that is
// not positive and finite.
struct StepRange {
    double largest = 0, smallest = 0;
    std::size_t largest_at = 0, smallest_at = 0;
};
StepRange relative_steps(const std::vector<double>& values);

// Every code of a binary-weighted DAC from its value at code 0 and with each
// bit alone: value(code) = zero + sum of (bit alone - zero) over its set bits.
std::array<double, 256> superpose_bits(double zero, const std::array<double, 8>& bit_alone);

}  // namespace pll
