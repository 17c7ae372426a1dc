// Loop model parameters at one corner
#pragma once

#include <array>
#include <string>
#include <vector>

namespace pll::model {

inline constexpr int band_codes = 16;
inline constexpr int dac_codes = 256;
inline constexpr int damping_codes = 4;
inline constexpr int delay_codes = 32;

// One point of the ring's frequency against its bias current
struct TuningPoint {
    double current_a = 0;
    double frequency_hz = 0;
};

// Pump output current noise at one code, while both sources conduct
struct PumpNoisePoint {
    int code = 0;
    double white_a2_per_hz = 0;
    double flicker_a2 = 0;      // density times frequency
};

// One point of the V-to-I's large-signal control curve. The control current
// is transconductance(gain) * shape(dv) * dv, so shape is 1 near vref.
struct ControlPoint {
    double control_offset_v = 0;  // vctrl - vref
    double shape = 1;
};

// One point of the ring's copy of the control current: the slope of the
// ring current against vctrl at a static ring current, over that slope at
// the middle band. The copy compresses as the band current rises.
struct CopyPoint {
    double current_a = 0;
    double factor = 1;
};

// Everything the model needs at one corner. The characterisation fills it
// from ngspice runs; validate() refuses a set with a missing or non-finite
// entry.
struct Parameters {
    // Corner
    std::string corner;             // tt, ss, ff, or a crossing name
    double vdd_v = 0;
    double temperature_c = 0;
    double res_scale = 1;
    double cap_scale = 1;
    double reference_hz = 250e6;
    std::string run;                // the run that made these figures

    // Ring frequency against the V-to-I output current, ascending in current
    std::vector<TuningPoint> ring_tuning;

    // V-to-I output current:
    // I = I0 + copy(I0) * gain_transconductance_a_per_v[gain] * shape(dv) * dv,
    // I0 = band_current_a[band] * offset_factor[offset], transconductance at the middle band
    std::array<double, band_codes> band_current_a{};             // offset 0, vctrl at vref
    std::array<double, dac_codes> offset_factor{};               // 1 at offset 0, about 1.15 at 255
    std::array<double, dac_codes> gain_transconductance_a_per_v{};
    std::vector<ControlPoint> control_shape;                     // ascending dv, empty means linear
    std::vector<CopyPoint> control_copy;                         // ascending current, empty means 1
    double vref_v = 0;
    double control_low_v = 0;       // pump compliance, bottom of the window
    double control_high_v = 0;

    // Poles between the codes and the ring. The offset current passes its
    // own pole and then, with the band current, the filter at the last copy
    // of the DC current path. fast_settle shorts both. A DC path pole of 0
    // was not characterised (a set for held codes), and a run that changes
    // band or offset on it stops.
    double vi_pole_hz = 0;          // vctrl path, loaded by the ring (AC run)
    double offset_pole_hz = 0;      // offset path, about 1 MHz
    double fast_settle_pole_hz = 0; // offset path with fast_settle high
    double dc_path_pole_hz = 0;         // band and offset current, about 40 kHz
    double dc_path_fast_pole_hz = 0;    // the same with fast_settle high

    // Supply sensitivity: relative frequency change for 10 mV amplitude on
    // vdd, as amplitude and lag of the frequency against the supply
    double supply_10mhz_per_10mv = 0;      // e.g. 0.001 for 0.1 %
    double supply_10mhz_phase_rad = 0;
    double supply_20mhz_per_10mv = 0;
    double supply_20mhz_phase_rad = 0;

    // Charge pump current for each code, magnitude in amperes
    std::array<double, dac_codes> icp_up_a{};
    std::array<double, dac_codes> icp_down_a{};
    double pfd_reset_s = 0;         // both outputs high for this long each cycle
    double vctrl_leakage_a = 0;     // signed, into vctrl

    // Loop filter with the corner's res_scale and cap_scale applied
    std::array<double, damping_codes> resistance_ohm{};
    double capacitance_f = 0;       // C, in series with R
    double capacitance3_f = 0;      // C3, across R and C

    // Ring noise in two parts. Each stage's own devices act on its output node
    // alone, through the ISF:
    // S_phi(f) = stages * (isf_rms^2 * white + isf_dc^2 * flicker / f) / (q_max^2 * (2 pi f)^2)
    // Noise on the shared bias (vbn, vbp) moves every stage's current at once,
    // so it is a frequency noise of the whole ring:
    // S_phi(f) = (fm_white + fm_flicker / f) / f^2
    // Both are one-sided and taken at ring_noise_frequency_hz.
    int ring_stages = 3;
    double ring_white_a2_per_hz = 0;   // one-sided current noise density at a stage output
    double ring_flicker_a2 = 0;        // flicker density times frequency (A^2/Hz at 1 Hz)
    double ring_fm_white_hz2_per_hz = 0;  // frequency noise from the bias, white part
    double ring_fm_flicker_hz2 = 0;       // frequency noise from the bias, density times frequency
    double ring_isf_rms = 0;
    double ring_isf_dc = 0;
    double ring_charge_max_c = 0;      // C_node * swing
    double ring_noise_frequency_hz = 0; // ring frequency at which the noise was characterised

    // Pump noise at the characterised codes, ascending. Between them it is
    // interpolated on log-log axes, and a code outside them is refused. Empty
    // means not characterised (a set for held codes), which the noise refuses.
    std::vector<PumpNoisePoint> pump_noise;
    // The resistor's thermal noise is 4kT/R from resistance_ohm and temperature_c

    // Reference path (reference buffer, PFD, and the fb path from p0 through
    // the dividers) as timing noise at the PFD, one-sided:
    // S_t(f) = white + flicker / f. A white part of 0 was not characterised.
    double reference_path_s2_per_hz = 0;
    double reference_path_flicker_s2 = 0;

    // Jitter detector timing
    std::array<double, delay_codes> sample_delay_s{};  // reference edge to sampling instant, each code
    double reference_delay_s = 0;   // reference edge at the PFD to the sample delay's input
    double feedback_delay_s = 0;    // ring edge at p0 to fb at the PFD

    // Comparator
    double comparator_offset_v = 0;      // input-referred, untrimmed
    double comparator_trim_step_v = 0;   // per trim code, code 16 is no trim
};

// Throws std::invalid_argument naming the first missing, non-finite or
// out-of-order entry.
void validate(const Parameters& parameters);

// Pump noise at a code, log-log between the characterised codes. Code 0
// carries none. Throws for a code outside the characterised ones or an empty
// table.
PumpNoisePoint pump_noise_at(const Parameters& parameters, int code);

// Reads and writes the set as "name value" lines (arrays as name[i] value),
// so that the bound table can be made from files written by the model bench.
std::string to_text(const Parameters& parameters);
Parameters from_text(const std::string& text);

}  // namespace pll::model
