// Noise and bound table tests
#include <algorithm>
#include <cmath>
#include <sstream>

#include "analysis.hpp"
#include "check.hpp"
#include "first_cut.hpp"

using namespace pll::model;

namespace {

constexpr double pi = 3.14159265358979323846;

Parameters silent() {
    Parameters p = testing::first_cut();
    p.ring_white_a2_per_hz = 1e-40;
    p.ring_flicker_a2 = 0;
    p.pump_noise = {{1, 1e-60, 0}, {255, 1e-60, 0}};
    p.reference_path_s2_per_hz = 1e-60;
    p.temperature_c = -273.15;  // no resistor noise
    return p;
}

// Corners 10 % slower and faster than the first cut in loop gain
std::vector<Parameters> three_corners() {
    Parameters tt = testing::first_cut(), ss = tt, ff = tt;
    ss.corner = "ss";
    ff.corner = "ff";
    for (auto& g : ss.gain_transconductance_a_per_v) g *= 0.9;
    for (auto& g : ff.gain_transconductance_a_per_v) g *= 1.1;
    return {tt, ss, ff};
}

}  // namespace

TEST_CASE("ring noise follows the ISF formula above the loop and is held below it") {
    Parameters p = silent();
    p.ring_white_a2_per_hz = 1e-23;
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    const double f = 120e6;
    const double open = 3 * 0.09 * 1e-23 / (1.4e-15 * 1.4e-15 * std::pow(2 * pi * f, 2));
    check::near(ring_open_loop_noise(p, 4e9, f), open, 1e-6 * open, "open-loop ring noise");
    const double closed = output_phase_noise(p, codes, f).ring;
    check::require(closed > 0.5 * open && closed < 2 * open, "near the open-loop noise well above fc");
    check::require(output_phase_noise(p, codes, 100e3).ring < 1e-3 * ring_open_loop_noise(p, 4e9, 100e3),
                   "held by the loop well below fc");
    check::near(ring_open_loop_noise(p, 2e9, f), open / 4, 1e-6 * open, "scales as the square of the frequency");
}

TEST_CASE("an open loop integrates white ring noise as A (1/f1 - 1/f2)") {
    Parameters p = silent();
    p.ring_white_a2_per_hz = 1e-23;
    const LoopCodes codes{16, 8, 128, 128, 0, 1};  // pump off, loop open
    const double a = 3 * 0.09 * 1e-23 / (1.4e-15 * 1.4e-15 * 4 * pi * pi);
    const double expected = std::sqrt(a * (1 / 1e6 - 1 / 125e6)) / (2 * pi * 4e9) * 1e12;
    const JitterEstimate estimate = estimate_jitter(p, codes, 1e6, 125e6);
    check::near(estimate.ring_ps, expected, 0.01 * expected, "ring jitter");
    check::near(estimate.total_ps, expected, 0.01 * expected, "total jitter");
}

TEST_CASE("bias noise is a frequency noise of the whole ring, S_f / f^2, whatever the stage count or ISF") {
    Parameters p = silent();
    p.ring_noise_frequency_hz = 4e9;
    p.ring_fm_white_hz2_per_hz = 1e6;
    const double f = 1e6;
    check::near(ring_open_loop_noise(p, 4e9, f), 1e6 / (f * f), 1e-6 * 1e6 / (f * f), "1 Hz^2/Hz over f^2");
    check::near(ring_open_loop_noise(p, 2e9, f), 0.25e6 / (f * f), 1e-6 * 1e6 / (f * f),
                "relative noise at half the frequency");

    // Shared gates move every stage at once, so neither the stage count nor the ISF enters
    Parameters more = p;
    more.ring_stages = 6;
    more.ring_isf_rms = 3 * p.ring_isf_rms;
    more.ring_isf_dc = 0;
    check::near(ring_open_loop_noise(more, 4e9, f), ring_open_loop_noise(p, 4e9, f), 1e-20, "no stage or ISF weight");

    // Flicker of the bias is not held back by a small ISF mean
    p.ring_fm_white_hz2_per_hz = 0;
    p.ring_fm_flicker_hz2 = 1e12;
    p.ring_isf_dc = 0;
    check::near(ring_open_loop_noise(p, 4e9, 1e5), 1e12 / 1e15, 1e-9, "flicker over f^3 with a zero ISF mean");
    check::near(ring_open_loop_noise(p, 4e9, 1e6), 1e12 / 1e18, 1e-12, "a decade up, 30 dB down");
}

TEST_CASE("an open loop integrates bias frequency noise as A (1/f1 - 1/f2) + B (1/f1^2 - 1/f2^2) / 2") {
    Parameters p = silent();
    p.ring_noise_frequency_hz = 4e9;
    p.ring_fm_white_hz2_per_hz = 2e5;
    p.ring_fm_flicker_hz2 = 3e10;
    const LoopCodes codes{16, 8, 128, 128, 0, 1};  // pump off, loop open
    const double phase = 2e5 * (1 / 1e6 - 1 / 125e6) + 3e10 / 2 * (1 / 1e12 - 1 / (125e6 * 125e6));
    const double expected = std::sqrt(phase) / (2 * pi * 4e9) * 1e12;
    const JitterEstimate estimate = estimate_jitter(p, codes, 1e6, 125e6);
    check::near(estimate.ring_ps, expected, 0.01 * expected, "ring jitter");

    // The bias adds to the node noise in power
    Parameters both = p;
    both.ring_white_a2_per_hz = 1e-23;
    const double node = estimate_jitter(both, codes, 1e6, 125e6).ring_ps;
    both.ring_fm_white_hz2_per_hz = both.ring_fm_flicker_hz2 = 0;
    const double node_alone = estimate_jitter(both, codes, 1e6, 125e6).ring_ps;
    check::near(node * node, expected * expected + node_alone * node_alone, 0.01 * node * node, "sum in power");
}

TEST_CASE("a negative bias noise is refused") {
    Parameters p = testing::first_cut();
    p.ring_fm_white_hz2_per_hz = -1;
    check::throws([&] { validate(p); }, "negative white");
    p.ring_fm_white_hz2_per_hz = 0;
    p.ring_fm_flicker_hz2 = -1;
    check::throws([&] { validate(p); }, "negative flicker");
}

namespace {

// 32 ISF samples of gamma = offset + cos(2 pi phase)
std::vector<IsfSample> cosine_isf(double offset) {
    std::vector<IsfSample> isf;
    for (int k = 0; k < 32; ++k) isf.push_back({k / 32.0, offset + std::cos(2 * pi * k / 32.0)});
    return isf;
}

}  // namespace

TEST_CASE("node noise: a cosine ISF on flat white noise gives rms 1/sqrt(2), and an offset one sqrt(a^2 + 1/2)") {
    const std::vector<NodeNoisePoint> flat(8, NodeNoisePoint{1e-22, 1e-16, 0});
    NodeNoise noise = weigh_node_noise(cosine_isf(0), flat);
    check::near(noise.isf_rms, 1 / std::sqrt(2.0), 1e-3, "rms of a cosine");
    check::near(noise.isf_dc, 0, 1e-9, "mean of a cosine on one side");
    check::near(noise.white, 1e-22, 1e-28, "mean white");
    noise = weigh_node_noise(cosine_isf(0.5), flat);
    check::near(noise.isf_rms, std::sqrt(0.25 + 0.5), 1e-3, "rms with an offset");
    check::near(noise.isf_dc, 0.5, 1e-3, "mean with an offset");
}

TEST_CASE("node flicker of two devices on opposite halves adds in power, of one device it cancels") {
    // Flicker only at phase 0 (ISF +1) and phase 1/2 (ISF -1), equal, zero elsewhere
    std::vector<NodeNoisePoint> points(8, NodeNoisePoint{1e-22, 0, 0});
    points[0].flicker = 1e-16;
    const double alone = weigh_node_noise(cosine_isf(0), points).isf_dc * std::sqrt(1e-16 / 8);
    // Samples at 0, +-1/32, +-2/32, +-3/32 of the triangle around phase 0, each of weight 1/32
    double window = 1;
    for (int k = 1; k <= 3; ++k) window += 2 * std::cos(2 * pi * k / 32.0) * std::sqrt(1 - k / 4.0);
    check::near(alone, window / 32 * 1e-8, 1e-6 * alone, "one window's mean, 0.151 of the amplitude");
    points[4].flicker = 1e-16;
    const NodeNoise one_device = weigh_node_noise(cosine_isf(0), points);
    check::near(one_device.isf_dc, 0, 1e-9, "one device, opposite ISF halves cancel");
    for (const int side : {1, -1}) {
        points[4].side = side;
        const NodeNoise two = weigh_node_noise(cosine_isf(0), points);
        check::near(two.isf_dc * std::sqrt(two.flicker), std::sqrt(2.0) * alone, 1e-6 * alone,
                    "two devices, sqrt(2) times one window, side " + std::to_string(side));
    }

    // The same with the samples given in reverse order
    auto reversed = cosine_isf(0);
    std::reverse(reversed.begin(), reversed.end());
    check::near(weigh_node_noise(reversed, points).isf_dc * std::sqrt(weigh_node_noise(reversed, points).flicker),
                std::sqrt(2.0) * alone, 1e-6 * alone, "order of the samples");
}

TEST_CASE("node noise refuses too few samples, a missing white floor and a sample outside the cycle") {
    const std::vector<NodeNoisePoint> flat(8, NodeNoisePoint{1e-22, 1e-16, 0});
    check::throws([&] { weigh_node_noise(std::vector<IsfSample>(cosine_isf(0).begin(), cosine_isf(0).begin() + 3), flat); },
                  "three samples");
    auto bad = flat;
    bad[3].white = 0;
    check::throws([&] { weigh_node_noise(cosine_isf(0), bad); }, "no white floor");
    bad = flat;
    bad[2].flicker = std::nan("");
    check::throws([&] { weigh_node_noise(cosine_isf(0), bad); }, "nan flicker");
    auto outside = cosine_isf(0);
    outside[5].phase = 1.2;
    check::throws([&] { weigh_node_noise(outside, flat); }, "phase 1.2");
}

TEST_CASE("bias sensitivity solves two steps, with the sign of each gate") {
    // f = 3 GHz + 26 GHz/V * dvbn - 21 GHz/V * dvbp; vbp follows vbn down in the first step
    const auto frequency = [](double vbn, double vbp) { return 3e9 + 26e9 * (vbn - 0.32) - 21e9 * (vbp - 0.38); };
    const BiasPlateau before{frequency(0.32, 0.38), 0.32, 0.38};
    const BiasPlateau after_vbn{frequency(0.321, 0.379), 0.321, 0.379};
    const BiasPlateau after_both{frequency(0.321, 0.378), 0.321, 0.378};
    const BiasSensitivity sensitivity = bias_sensitivity(before, after_vbn, after_both);
    check::near(sensitivity.per_vbn_hz_per_v, 26e9, 1e3, "vbn");
    check::near(sensitivity.per_vbp_hz_per_v, -21e9, 1e3, "vbp");

    // Steps that move nothing, or both gates alike, or a missing frequency, fail
    check::throws([&] { bias_sensitivity(before, before, after_both); }, "no vbn step");
    const BiasPlateau alike{frequency(0.322, 0.378), 0.322, 0.378};
    check::throws([&] { bias_sensitivity(before, after_vbn, alike); }, "steps alike");
    BiasPlateau missing = after_both;
    missing.frequency_hz = std::nan("");
    check::throws([&] { bias_sensitivity(before, after_vbn, missing); }, "nan frequency");
}

TEST_CASE("a covering fit rises to the highest density over it in the band and never falls") {
    const FrequencyNoise fit{1e5, 1e10};  // 2e5 at 100 kHz, 1.1e5 at 1 MHz
    const std::vector<double> frequency = {1e3, 1e5, 1e6, 1e7, 1e8, 1e9};
    std::vector<double> density = {1e9, 2e5, 1.1e5, 1.01e5, 1e5, 1e8};
    check::near(covering_factor(fit, frequency, density, 1e5, 1.26e8), 1, 1e-12, "already covered in the band");
    density[2] = 1.65e5;  // a bump at 1 MHz, 1.5 times the fit
    check::near(covering_factor(fit, frequency, density, 1e5, 1.26e8), 1.5, 1e-9, "raised by the bump");
    density[2] = 0.5e5;
    check::near(covering_factor(fit, frequency, density, 1e5, 1.26e8), 1, 1e-12, "a dip lowers nothing");
    check::throws([&] { covering_factor(fit, frequency, density, 2e9, 3e9); }, "nothing in the band");
    density[3] = std::nan("");
    check::throws([&] { covering_factor(fit, frequency, density, 1e5, 1.26e8); }, "nan density");
    check::throws([&] { covering_factor(FrequencyNoise{0, 1e10}, frequency, {1, 1, 1, 1, 1, 1}, 1e5, 1.26e8); },
                  "no white floor");
}

TEST_CASE("pump noise inside the loop is N^2 (2 pi / Icp)^2 times its duty") {
    Parameters p = silent();
    p.pump_noise = {{1, 1e-24, 0}, {255, 1e-24, 0}};
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    const double expected = 256 * std::pow(2 * pi / 64e-6, 2) * 1e-24 * 40e-12 * 250e6;
    check::near(output_phase_noise(p, codes, 100e3).pump, expected, 0.02 * expected, "pump noise at 100 kHz");
}

namespace {

// Pump noise measured at 8, 16, 64 and 255, as the code squared, as a mirror
// chain gives
Parameters measured_pump() {
    Parameters p = silent();
    p.pump_noise.clear();
    for (const int code : {8, 16, 64, 255}) p.pump_noise.push_back({code, 1e-28 * code * code, 1e-26 * code * code});
    return p;
}

}  // namespace

TEST_CASE("pump noise between two measured codes follows them on log-log axes, in either direction") {
    const Parameters p = measured_pump();
    const PumpNoisePoint twelve = pump_noise_at(p, 12);
    check::near(twelve.white_a2_per_hz, 1e-28 * 144, 1e-6 * 1e-28 * 144, "white at 12, between 8 and 16");
    check::near(twelve.flicker_a2, 1.44e-24, 1e-6 * 1.44e-24, "flicker at 12");
    check::near(pump_noise_at(p, 64).white_a2_per_hz, 1e-28 * 4096, 1e-30, "a measured code as measured");
    check::near(pump_noise_at(p, 100).white_a2_per_hz, 1e-24, 1e-6 * 1e-24, "white at 100, between 64 and 255");

    // Falling with the code, as a pump dominated by a fixed source could
    Parameters falling = p;
    falling.pump_noise = {{8, 4e-24, 0}, {32, 1e-24, 0}};
    check::near(pump_noise_at(falling, 16).white_a2_per_hz, 2e-24, 1e-30, "falling white at 16");
    check::near(pump_noise_at(falling, 16).flicker_a2, 0, 1e-40, "no flicker");
    check::near(pump_noise_at(p, 0).white_a2_per_hz, 0, 0, "code 0 carries none");
}

TEST_CASE("a pump code outside the measured codes, or a table not characterised, is refused") {
    const Parameters p = measured_pump();
    check::throws([&] { pump_noise_at(p, 7); }, "code 7 below the table");
    check::throws([&] { pump_noise_at(p, 256); }, "code 256 above it");
    check::throws([&] { output_phase_noise(p, LoopCodes{16, 8, 128, 128, 4, 1}, 1e6); }, "the estimate at code 4");
    Parameters empty = p;
    empty.pump_noise.clear();
    check::throws([&] { pump_noise_at(empty, 64); }, "empty table");
    check::throws([&] { estimate_jitter(empty, LoopCodes{16, 8, 128, 128, 64, 1}); }, "estimate without pump noise");
    Parameters no_reference = p;
    no_reference.reference_path_s2_per_hz = 0;
    check::throws([&] { estimate_jitter(no_reference, LoopCodes{16, 8, 128, 128, 64, 1}); }, "estimate without the reference path");
}

TEST_CASE("a garbled, unordered or single-code pump noise table is refused") {
    const std::string good = to_text(measured_pump());
    check::require(from_text(good).pump_noise.size() == 4, "the table reads back");
    check::near(from_text(good).pump_noise[2].white_a2_per_hz, 1e-28 * 4096, 1e-36, "a value reads back");
    auto with_row = [&](const std::string& row, const std::string& replacement) {
        std::string text = good;
        const auto at = text.find(row);
        text.replace(at, text.find('\n', at) - at, replacement);
        return text;
    };
    check::throws([&] { from_text(with_row("pump_noise[1]", "pump_noise[1] 16 x 1e-21")); }, "a word for a number");
    check::throws([&] { from_text(with_row("pump_noise[1]", "pump_noise[1] 16 2.56e-26")); }, "two numbers");
    check::throws([&] { from_text(with_row("pump_noise[1]", "pump_noise[1] 16.5 2.56e-26 1e-21")); }, "a code that is not whole");
    check::throws([&] { from_text(with_row("pump_noise[1]", "pump_noise[1] 4 2.56e-26 1e-21")); }, "codes out of order");
    check::throws([&] { from_text(with_row("pump_noise[2]", "pump_noise[2] 64 nan 1e-21")); }, "not finite");
    check::throws([&] { from_text(with_row("pump_noise[2]", "pump_noise[2] 64 0 1e-21")); }, "no white floor");
    check::throws([&] { from_text(with_row("pump_noise[2]", "pump_noise[2] 64 1e-24 -1e-21")); }, "negative flicker");
    Parameters single = measured_pump();
    single.pump_noise.resize(1);
    check::throws([&] { validate(single); }, "one code");
}

TEST_CASE("the estimate takes each code's own pump noise, not one code's over Icp squared") {
    // White as the code squared gives the same pump phase noise at every code
    const Parameters p = measured_pump();
    const double at12 = output_phase_noise(p, LoopCodes{16, 8, 128, 128, 12, 1}, 1e6).pump;
    const double at64 = output_phase_noise(p, LoopCodes{16, 8, 128, 128, 64, 1}, 1e6).pump;
    const LoopCodes twelve{16, 8, 128, 128, 12, 1}, sixty_four{16, 8, 128, 128, 64, 1};
    auto tracking = [&](const LoopCodes& codes) {
        const Complex g = open_loop_gain(p, codes, 1e6);
        const double gain = std::hypot(g.real, g.imag);
        const double real = 1 + g.real;
        return gain * gain / (real * real + g.imag * g.imag);
    };
    check::near(at12 / tracking(twelve), at64 / tracking(sixty_four), 0.01 * at64 / tracking(sixty_four),
                "the same inside the loop at 12 and 64");
    const double scaled = 256 * std::pow(2 * pi / 12e-6, 2) * 1e-28 * 4096 * 40e-12 * 250e6 * tracking(twelve);
    check::require(scaled > 20 * at12, "code 64's noise over 12's current squared would read 28 times higher");
}

TEST_CASE("the estimate's sources add in power to the total, with the ring's bias part inside the ring") {
    Parameters p = measured_pump();
    p.ring_white_a2_per_hz = 1e-23;
    p.ring_fm_white_hz2_per_hz = 2e5;
    p.reference_path_s2_per_hz = 1e-33;
    p.reference_path_flicker_s2 = 1e-27;
    p.temperature_c = 25;
    const JitterEstimate e = estimate_jitter(p, LoopCodes{16, 8, 128, 128, 64, 1});
    const double sum = e.ring_ps * e.ring_ps + e.pump_ps * e.pump_ps + e.resistor_ps * e.resistor_ps +
                       e.reference_ps * e.reference_ps;
    check::near(sum, e.total_ps * e.total_ps, 1e-9 * sum, "sum in power");
    check::require(e.ring_bias_ps > 0 && e.ring_bias_ps < e.ring_ps, "the bias part lies inside the ring's");
    check::require(e.pump_ps > 0 && e.resistor_ps > 0 && e.reference_ps > 0, "every source counts");
}

TEST_CASE("reference timing noise reaches the output as (2 pi f_out)^2 S_t inside the loop") {
    Parameters p = silent();
    p.reference_path_s2_per_hz = 1e-33;
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    const double expected = std::pow(2 * pi * 4e9, 2) * 1e-33;
    check::near(output_phase_noise(p, codes, 100e3).reference, expected, 0.02 * expected, "reference noise");

    // Its flicker adds S / f, equal to the white part at 1 MHz here
    p.reference_path_flicker_s2 = 1e-27;
    check::near(output_phase_noise(p, codes, 100e3).reference, 11 * expected, 0.2 * expected, "ten times the white at 100 kHz");
}

TEST_CASE("ripple wander is a / (2 pi f) open loop, 16 ps at 0.1 % and 10 MHz") {
    const Parameters p = testing::first_cut();
    const double open = ripple_wander_rms_s(p, LoopCodes{16, 8, 128, 128, 0, 1}, 0.01, 10e6) * std::sqrt(2.0);
    check::near(open, 0.001 / (2 * pi * 10e6), 1e-15, "open-loop amplitude");
    const double closed = ripple_wander_rms_s(p, LoopCodes{16, 8, 128, 128, 64, 1}, 0.01, 10e6) * std::sqrt(2.0);
    check::require(closed > 0.5 * open && closed < 2 * open, "closed loop near fc stays within 2x");
    check::near(ripple_wander_rms_s(p, LoopCodes{16, 8, 128, 128, 0, 1}, 0.02, 10e6), 2 * open / std::sqrt(2.0), 1e-15,
                "twice the ripple, twice the wander");
}

TEST_CASE("every code inside a bound meets the window at every corner, N and passive crossing of its class") {
    const auto corners = three_corners();
    const BoundTable table = bound_table(corners, Window{});
    const int speed = speed_class(corners[0]);
    std::vector<Parameters> crossed;
    for (const auto& corner : corners)
        for (double r : {0.8, 1.0, 1.2})
            for (double c : {0.8, 1.0, 1.2}) {
                Parameters member = with_passives(corner, r, c);
                if (speed_class(member) == speed) crossed.push_back(member);
            }
    check::require(crossed.size() >= 9, "the class holds the nominal passives of each corner");
    int nonempty = 0;
    for (int zeta = 0; zeta < damping_codes; ++zeta) {
        const Bound& bound = table[zeta][speed];
        if (bound.empty()) continue;
        ++nonempty;
        for (int icp16 : {bound.icp16_min, bound.icp16_max})
            for (int gain : {bound.gain_min, bound.gain_max})
                check::require(code_figures(crossed, zeta, icp16, gain, table.pump_scale).meets(Window{}),
                               "corner of the bound at zeta " + std::to_string(zeta) + " meets the window");
        // One code past the largest pump end fails somewhere
        if (bound.icp16_max < 255)
            check::require(!code_figures(crossed, zeta, bound.icp16_max + 1, bound.gain_max, table.pump_scale).meets(Window{}) ||
                               !code_figures(crossed, zeta, bound.icp16_max + 1, bound.gain_min, table.pump_scale).meets(Window{}) ||
                               bound.gain_max - bound.gain_min < 255,
                           "the bound is not trivially extendable");
        const CodeFigures inside = bounded_figures(corners[1], table, zeta);
        check::require(inside.phase_margin_min_deg >= 45 && inside.bandwidth_min_hz >= 5e6 &&
                           inside.bandwidth_max_hz <= 12e6,
                       "bounded figures at ss meet the window");
    }
    check::require(nonempty >= 1, "at least one damping code has codes");
}

TEST_CASE("a window no loop can meet gives empty sets with MIN above MAX") {
    Window impossible;
    impossible.phase_margin_min_deg = 60;  // above the 57.8 deg peak at b = 12
    const BoundTable table = bound_table({testing::first_cut()}, impossible);
    for (int zeta = 0; zeta < damping_codes; ++zeta)
        for (int speed = 0; speed < 4; ++speed) {
            check::require(table[zeta][speed].empty(), "empty set");
            check::require(table[zeta][speed].icp16_min > table[zeta][speed].icp16_max, "MIN > MAX");
        }
}

TEST_CASE("the bound include reads back and refuses a garbled table") {
    BoundTable table;
    table[2][1] = Bound{30, 90, 40, 200};
    const std::string text = bounds_include(table, "a test");
    check::require(text.find("localparam logic [7:0] BOUND_ICP16_MIN [4][4] = ") != std::string::npos, "declaration");
    const BoundTable back = parse_bounds_include(text);
    check::require(back[2][1].icp16_min == 30 && back[2][1].icp16_max == 90 && back[2][1].gain_min == 40 &&
                       back[2][1].gain_max == 200,
                   "entry [2][1]");
    check::require(back[0][0].empty() && back[3][3].empty(), "empty sets stay empty");
    std::string short_table = text;
    short_table.replace(short_table.find("8'd30"), 6, "");
    check::throws([&] { parse_bounds_include(short_table); }, "fifteen values");
    check::throws([&] { parse_bounds_include("// nothing\n"); }, "no table");
}

TEST_CASE("the include carries the pump scale and refuses a table without one or with a scale of 0") {
    BoundTable table;
    table.pump_scale = PumpScale{91, 105, 117, 123, 128};
    const std::string text = bounds_include(table, "a test");
    check::require(text.find("localparam logic [7:0] PUMP_SCALE [4] = '{8'd91, 8'd105, 8'd117, 8'd123};") != std::string::npos,
                   "PUMP_SCALE line, got\n" + text);
    const BoundTable back = parse_bounds_include(text);
    check::require(back.pump_scale == table.pump_scale, "scale reads back");
    const std::string named = bounds_include(table, "a generator from:\n  tt.txt (run a)\n  ss.txt (run b)");
    std::istringstream lines(named);
    for (std::string line; std::getline(lines, line);)
        check::require(line.rfind("// ", 0) == 0 || line.rfind("localparam ", 0) == 0, "comment or declaration: " + line);
    check::require(named.find("//   ss.txt (run b)") != std::string::npos, "each run on its own comment line");
    std::string missing = text.substr(0, text.find("localparam logic [7:0] PUMP_SCALE"));
    check::throws([&] { parse_bounds_include(missing); }, "no PUMP_SCALE");
    std::string zero = text;
    zero.replace(zero.find("8'd105"), 6, "8'd0");
    check::throws([&] { parse_bounds_include(zero); }, "scale 0");
    std::string three = text;
    three.replace(three.find("8'd105, "), 8, "");
    check::throws([&] { parse_bounds_include(three); }, "three scales");
}

TEST_CASE("the pump scale is (N/16)^(1/a) for a tuning f ~ I^a, and N/16 for a linear one") {
    for (const double power : {1.0, 2.0}) {
        Parameters p = testing::first_cut();
        p.ring_tuning.clear();
        for (double current = 50e-6; current < 800e-6; current *= 1.2)
            p.ring_tuning.push_back({current, 4e9 * std::pow(current / 200e-6, power)});
        const PumpScale scale = kvco_pump_scale({p});
        for (int ratio = 8; ratio <= 16; ratio += 2) {
            const int expected = static_cast<int>(std::lround(128 * std::pow(ratio / 16.0, 1 / power)));
            check::require(scale[(ratio - 8) / 2] == expected, "a = " + std::to_string(power) + ", N = " +
                                                                    std::to_string(ratio) + ": " +
                                                                    std::to_string(scale[(ratio - 8) / 2]) +
                                                                    " against " + std::to_string(expected));
        }
    }
    check::require(kvco_pump_scale({testing::first_cut()})[0] < ratio_pump_scale[0],
                   "the first cut's tuning (a = 0.9) has Kvco higher at 2 GHz, so the pump there falls below N / 16");
    check::throws([&] { kvco_pump_scale({}); }, "no corner");
}

TEST_CASE("with the Kvco scale the bandwidth is the same at every N, and the geometric mean takes two corners") {
    Parameters steep = testing::first_cut();
    steep.ring_tuning.clear();
    for (double current = 50e-6; current < 800e-6; current *= 1.2)
        steep.ring_tuning.push_back({current, 4e9 * std::pow(current / 200e-6, 1.8)});
    const PumpScale scale = kvco_pump_scale({steep});
    const auto at = [&](const Parameters& p, int ratio, const PumpScale& s) {
        return linearise(p, LoopCodes{ratio, 8, 128, 128, pump_code(100, ratio, s), 1}).bandwidth_hz;
    };
    const double at16 = at(steep, 16, scale);
    for (int ratio = 8; ratio < 16; ratio += 2)
        check::near(at(steep, ratio, scale) / at16, 1, 0.03, "fc at N = " + std::to_string(ratio) + " over fc at 16");
    check::require(at(steep, 8, ratio_pump_scale) < 0.8 * at16, "the N / 16 rule loses fc at N = 8");

    // Two tunings, one linear: the scale lies between their own scales, in either order
    const Parameters linear = [] {
        Parameters p = testing::first_cut();
        p.ring_tuning.clear();
        for (double current = 50e-6; current < 800e-6; current *= 1.2)
            p.ring_tuning.push_back({current, 4e9 * current / 200e-6});
        return p;
    }();
    const PumpScale both = kvco_pump_scale({steep, linear}), reversed = kvco_pump_scale({linear, steep});
    check::require(both == reversed, "order of corners does not matter");
    check::require(both[0] > ratio_pump_scale[0] && both[0] < scale[0], "N = 8 between the two");
}

TEST_CASE("pump code rounds icp16 * scale / 128, holds 255 and refuses an odd or out-of-range N") {
    const PumpScale scale{91, 105, 117, 123, 128};
    check::require(pump_code(64, 8, scale) == 46, "64 * 91 / 128 = 45.5 rounds up");
    check::require(pump_code(100, 14, scale) == 96, "100 * 123 / 128 = 96.1");
    check::require(pump_code(200, 16, scale) == 200, "128 is unity");
    check::require(pump_code(255, 8, PumpScale{255, 255, 255, 255, 128}) == 255, "held at 255");
    check::throws([&] { pump_code(64, 9, scale); }, "odd N");
    check::throws([&] { pump_code(64, 18, scale); }, "N over 16");
}

TEST_CASE("speed class follows the band found at 4 GHz") {
    Parameters p = testing::first_cut();
    check::require(band_at_16(p) == 8, "band 8 at the first cut, got " + std::to_string(band_at_16(p)));
    check::require(speed_class(p) == 2, "class 2");
    for (auto& current : p.band_current_a) current *= 1.09 * 1.09 * 1.09 * 1.09;  // a faster corner needs lower bands
    check::require(band_at_16(p) == 4 && speed_class(p) == 1,
                   "four bands lower at a corner four bands faster, got " + std::to_string(band_at_16(p)));
}

TEST_CASE("code figures take the worst corner whichever order the corners come in") {
    const auto corners = three_corners();
    const PumpScale& scale = ratio_pump_scale;
    const CodeFigures forward = code_figures({corners[1], corners[2]}, 1, 50, 150, scale);
    const CodeFigures backward = code_figures({corners[2], corners[1]}, 1, 50, 150, scale);
    const CodeFigures slow = code_figures({corners[1]}, 1, 50, 150, scale);
    const CodeFigures fast = code_figures({corners[2]}, 1, 50, 150, scale);
    check::require(slow.bandwidth_min_hz < fast.bandwidth_min_hz, "the slow corner has the lower bandwidth");
    for (const CodeFigures& both : {forward, backward}) {
        check::near(both.bandwidth_min_hz, slow.bandwidth_min_hz, 1, "least bandwidth from the slow corner");
        check::near(both.bandwidth_max_hz, fast.bandwidth_max_hz, 1, "greatest bandwidth from the fast corner");
        check::near(both.phase_margin_min_deg, std::min(slow.phase_margin_min_deg, fast.phase_margin_min_deg), 1e-9,
                    "least margin");
    }
}

TEST_CASE("corners taken as they stand bound only themselves, and allow every code that derived crossings allow") {
    const auto corners = three_corners();
    const BoundTable given = bound_table(corners, Window{}, false);
    const int speed = speed_class(corners[0]);
    for (int zeta = 0; zeta < damping_codes; ++zeta) {
        const Bound& bound = given[zeta][speed];
        if (bound.empty()) continue;
        for (int icp16 : {bound.icp16_min, bound.icp16_max})
            for (int gain : {bound.gain_min, bound.gain_max})
                check::require(code_figures(corners, zeta, icp16, gain, given.pump_scale).meets(Window{}),
                               "corner code meets the window at the given corners");
    }

    // The derived crossings add members, so they can only take codes away
    std::vector<Parameters> derived;
    for (const auto& corner : corners)
        for (double r : {0.8, 1.0, 1.2})
            for (double c : {0.8, 1.0, 1.2}) {
                Parameters member = at_passives(corner, r, c);
                if (speed_class(member) == speed) derived.push_back(member);
            }
    const CodeMap as_given = code_map(corners, 1, Window{}, given.pump_scale);
    const CodeMap crossed = code_map(derived, 1, Window{}, given.pump_scale);
    int only_given = 0;
    for (int icp16 = 0; icp16 < dac_codes; ++icp16)
        for (int gain = 0; gain < dac_codes; ++gain) {
            check::require(!crossed.allowed[icp16][gain] || as_given.allowed[icp16][gain],
                           "a code allowed with the crossings is allowed without them");
            if (as_given.allowed[icp16][gain] && !crossed.allowed[icp16][gain]) ++only_given;
        }
    check::require(only_given > 0, "dropping the derived crossings allows more codes");
}

namespace {

// Allowed codes where icp16 * gain lies in [low, high], the log strength their product
CodeMap product_band(double low, double high, int least_gain = 1, int least_icp16 = 1) {
    CodeMap map;
    map.allowed.assign(dac_codes, std::vector<char>(dac_codes, 0));
    map.log_strength.assign(dac_codes, std::vector<double>(dac_codes, -1e300));
    for (int icp16 = 1; icp16 < dac_codes; ++icp16)
        for (int gain = 1; gain < dac_codes; ++gain) {
            const double product = static_cast<double>(icp16) * gain;
            map.log_strength[icp16][gain] = std::log(product);
            map.allowed[icp16][gain] = product >= low && product <= high && gain >= least_gain && icp16 >= least_icp16;
        }
    return map;
}

// A code of the first-cut corner at zeta 1 whose least bandwidth over N lies
// just above 5 MHz, with margin to spare
struct EdgeCode {
    int icp16 = -1, gain = -1;
};

EdgeCode code_near_low_bandwidth(const Parameters& corner) {
    for (int icp16 = 20; icp16 < dac_codes; ++icp16)
        for (int gain = 0; gain < dac_codes; ++gain) {
            const CodeFigures figures = code_figures({corner}, 1, icp16, gain, ratio_pump_scale);
            if (figures.bandwidth_min_hz >= 5.0e6 && figures.bandwidth_min_hz < 5.05e6 &&
                figures.phase_margin_min_deg > 46 && figures.bandwidth_max_hz < 11e6)
                return {icp16, gain};
        }
    return {};
}

}  // namespace

TEST_CASE("the kept set has the most pump current, then the least gain, and the widest span less one step") {
    // Codes with 4000 <= icp16 * gain <= 10000: the widest span is 2.5, and
    // 255 * 16 = 4080 to 255 * 38 = 9690 keeps 2.375 of it, over 2.5 / 1.06
    const Bound bound = chosen_bound(product_band(4000, 10000));
    check::require(bound.icp16_min == 255 && bound.icp16_max == 255 && bound.gain_min == 16 && bound.gain_max == 38,
                   "icp16 " + std::to_string(bound.icp16_min) + ".." + std::to_string(bound.icp16_max) + ", gain " +
                       std::to_string(bound.gain_min) + ".." + std::to_string(bound.gain_max) +
                       ", expected 255..255 and 16..38");
}

TEST_CASE("with the low gains taken away the kept set spans the pump codes instead") {
    // Gains from 100 only: 42 * 100 = 4200 to 100 * 100 = 10000 spans 2.38,
    // and 43 * 100 would leave 2.33, under 2.5 / 1.06
    const Bound bound = chosen_bound(product_band(4000, 10000, 100));
    check::require(bound.icp16_min == 42 && bound.icp16_max == 100 && bound.gain_min == 100 && bound.gain_max == 100,
                   "icp16 " + std::to_string(bound.icp16_min) + ".." + std::to_string(bound.icp16_max) + ", gain " +
                       std::to_string(bound.gain_min) + ".." + std::to_string(bound.gain_max) +
                       ", expected 42..100 and 100..100");
    check::require(chosen_bound(product_band(20000, 10000)).empty(), "no allowed code gives an empty set");
}

TEST_CASE("the shared pump range has the highest lowest code at which every set keeps the least room") {
    // Alone, the full band shares 255 with gains 16 to 39. With gains from
    // 100 only, a run over icp16 66 to 100 spans 100 * 100 / (66 * 100) =
    // 1.52, while 67 leaves 1.49, under a room of 1.5; the full band then
    // runs 61 to 100 over it
    const PumpRange alone = shared_pump_range({product_band(4000, 10000)});
    check::require(alone.low == 255 && alone.high == 255, "one set alone shares 255");
    for (const auto& maps : {std::vector<CodeMap>{product_band(4000, 10000), product_band(4000, 10000, 100)},
                             std::vector<CodeMap>{product_band(4000, 10000, 100), product_band(4000, 10000)}}) {
        const PumpRange shared = shared_pump_range(maps, 1.5);
        check::require(shared.low == 66 && shared.high == 100,
                       "two sets share 66 to 100, got " + std::to_string(shared.low) + " to " + std::to_string(shared.high));
        // Check the default room of 1.45: 68 spans 1.47, 69 leaves 1.449
        const PumpRange by_default = shared_pump_range(maps);
        check::require(by_default.low == 68 && by_default.high == 100, "with the default room two sets share 68 to 100, got " +
                                                                            std::to_string(by_default.low) + " to " +
                                                                            std::to_string(by_default.high));
    }
    const PumpRange none = shared_pump_range({product_band(4000, 10000, 100), product_band(4000, 10000, 1, 200)});
    check::require(none.low == -1 && none.high == -1, "sets with no code in common share none");
    const PumpRange skip = shared_pump_range({product_band(20000, 10000), product_band(9000, 10000), product_band(4000, 10000)});
    check::require(skip.low == 255, "a set with no code or too little room does not hold the others back");
    check::throws([] { shared_pump_range({product_band(4000, 10000)}, 0.5); }, "a least room under 1");
}

TEST_CASE("every set of a table takes the shared pump range, and its corners meet the guarded window") {
    const auto corners = three_corners();
    const Window window = guarded(Window{}, GuardBand{});
    const BoundTable table = bound_table(corners, window, false);
    const int speed = speed_class(corners[0]);
    int low = -1, high = -1, nonempty = 0;
    for (int zeta = 0; zeta < damping_codes; ++zeta) {
        const Bound& bound = table[zeta][speed];
        if (bound.empty()) continue;
        ++nonempty;
        if (low < 0) low = bound.icp16_min, high = bound.icp16_max;
        check::require(bound.icp16_min == low && bound.icp16_max == high, "the same pump codes in every set");
        for (int icp16 : {low, high})
            for (int gain : {bound.gain_min, bound.gain_max})
                check::require(code_figures(corners, zeta, icp16, gain, table.pump_scale).meets(window),
                               "corner code " + std::to_string(icp16) + ", " + std::to_string(gain) + " at zeta " +
                                   std::to_string(zeta));
    }
    check::require(nonempty >= 2, "two damping codes or more hold codes");
}

TEST_CASE("the guard band cuts a code that lies just inside the bandwidth limit") {
    const Parameters corner = testing::first_cut();
    const EdgeCode code = code_near_low_bandwidth(corner);
    check::require(code.icp16 >= 0, "a code just above 5 MHz exists");
    const CodeMap plain = code_map({corner}, 1, Window{}, ratio_pump_scale);
    const CodeMap guard = code_map({corner}, 1, guarded(Window{}, GuardBand{}), ratio_pump_scale);
    check::require(plain.allowed[code.icp16][code.gain], "allowed without a guard band");
    check::require(!guard.allowed[code.icp16][code.gain], "cut by 2 % of fc");
    const Window window = guarded(Window{}, GuardBand{0.5, 0.02});
    check::near(window.phase_margin_min_deg, 45.5, 1e-12, "margin limit");
    check::near(window.bandwidth_min_hz, 5.1e6, 1e-3, "low bandwidth limit");
    check::near(window.bandwidth_max_hz, 11.76e6, 1e-3, "high bandwidth limit");
}

TEST_CASE("the guard band is twice the largest spread on each axis, never under its floor") {
    const GuardBand wide = guard_from_spread({{0.1, 0.005}, {0.4, 0.015}});
    check::near(wide.margin_deg, 0.8, 1e-12, "margin from the second pair");
    check::near(wide.bandwidth_fraction, 0.03, 1e-12, "bandwidth from the second pair");
    const GuardBand wide_reversed = guard_from_spread({{0.4, 0.015}, {0.1, 0.005}});
    check::near(wide_reversed.margin_deg, 0.8, 1e-12, "margin, pairs reversed");
    check::near(wide_reversed.bandwidth_fraction, 0.03, 1e-12, "bandwidth, pairs reversed");
    const GuardBand floor = guard_from_spread({{0.1, 0.003}});
    check::near(floor.margin_deg, 0.5, 1e-12, "margin floor");
    check::near(floor.bandwidth_fraction, 0.02, 1e-12, "bandwidth floor");
}

TEST_CASE("a characterisation with 3 % more oscillator gain spreads the bandwidth by about 3 %") {
    const Parameters corner = testing::first_cut();
    Parameters faster = corner;
    for (auto& conductance : faster.gain_transconductance_a_per_v) conductance *= 1.03;
    const BoundTable table = bound_table({corner}, guarded(Window{}, GuardBand{}), false);
    const GuardBand spread = figure_spread(corner, faster, table);
    check::require(spread.bandwidth_fraction > 0.02 && spread.bandwidth_fraction < 0.04,
                   "bandwidth spread " + check::format(spread.bandwidth_fraction));
    const GuardBand same = figure_spread(corner, corner, table);
    check::near(same.margin_deg, 0, 1e-12, "no spread in margin against itself");
    check::near(same.bandwidth_fraction, 0, 1e-12, "no spread in bandwidth against itself");
}

TEST_CASE("refused inputs: a negative or garbled guard, a spread with nothing to compare, a broken code map") {
    check::throws([] { guarded(Window{}, GuardBand{-0.1, 0.02}); }, "negative margin guard");
    check::throws([] { guarded(Window{}, GuardBand{0.5, 0.6}); }, "guard over half the bandwidth");
    check::throws([] { guard_from_spread({{NAN, 0.01}}); }, "spread that is not a number");
    check::throws([] { guard_from_spread({{0.1, -0.01}}); }, "negative spread");
    const Parameters corner = testing::first_cut();
    check::throws([&] { figure_spread(corner, corner, BoundTable{}); }, "a table with every set empty");
    check::throws([] { chosen_bound(CodeMap{}); }, "empty code map");
    CodeMap uneven = product_band(4000, 10000);
    uneven.log_strength.pop_back();
    check::throws([&] { chosen_bound(uneven); }, "tables of unequal size");
}

TEST_CASE("the ring's noise near multiples of the reference is its free-running noise, without the sampled gain's poles") {
    Parameters p = silent();
    p.ring_white_a2_per_hz = 1e-23;
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    for (const double f : {249e6, 250e6 * (1 + 1e-9), 500e6 * (1 + 1e-9)}) {
        const double open = ring_open_loop_noise(p, 4e9, f);
        check::near(output_phase_noise(p, codes, f).ring, open, 0.05 * open, "ring at " + check::format(f * 1e-6) + " MHz");
    }

    // Inside the loop the sampled transfers are those of the continuous loop
    const double low = output_phase_noise(p, codes, 100e3).ring;
    check::require(low < 1e-3 * ring_open_loop_noise(p, 4e9, 100e3), "held by the loop at 100 kHz");
}
