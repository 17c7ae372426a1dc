// Phase noise and jitter estimate
#include <algorithm>
#include <cmath>
#include <complex>

#include "analysis.hpp"

namespace pll::model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

using Phasor = std::complex<double>;

Phasor phasor(const Complex& value) { return {value.real, value.imag}; }

}  // namespace

double supply_sensitivity(const Parameters& p, double ripple_hz) {
    const double weight = std::clamp((ripple_hz - 10e6) / 10e6, 0.0, 1.0);
    return (1 - weight) * p.supply_10mhz_per_10mv + weight * p.supply_20mhz_per_10mv;
}

double ring_open_loop_noise(const Parameters& p, double ring_hz, double frequency_hz) {
    const double omega = 2 * pi * frequency_hz;
    const double white = p.ring_isf_rms * p.ring_isf_rms * p.ring_white_a2_per_hz;
    const double flicker = p.ring_isf_dc * p.ring_isf_dc * p.ring_flicker_a2 / frequency_hz;
    const double scale = ring_hz / p.ring_noise_frequency_hz;
    return p.ring_stages * (white + flicker) / (p.ring_charge_max_c * p.ring_charge_max_c * omega * omega) * scale *
           scale;
}

NoiseDensity output_phase_noise(const Parameters& p, const LoopCodes& codes, double frequency_hz) {
    const double omega = 2 * pi * frequency_hz;
    const double output_hz = codes.ratio * p.reference_hz;
    const Phasor gain = phasor(open_loop_gain(p, codes, frequency_hz));
    const Phasor error = 1.0 / (1.0 + gain);
    const Phasor tracking = gain / (1.0 + gain);
    const LinearLoop loop = linearise(p, codes);
    NoiseDensity density;

    // Ring, high-passed by the loop
    density.ring = ring_open_loop_noise(p, output_hz, frequency_hz) * std::norm(error);

    // Pump, conducting for the reset pulse of each cycle
    const double duty = p.pfd_reset_s * p.reference_hz;
    const double pump = (p.pump_white_a2_per_hz + p.pump_flicker_a2 / frequency_hz) * duty;
    const double to_phase = 2 * pi / loop.icp_a;
    // A pump code of 0 opens the loop and carries no noise
    if (loop.icp_a > 0) density.pump = pump * to_phase * to_phase * codes.ratio * codes.ratio * std::norm(tracking);

    // Resistor, divided onto vctrl by C3 and passed through the oscillator
    const double kelvin = p.temperature_c + 273.15;
    const double resistance = p.resistance_ohm.at(codes.zeta);
    const Phasor divider = 1.0 / (1.0 + p.capacitance3_f / p.capacitance_f + Phasor(0, omega * resistance * p.capacitance3_f));
    const Phasor oscillator = 2 * pi * loop.kvco_hz_per_v / Phasor(0, omega) / (1.0 + Phasor(0, frequency_hz / p.vi_pole_hz));
    density.resistor = 4 * boltzmann * kelvin * resistance * std::norm(divider * oscillator * error);

    // Reference path as timing noise at the PFD
    density.reference = p.reference_path_s2_per_hz * (2 * pi * output_hz) * (2 * pi * output_hz) * std::norm(tracking);
    return density;
}

JitterEstimate estimate_jitter(const Parameters& parameters, const LoopCodes& codes, double low_hz, double high_hz) {
    // Integrate each source on a log grid
    const int points = 400;
    const double step = std::pow(high_hz / low_hz, 1.0 / points);
    NoiseDensity sum;
    NoiseDensity previous = output_phase_noise(parameters, codes, low_hz);
    double f = low_hz;
    for (int i = 0; i < points; ++i) {
        const double next = f * step;
        const NoiseDensity density = output_phase_noise(parameters, codes, next);
        const double width = 0.5 * (next - f);
        sum.ring += width * (previous.ring + density.ring);
        sum.pump += width * (previous.pump + density.pump);
        sum.resistor += width * (previous.resistor + density.resistor);
        sum.reference += width * (previous.reference + density.reference);
        previous = density;
        f = next;
    }

    const double to_seconds = 1e12 / (2 * pi * codes.ratio * parameters.reference_hz);
    JitterEstimate estimate;
    estimate.ring_ps = std::sqrt(sum.ring) * to_seconds;
    estimate.pump_ps = std::sqrt(sum.pump + sum.resistor) * to_seconds;
    estimate.reference_ps = std::sqrt(sum.reference) * to_seconds;
    estimate.total_ps = std::sqrt(sum.total()) * to_seconds;
    return estimate;
}

double ripple_wander_rms_s(const Parameters& p, const LoopCodes& codes, double ripple_v, double ripple_hz) {
    // A frequency sine of relative amplitude a gives a time wander of a / (2 pi f_ripple)
    const double relative = supply_sensitivity(p, ripple_hz) * ripple_v / 0.01;
    const Phasor gain = phasor(open_loop_gain(p, codes, ripple_hz));
    const double amplitude = relative / (2 * pi * ripple_hz) * std::abs(1.0 / (1.0 + gain));
    return amplitude / std::sqrt(2.0);
}

}  // namespace pll::model
