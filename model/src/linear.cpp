// Linearised loop
#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>
#include <vector>

#include "analysis.hpp"

namespace pll::model {

namespace {

constexpr double pi = 3.14159265358979323846;

using Phasor = std::complex<double>;

// Log-log interpolation along a table of ascending x and y. The event-driven
// model calls this twice a step, so the logs of the last segments used are
// kept, each checked against the table's own entries before reuse.
double log_interpolate(const std::vector<TuningPoint>& table, double current, double* slope_log) {
    struct Segment {
        TuningPoint low{}, high{};
        double x0 = 0, y0 = 0, slope = 0;
        bool filled = false;
    };
    thread_local Segment kept[2];
    thread_local int next_slot = 0;

    const double x = std::log(current);
    size_t upper = 1;
    while (upper + 1 < table.size() && table[upper].current_a < current) ++upper;
    const TuningPoint& low = table[upper - 1];
    const TuningPoint& high = table[upper];

    // Reuse a kept segment with the same ends
    const Segment* found = nullptr;
    for (const Segment& segment : kept)
        if (segment.filled && segment.low.current_a == low.current_a && segment.low.frequency_hz == low.frequency_hz &&
            segment.high.current_a == high.current_a && segment.high.frequency_hz == high.frequency_hz)
            found = &segment;
    if (!found) {
        Segment& segment = kept[next_slot];
        next_slot = 1 - next_slot;
        const double x1 = std::log(high.current_a), y1 = std::log(high.frequency_hz);
        segment.low = low;
        segment.high = high;
        segment.x0 = std::log(low.current_a);
        segment.y0 = std::log(low.frequency_hz);
        segment.slope = (y1 - segment.y0) / (x1 - segment.x0);
        segment.filled = true;
        found = &segment;
    }
    if (slope_log) *slope_log = found->slope;
    return std::exp(found->y0 + found->slope * (x - found->x0));
}

double shape_at(const Parameters& p, double dv, double* derivative) {
    const auto& table = p.control_shape;
    if (table.size() < 2) {
        if (derivative) *derivative = 0;
        return table.empty() ? 1.0 : table.front().shape;
    }
    size_t upper = 1;
    while (upper + 1 < table.size() && table[upper].control_offset_v < dv) ++upper;
    const auto& a = table[upper - 1];
    const auto& b = table[upper];
    const double slope = (b.shape - a.shape) / (b.control_offset_v - a.control_offset_v);
    if (derivative) *derivative = slope;
    return a.shape + slope * (dv - a.control_offset_v);
}

// Loop figures for a loop strength k = Icp * Kvco (A Hz/V)
struct Figures {
    double bandwidth_hz = 0;
    double phase_margin_deg = 0;
};

// Sum over k of (A (1 + s tz) / (s^2 prod(1 - s / p_i)))(s + j k ws), the
// open-loop gain of charge delivered at the reference edges, in closed form
// from its partial fractions: sum 1/(x + j k ws) = (T/2) coth(x T/2) and
// sum 1/(x + j k ws)^2 = (T/2)^2 / sinh^2(x T/2)
Phasor charge_at_edges(double a, double zero_s, std::vector<double> poles, const Phasor& s, double period) {
    // Part equal poles, which the residues below cannot take
    for (size_t i = 0; i < poles.size(); ++i)
        for (size_t j = 0; j < i; ++j)
            if (std::fabs(poles[i] - poles[j]) < 1e-6 * std::fabs(poles[j])) poles[i] *= 1 + 1e-5;

    const double half = period / 2;
    auto coth_sum = [half](const Phasor& x) { return half / std::tanh(x * half); };
    double linear = a * zero_s;
    for (double pole : poles) linear += a / pole;
    const Phasor sine = std::sinh(s * half);
    Phasor sum = a * half * half / (sine * sine) + linear * coth_sum(s);
    for (size_t i = 0; i < poles.size(); ++i) {
        double product = 1;
        for (size_t j = 0; j < poles.size(); ++j)
            if (j != i) product *= 1 - poles[i] / poles[j];
        const double residue = -a * (1 + poles[i] * zero_s) / (poles[i] * product);
        sum += residue * coth_sum(s - poles[i]);
    }
    return sum;
}

Phasor loop_gain(const Parameters& p, int zeta, int ratio, double strength, double frequency, const LoopShape& shape) {
    const double omega = 2 * pi * frequency;
    const Phasor s(0, omega);
    const double r = p.resistance_ohm.at(zeta), c = p.capacitance_f;
    const double c3 = shape.third_pole ? p.capacitance3_f : 0.0;
    const double series = c * c3 / (c + c3);

    // Charge at the edges: the aliased sum of the continuous gain
    if (shape.sampling_lag && shape.pump_sampling == PumpSampling::edges) {
        std::vector<double> poles;
        if (series > 0) poles.push_back(-1 / (r * series));
        if (shape.vi_pole) poles.push_back(-2 * pi * p.vi_pole_hz);
        return charge_at_edges(strength / (ratio * (c + c3)), r * c, poles, s, 1 / p.reference_hz);
    }

    const Phasor filter = (1.0 + s * r * c) / (s * (c + c3) * (1.0 + s * r * series));
    Phasor gain = strength * filter / (static_cast<double>(ratio) * s);
    if (shape.vi_pole) gain /= 1.0 + s / (2 * pi * p.vi_pole_hz);
    if (shape.sampling_lag) {
        const double half = omega / (2 * p.reference_hz);
        gain *= std::polar(std::sin(half) / half, -half);
    }
    return gain;
}

// Phase of G plus 180 deg, summed term by term so that it never wraps
double margin_deg(const Parameters& p, int zeta, double frequency, const LoopShape& shape) {
    const double omega = 2 * pi * frequency;
    const double r = p.resistance_ohm.at(zeta), c = p.capacitance_f;
    const double c3 = shape.third_pole ? p.capacitance3_f : 0.0;
    double phase = std::atan(omega * r * c) - std::atan(omega * r * c * c3 / (c + c3));
    if (shape.vi_pole) phase -= std::atan(frequency / p.vi_pole_hz);
    if (shape.sampling_lag && shape.pump_sampling == PumpSampling::hold) phase -= omega / (2 * p.reference_hz);

    // The aliases turn the continuous gain by a small angle, taken apart
    if (shape.sampling_lag && shape.pump_sampling == PumpSampling::edges) {
        LoopShape continuous = shape;
        continuous.sampling_lag = false;
        phase += std::arg(loop_gain(p, zeta, 16, 1.0, frequency, shape) / loop_gain(p, zeta, 16, 1.0, frequency, continuous));
    }
    return phase * 180 / pi;
}

Figures loop_figures(const Parameters& p, int zeta, int ratio, double strength, const LoopShape& shape) {
    Figures figures;
    auto magnitude = [&](double f) { return std::abs(loop_gain(p, zeta, ratio, strength, f, shape)); };

    // Find the last unity crossing below half the reference
    const double top = 0.49 * p.reference_hz;
    double low = 1e3;
    if (magnitude(low) < 1) return figures;
    double previous = low;
    double crossing_low = -1, crossing_high = -1;
    for (double f = low * 1.1; f <= top; f *= 1.1) {
        if (magnitude(previous) >= 1 && magnitude(f) < 1) crossing_low = previous, crossing_high = f;
        previous = f;
    }
    if (crossing_low < 0) {
        figures.bandwidth_hz = top;
        figures.phase_margin_deg = margin_deg(p, zeta, top, shape);
        return figures;
    }

    // Bisect the crossing
    for (int i = 0; i < 60; ++i) {
        const double middle = std::sqrt(crossing_low * crossing_high);
        (magnitude(middle) >= 1 ? crossing_low : crossing_high) = middle;
    }
    figures.bandwidth_hz = std::sqrt(crossing_low * crossing_high);
    figures.phase_margin_deg = margin_deg(p, zeta, figures.bandwidth_hz, shape);
    return figures;
}

double mean_pump(const Parameters& p, int icp) {
    const int code = std::clamp(icp, 0, dac_codes - 1);
    return 0.5 * (p.icp_up_a[code] + p.icp_down_a[code]);
}

double kvco_at_lock(const Parameters& p, int ratio, int gain) {
    return kvco_per_transconductance(p, ratio) * control_slope(p, gain, 0.0);
}

}  // namespace

double ring_frequency(const Parameters& parameters, double current_a) {
    if (!(current_a > 0)) return 0;
    return log_interpolate(parameters.ring_tuning, current_a, nullptr);
}

double ring_slope_hz_per_a(const Parameters& parameters, double current_a) {
    double slope_log = 0;
    const double frequency = log_interpolate(parameters.ring_tuning, current_a, &slope_log);
    return slope_log * frequency / current_a;
}

double ring_current(const Parameters& parameters, double frequency_hz) {
    std::vector<TuningPoint> inverse;
    for (const TuningPoint& point : parameters.ring_tuning) inverse.push_back({point.frequency_hz, point.current_a});
    return log_interpolate(inverse, frequency_hz, nullptr);
}

double control_current(const Parameters& parameters, int gain, double control_offset_v) {
    const int code = std::clamp(gain, 0, dac_codes - 1);
    return parameters.gain_transconductance_a_per_v[code] * shape_at(parameters, control_offset_v, nullptr) *
           control_offset_v;
}

double control_slope(const Parameters& parameters, int gain, double control_offset_v) {
    const int code = std::clamp(gain, 0, dac_codes - 1);
    double derivative = 0;
    const double shape = shape_at(parameters, control_offset_v, &derivative);
    return parameters.gain_transconductance_a_per_v[code] * (shape + derivative * control_offset_v);
}

double copy_factor(const Parameters& parameters, double current_a) {
    const auto& table = parameters.control_copy;
    if (table.empty()) return 1.0;
    if (current_a <= table.front().current_a) return table.front().factor;
    if (current_a >= table.back().current_a) return table.back().factor;
    size_t upper = 1;
    while (table[upper].current_a < current_a) ++upper;
    const auto& a = table[upper - 1];
    const auto& b = table[upper];
    return a.factor + (b.factor - a.factor) * (current_a - a.current_a) / (b.current_a - a.current_a);
}

int pump_code(int icp16, int ratio, const PumpScale& scale) {
    if (ratio < 8 || ratio > 16 || ratio % 2) throw std::invalid_argument("pump_code: N out of range");
    const int product = std::clamp(icp16, 0, dac_codes - 1) * scale[(ratio - 8) / 2] + 64;
    return std::min(product >> 7, dac_codes - 1);
}

int pump_code(int icp16, int ratio) { return pump_code(icp16, ratio, ratio_pump_scale); }

double kvco_per_transconductance(const Parameters& parameters, int ratio) {
    const double current = ring_current(parameters, ratio * parameters.reference_hz);
    return ring_slope_hz_per_a(parameters, current) * copy_factor(parameters, current);
}

PumpScale kvco_pump_scale(const std::vector<Parameters>& corners) {
    if (corners.empty()) throw std::invalid_argument("kvco_pump_scale: no corner");
    PumpScale scale{};
    for (int ratio = 8; ratio <= 16; ratio += 2) {
        double log_sum = 0;
        for (const Parameters& corner : corners)
            log_sum += std::log(kvco_per_transconductance(corner, 16) / kvco_per_transconductance(corner, ratio));
        const double factor = ratio / 16.0 * std::exp(log_sum / corners.size());
        scale[(ratio - 8) / 2] = std::clamp(static_cast<int>(std::lround(128 * factor)), 1, 255);
    }
    scale[4] = 128;
    return scale;
}

Complex open_loop_gain(const Parameters& parameters, const LoopCodes& codes, double frequency_hz,
                       const LoopShape& shape) {
    const double strength = mean_pump(parameters, codes.icp) * kvco_at_lock(parameters, codes.ratio, codes.gain);
    const Phasor gain = loop_gain(parameters, codes.zeta, codes.ratio, strength, frequency_hz, shape);
    return {gain.real(), gain.imag()};
}

Complex open_loop_gain(const Parameters& parameters, const LoopCodes& codes, double frequency_hz) {
    return open_loop_gain(parameters, codes, frequency_hz, LoopShape{});
}

LinearLoop linearise(const Parameters& parameters, const LoopCodes& codes, const LoopShape& shape) {
    if (codes.ratio < 2 || codes.zeta < 0 || codes.zeta >= damping_codes)
        throw std::invalid_argument("linearise: codes out of range");
    LinearLoop loop;
    loop.kvco_hz_per_v = kvco_at_lock(parameters, codes.ratio, codes.gain);
    loop.icp_a = mean_pump(parameters, codes.icp);
    const Figures figures = loop_figures(parameters, codes.zeta, codes.ratio, loop.icp_a * loop.kvco_hz_per_v, shape);
    loop.bandwidth_hz = figures.bandwidth_hz;
    loop.phase_margin_deg = figures.phase_margin_deg;
    const int band = std::clamp(codes.band, 0, band_codes - 1);
    const int offset = std::clamp(codes.offset, 0, dac_codes - 1);
    loop.frequency_hz = ring_frequency(parameters, parameters.band_current_a[band] * parameters.offset_factor[offset]);
    return loop;
}

LinearLoop linearise(const Parameters& parameters, const LoopCodes& codes) {
    return linearise(parameters, codes, LoopShape{});
}

Parameters with_passives(const Parameters& parameters, double r, double c) {
    Parameters scaled = parameters;
    for (double& resistance : scaled.resistance_ohm) resistance *= r;
    scaled.capacitance_f *= c;
    scaled.capacitance3_f *= c;
    for (double& current : scaled.icp_up_a) current /= r;
    for (double& current : scaled.icp_down_a) current /= r;
    for (double& current : scaled.band_current_a) current /= r;
    for (double& conductance : scaled.gain_transconductance_a_per_v) conductance /= r;
    scaled.res_scale *= r;
    scaled.cap_scale *= c;
    return scaled;
}

Parameters at_passives(const Parameters& parameters, double r, double c) {
    if (!(parameters.res_scale > 0 && parameters.cap_scale > 0))
        throw std::invalid_argument("at_passives: corner " + parameters.corner + " has no res_scale or cap_scale");
    return with_passives(parameters, r / parameters.res_scale, c / parameters.cap_scale);
}

// Strength interval of one corner, N and damping code
struct StrengthRange {
    double low = 0, high = -1;
};

StrengthRange strength_range(const Parameters& p, int zeta, int ratio, const Window& window) {
    const LoopShape shape;
    auto bandwidth = [&](double k) { return loop_figures(p, zeta, ratio, k, shape).bandwidth_hz; };
    auto margin = [&](double k) { return loop_figures(p, zeta, ratio, k, shape).phase_margin_deg; };

    // Bisect on log k for a bandwidth
    auto strength_for = [&](double target) {
        double low = 1e-6, high = 1e12;
        for (int i = 0; i < 80; ++i) {
            const double middle = std::sqrt(low * high);
            (bandwidth(middle) < target ? low : high) = middle;
        }
        return std::sqrt(low * high);
    };
    StrengthRange range{strength_for(window.bandwidth_min_hz), strength_for(window.bandwidth_max_hz)};

    // Phase margin peaks once in k, so trim each end to where it holds
    double a = std::log(range.low), b = std::log(range.high);
    if (margin(range.low) < window.phase_margin_min_deg) {
        double lo = a, hi = b;
        if (margin(range.high) < window.phase_margin_min_deg) {
            // Find the peak by golden section before trimming
            double x = a, y = b;
            for (int i = 0; i < 80; ++i) {
                const double m1 = x + (y - x) * 0.382, m2 = x + (y - x) * 0.618;
                if (margin(std::exp(m1)) < margin(std::exp(m2)))
                    x = m1;
                else
                    y = m2;
            }
            const double peak = 0.5 * (x + y);
            if (margin(std::exp(peak)) < window.phase_margin_min_deg) return StrengthRange{};
            hi = peak;
            double lo2 = peak, hi2 = b;
            for (int i = 0; i < 60; ++i) {
                const double middle = 0.5 * (lo2 + hi2);
                (margin(std::exp(middle)) >= window.phase_margin_min_deg ? lo2 : hi2) = middle;
            }
            b = lo2;
        }
        for (int i = 0; i < 60; ++i) {
            const double middle = 0.5 * (lo + hi);
            (margin(std::exp(middle)) < window.phase_margin_min_deg ? lo : hi) = middle;
        }
        a = hi;
    } else if (margin(range.high) < window.phase_margin_min_deg) {
        double lo = a, hi = b;
        for (int i = 0; i < 60; ++i) {
            const double middle = 0.5 * (lo + hi);
            (margin(std::exp(middle)) >= window.phase_margin_min_deg ? lo : hi) = middle;
        }
        b = lo;
    }
    return StrengthRange{std::exp(a), std::exp(b)};
}

int band_at_16(const Parameters& parameters) {
    const double target = 16 * parameters.reference_hz;
    int best = -1;
    double best_distance = 1e30;
    for (int band = 0; band < band_codes; ++band) {
        for (int offset = 0; offset < dac_codes; ++offset) {
            const double frequency = ring_frequency(parameters, parameters.band_current_a[band] * parameters.offset_factor[offset]);
            if (frequency >= target) {
                const double distance = offset == 0 ? 1e3 + frequency / target : std::abs(offset - 127.5);
                if (distance < best_distance) best = band, best_distance = distance;
                break;
            }
        }
    }
    if (best < 0) best = band_codes - 1;
    return best;
}

int speed_class(const Parameters& parameters) { return band_at_16(parameters) / 4; }

CodeFigures code_figures(const std::vector<Parameters>& corners, int zeta, int icp16, int gain,
                         const PumpScale& scale) {
    CodeFigures figures;
    for (const Parameters& corner : corners) {
        for (int ratio = 8; ratio <= 16; ratio += 2) {
            const LinearLoop loop = linearise(corner, LoopCodes{ratio, 0, 0, gain, pump_code(icp16, ratio, scale), zeta});
            figures.phase_margin_min_deg = std::min(figures.phase_margin_min_deg, loop.phase_margin_deg);
            figures.bandwidth_min_hz = std::min(figures.bandwidth_min_hz, loop.bandwidth_hz);
            figures.bandwidth_max_hz = std::max(figures.bandwidth_max_hz, loop.bandwidth_hz);
        }
    }
    return figures;
}

CodeMap code_map(const std::vector<Parameters>& corners, int zeta, const Window& window, const PumpScale& scale) {
    // Mark every code whose strength lies inside the range at every corner and N
    CodeMap map;
    map.allowed.assign(dac_codes, std::vector<char>(dac_codes, corners.empty() ? 0 : 1));
    map.log_strength.assign(dac_codes, std::vector<double>(dac_codes, 0.0));
    for (const Parameters& corner : corners) {
        for (int ratio = 8; ratio <= 16; ratio += 2) {
            const StrengthRange range = strength_range(corner, zeta, ratio, window);
            const double kvco_per_gm = kvco_per_transconductance(corner, ratio);
            for (int icp16 = 0; icp16 < dac_codes; ++icp16) {
                const double pump = mean_pump(corner, pump_code(icp16, ratio, scale));
                for (int gain = 0; gain < dac_codes; ++gain) {
                    const double strength = pump * kvco_per_gm * control_slope(corner, gain, 0.0);
                    if (!(strength >= range.low && strength <= range.high)) map.allowed[icp16][gain] = 0;
                    if (ratio == 16) map.log_strength[icp16][gain] += std::log(std::max(strength, 1e-300)) / corners.size();
                }
            }
        }
    }
    return map;
}

CodeFigures bounded_figures(const Parameters& corner, const BoundTable& table, int zeta) {
    CodeFigures figures;
    const Bound& bound = table.at(zeta).at(speed_class(corner));
    if (bound.empty()) return figures;
    const LoopShape shape;
    for (int ratio = 8; ratio <= 16; ratio += 2) {
        // Phase margin peaks once in the strength, so the ends of its range carry every worst
        const double kvco_per_gm = kvco_per_transconductance(corner, ratio);
        double low = 1e300, high = 0;
        for (int icp16 = bound.icp16_min; icp16 <= bound.icp16_max; ++icp16)
            for (int gain = bound.gain_min; gain <= bound.gain_max; ++gain) {
                const double strength =
                    mean_pump(corner, pump_code(icp16, ratio, table.pump_scale)) * kvco_per_gm * control_slope(corner, gain, 0.0);
                low = std::min(low, strength);
                high = std::max(high, strength);
            }
        for (double strength : {low, high}) {
            const Figures loop = loop_figures(corner, zeta, ratio, strength, shape);
            figures.phase_margin_min_deg = std::min(figures.phase_margin_min_deg, loop.phase_margin_deg);
            figures.bandwidth_min_hz = std::min(figures.bandwidth_min_hz, loop.bandwidth_hz);
            figures.bandwidth_max_hz = std::max(figures.bandwidth_max_hz, loop.bandwidth_hz);
        }
    }
    return figures;
}

}  // namespace pll::model
