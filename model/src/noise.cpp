// Phase noise and jitter estimate
#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>
#include <utility>
#include <vector>

#include "analysis.hpp"

namespace pll::model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

using Phasor = std::complex<double>;

Phasor phasor(const Complex& value) { return {value.real, value.imag}; }

// Transfers of the loop sampled at the reference edges. The pump's charge at
// the edges moves the output by the continuous gain Gc times the sampled
// error, whose spectrum repeats with the edge-sampled gain Ge, so a noise in
// continuous time (ring, resistor, ripple) reaches the output as 1 - Gc / (1 + Ge),
// and a timing noise at the edges (pump, reference path) as Gc / (1 + Ge).
// Below fref / 2 they are 1 / (1 + G) and G / (1 + G) but for the aliases.
std::pair<Phasor, Phasor> transfers(const Parameters& p, const LoopCodes& codes, double frequency_hz) {
    LoopShape continuous;
    continuous.sampling_lag = false;
    const Phasor direct = phasor(open_loop_gain(p, codes, frequency_hz, continuous));
    const Phasor sampled = phasor(open_loop_gain(p, codes, frequency_hz));
    const Phasor tracking = direct / (1.0 + sampled);
    return {1.0 - tracking, tracking};
}

}  // namespace

double supply_sensitivity(const Parameters& p, double ripple_hz) {
    const double weight = std::clamp((ripple_hz - 10e6) / 10e6, 0.0, 1.0);
    return (1 - weight) * p.supply_10mhz_per_10mv + weight * p.supply_20mhz_per_10mv;
}

FrequencyNoise ring_node_frequency_noise(const Parameters& p, double ring_hz) {
    const double scale = ring_hz / p.ring_noise_frequency_hz;
    const double charge = p.ring_charge_max_c;
    const double to_frequency = p.ring_stages * scale * scale / (4 * pi * pi * charge * charge);
    FrequencyNoise noise;
    noise.white_hz2_per_hz = p.ring_isf_rms * p.ring_isf_rms * p.ring_white_a2_per_hz * to_frequency;
    noise.flicker_hz2 = p.ring_isf_dc * p.ring_isf_dc * p.ring_flicker_a2 * to_frequency;
    return noise;
}

FrequencyNoise ring_bias_frequency_noise(const Parameters& p, double ring_hz) {
    const double scale = ring_hz / p.ring_noise_frequency_hz;
    FrequencyNoise noise;
    noise.white_hz2_per_hz = p.ring_fm_white_hz2_per_hz * scale * scale;
    noise.flicker_hz2 = p.ring_fm_flicker_hz2 * scale * scale;
    return noise;
}

FrequencyNoise ring_frequency_noise(const Parameters& p, double ring_hz) {
    const FrequencyNoise node = ring_node_frequency_noise(p, ring_hz);
    const FrequencyNoise bias = ring_bias_frequency_noise(p, ring_hz);
    return {node.white_hz2_per_hz + bias.white_hz2_per_hz, node.flicker_hz2 + bias.flicker_hz2};
}

double covering_factor(const FrequencyNoise& fit, const std::vector<double>& frequency_hz,
                       const std::vector<double>& density, double low_hz, double high_hz) {
    if (frequency_hz.size() != density.size()) throw std::invalid_argument("covering fit needs equal axes");
    if (!(fit.white_hz2_per_hz > 0) || !(fit.flicker_hz2 >= 0) || !std::isfinite(fit.at(1)))
        throw std::invalid_argument("covering fit needs a white floor and a flicker of 0 or more");
    double factor = 1;
    int inside = 0;
    for (std::size_t k = 0; k < density.size(); ++k) {
        if (!(frequency_hz[k] > 0) || !(density[k] > 0) || !std::isfinite(density[k]) ||
            !std::isfinite(frequency_hz[k]))
            throw std::invalid_argument("covering fit needs positive finite densities");
        if (frequency_hz[k] < low_hz || frequency_hz[k] > high_hz) continue;
        ++inside;
        factor = std::max(factor, density[k] / fit.at(frequency_hz[k]));
    }
    if (inside == 0) throw std::invalid_argument("covering fit has no density in its band");
    return factor;
}

double ring_open_loop_noise(const Parameters& p, double ring_hz, double frequency_hz) {
    return ring_frequency_noise(p, ring_hz).at(frequency_hz) / (frequency_hz * frequency_hz);
}

NodeNoise weigh_node_noise(const std::vector<IsfSample>& isf, const std::vector<NodeNoisePoint>& points) {
    if (isf.size() < 4 || points.size() < 2)
        throw std::invalid_argument("node noise needs 4 ISF samples and 2 points or more");
    for (const IsfSample& sample : isf)
        if (!std::isfinite(sample.isf) || !(sample.phase >= 0 && sample.phase < 1))
            throw std::invalid_argument("node noise: an ISF sample is not finite or lies outside the cycle");
    for (const NodeNoisePoint& point : points)
        if (!std::isfinite(point.white) || !std::isfinite(point.flicker) || !(point.white > 0) || point.flicker < 0)
            throw std::invalid_argument("node noise: a point has no white floor or a negative flicker");

    // Density at a phase, linear between the points and round the cycle
    const double count = static_cast<double>(points.size());
    auto density = [&](double phase, auto&& value) {
        const double position = phase * count;
        const std::size_t below = static_cast<std::size_t>(std::floor(position)) % points.size();
        const std::size_t above = (below + 1) % points.size();
        const double fraction = position - std::floor(position);
        return (1 - fraction) * value(points[below]) + fraction * value(points[above]);
    };

    // Weight each sample by the part of the cycle it stands for
    auto sorted = isf;
    std::sort(sorted.begin(), sorted.end(), [](const IsfSample& a, const IsfSample& b) { return a.phase < b.phase; });
    std::vector<double> weight(sorted.size());
    for (std::size_t k = 0; k < sorted.size(); ++k) {
        const double previous = k == 0 ? sorted.back().phase - 1 : sorted[k - 1].phase;
        const double next = k + 1 == sorted.size() ? sorted.front().phase + 1 : sorted[k + 1].phase;
        weight[k] = (next - previous) / 2;
    }

    NodeNoise noise;
    for (const NodeNoisePoint& point : points) {
        noise.white += point.white / count;
        noise.flicker += point.flicker / count;
    }

    // White noise in power, sample by sample
    double square = 0;
    for (std::size_t k = 0; k < sorted.size(); ++k)
        square += weight[k] * sorted[k].isf * sorted[k].isf * density(sorted[k].phase, [](const NodeNoisePoint& point) {
                      return point.white;
                  });
    noise.isf_rms = std::sqrt(square / noise.white);

    // Flicker coherent within each side, sides in power
    std::vector<int> sides;
    for (const NodeNoisePoint& point : points)
        if (std::find(sides.begin(), sides.end(), point.side) == sides.end()) sides.push_back(point.side);
    double dc_square = 0;
    for (const int side : sides) {
        double mean = 0;
        for (std::size_t k = 0; k < sorted.size(); ++k)
            mean += weight[k] * sorted[k].isf * std::sqrt(density(sorted[k].phase, [&](const NodeNoisePoint& point) {
                        return point.side == side ? point.flicker : 0.0;
                    }));
        dc_square += mean * mean;
    }
    noise.isf_dc = noise.flicker > 0 ? std::sqrt(dc_square / noise.flicker) : 0;
    return noise;
}

BiasSensitivity bias_sensitivity(const BiasPlateau& before, const BiasPlateau& after_vbn,
                                 const BiasPlateau& after_both) {
    for (const BiasPlateau& plateau : {before, after_vbn, after_both})
        if (!std::isfinite(plateau.frequency_hz) || !std::isfinite(plateau.vbn_v) || !std::isfinite(plateau.vbp_v) ||
            !(plateau.frequency_hz > 0))
            throw std::invalid_argument("bias sensitivity: a plateau is not finite or has no frequency");

    // Two steps, two unknowns
    const double n1 = after_vbn.vbn_v - before.vbn_v, p1 = after_vbn.vbp_v - before.vbp_v;
    const double n2 = after_both.vbn_v - after_vbn.vbn_v, p2 = after_both.vbp_v - after_vbn.vbp_v;
    const double f1 = after_vbn.frequency_hz - before.frequency_hz;
    const double f2 = after_both.frequency_hz - after_vbn.frequency_hz;
    const double least = 1e-5;
    if (std::fabs(n1) < least || std::fabs(p2) < least)
        throw std::invalid_argument("bias sensitivity: a step moves its bias by less than 10 uV");
    const double determinant = n1 * p2 - p1 * n2;
    if (std::fabs(determinant) < 0.1 * std::fabs(n1 * p2))
        throw std::invalid_argument(
            "bias sensitivity: the two steps move vbn and vbp alike, so they cannot be told apart");
    BiasSensitivity sensitivity;
    sensitivity.per_vbn_hz_per_v = (f1 * p2 - f2 * p1) / determinant;
    sensitivity.per_vbp_hz_per_v = (n1 * f2 - n2 * f1) / determinant;
    return sensitivity;
}

NoiseDensity output_phase_noise(const Parameters& p, const LoopCodes& codes, double frequency_hz) {
    if (!(p.reference_path_s2_per_hz > 0)) throw std::invalid_argument("the reference path's noise is not characterised");
    const double omega = 2 * pi * frequency_hz;
    const double output_hz = codes.ratio * p.reference_hz;
    const auto [error, tracking] = transfers(p, codes, frequency_hz);
    const LinearLoop loop = linearise(p, codes);
    NoiseDensity density;

    // Ring, high-passed by the loop
    const double ring_hz = output_hz;
    density.ring = ring_open_loop_noise(p, ring_hz, frequency_hz) * std::norm(error);
    density.ring_bias = ring_bias_frequency_noise(p, ring_hz).at(frequency_hz) / (frequency_hz * frequency_hz) *
                        std::norm(error);

    // Pump at its own code, conducting for the reset pulse of each cycle
    const PumpNoisePoint noise = pump_noise_at(p, codes.icp);
    const double duty = p.pfd_reset_s * p.reference_hz;
    const double pump = (noise.white_a2_per_hz + noise.flicker_a2 / frequency_hz) * duty;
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
    const double timing = p.reference_path_s2_per_hz + p.reference_path_flicker_s2 / frequency_hz;
    density.reference = timing * (2 * pi * output_hz) * (2 * pi * output_hz) * std::norm(tracking);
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
        sum.ring_bias += width * (previous.ring_bias + density.ring_bias);
        sum.pump += width * (previous.pump + density.pump);
        sum.resistor += width * (previous.resistor + density.resistor);
        sum.reference += width * (previous.reference + density.reference);
        previous = density;
        f = next;
    }

    const double to_seconds = 1e12 / (2 * pi * codes.ratio * parameters.reference_hz);
    JitterEstimate estimate;
    estimate.ring_ps = std::sqrt(sum.ring) * to_seconds;
    estimate.ring_bias_ps = std::sqrt(sum.ring_bias) * to_seconds;
    estimate.pump_ps = std::sqrt(sum.pump) * to_seconds;
    estimate.resistor_ps = std::sqrt(sum.resistor) * to_seconds;
    estimate.reference_ps = std::sqrt(sum.reference) * to_seconds;
    estimate.total_ps = std::sqrt(sum.total()) * to_seconds;
    return estimate;
}

double ripple_wander_rms_s(const Parameters& p, const LoopCodes& codes, double ripple_v, double ripple_hz) {
    // A frequency sine of relative amplitude a gives a time wander of a / (2 pi f_ripple)
    const double relative = supply_sensitivity(p, ripple_hz) * ripple_v / 0.01;
    const double amplitude = relative / (2 * pi * ripple_hz) * std::abs(transfers(p, codes, ripple_hz).first);
    return amplitude / std::sqrt(2.0);
}

}  // namespace pll::model
