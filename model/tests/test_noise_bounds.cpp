// Noise and bound table tests
#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "analysis.hpp"
#include "first_cut.hpp"

using namespace pll::model;

namespace {

constexpr double pi = 3.14159265358979323846;

Parameters silent() {
    Parameters p = fixtures::first_cut();
    p.ring_white_a2_per_hz = 1e-40;
    p.ring_flicker_a2 = 0;
    p.pump_noise = {{1, 1e-60, 0}, {255, 1e-60, 0}};
    p.reference_path_s2_per_hz = 1e-60;
    p.temperature_c = -273.15;  // no resistor noise
    return p;
}

// Corners 10 % slower and faster than the first cut in loop gain
std::vector<Parameters> three_corners() {
    Parameters tt = fixtures::first_cut(), ss = tt, ff = tt;
    ss.corner = "ss";
    ff.corner = "ff";
    for (auto& g : ss.gain_transconductance_a_per_v) g *= 0.9;
    for (auto& g : ff.gain_transconductance_a_per_v) g *= 1.1;
    return {tt, ss, ff};
}

}  // namespace

TEST(NoiseBounds, RingNoiseFollowsTheISFFormulaAboveTheLoopAndIsHeldBelowIt) {
    Parameters p = silent();
    p.ring_white_a2_per_hz = 1e-23;
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    const double f = 120e6;
    const double open = 3 * 0.09 * 1e-23 / (1.4e-15 * 1.4e-15 * std::pow(2 * pi * f, 2));
    ASSERT_NEAR(ring_open_loop_noise(p, 4e9, f), open, 1e-6 * open) << "open-loop ring noise";
    const double closed = output_phase_noise(p, codes, f).ring;
    ASSERT_TRUE(closed > 0.5 * open && closed < 2 * open) << "near the open-loop noise well above fc";
    ASSERT_TRUE(output_phase_noise(p, codes, 100e3).ring < 1e-3 * ring_open_loop_noise(p, 4e9, 100e3))
        << "held by the loop well below fc";
    ASSERT_NEAR(ring_open_loop_noise(p, 2e9, f), open / 4, 1e-6 * open) << "scales as the square of the frequency";
}

TEST(NoiseBounds, AnOpenLoopIntegratesWhiteRingNoiseAsA1F11F2) {
    Parameters p = silent();
    p.ring_white_a2_per_hz = 1e-23;
    const LoopCodes codes{16, 8, 128, 128, 0, 1};  // pump off, loop open
    const double a = 3 * 0.09 * 1e-23 / (1.4e-15 * 1.4e-15 * 4 * pi * pi);
    const double expected = std::sqrt(a * (1 / 1e6 - 1 / 125e6)) / (2 * pi * 4e9) * 1e12;
    const JitterEstimate estimate = estimate_jitter(p, codes, 1e6, 125e6);
    ASSERT_NEAR(estimate.ring_ps, expected, 0.01 * expected) << "ring jitter";
    ASSERT_NEAR(estimate.total_ps, expected, 0.01 * expected) << "total jitter";
}

TEST(NoiseBounds, BiasNoiseIsAFrequencyNoiseOfTheWholeRingSFF2WhateverTheStageCountOrISF) {
    Parameters p = silent();
    p.ring_noise_frequency_hz = 4e9;
    p.ring_fm_white_hz2_per_hz = 1e6;
    const double f = 1e6;
    ASSERT_NEAR(ring_open_loop_noise(p, 4e9, f), 1e6 / (f * f), 1e-6 * 1e6 / (f * f)) << "1 Hz^2/Hz over f^2";
    ASSERT_NEAR(ring_open_loop_noise(p, 2e9, f), 0.25e6 / (f * f), 1e-6 * 1e6 / (f * f))
        << "relative noise at half the frequency";

    // Shared gates move every stage at once, so neither the stage count nor the ISF enters
    Parameters more = p;
    more.ring_stages = 6;
    more.ring_isf_rms = 3 * p.ring_isf_rms;
    more.ring_isf_dc = 0;
    ASSERT_NEAR(ring_open_loop_noise(more, 4e9, f), ring_open_loop_noise(p, 4e9, f), 1e-20) << "no stage or ISF weight";

    // Flicker of the bias is not held back by a small ISF mean
    p.ring_fm_white_hz2_per_hz = 0;
    p.ring_fm_flicker_hz2 = 1e12;
    p.ring_isf_dc = 0;
    ASSERT_NEAR(ring_open_loop_noise(p, 4e9, 1e5), 1e12 / 1e15, 1e-9) << "flicker over f^3 with a zero ISF mean";
    ASSERT_NEAR(ring_open_loop_noise(p, 4e9, 1e6), 1e12 / 1e18, 1e-12) << "a decade up, 30 dB down";
}

TEST(NoiseBounds, AnOpenLoopIntegratesBiasFrequencyNoiseAsA1F11F2B1F121F222) {
    Parameters p = silent();
    p.ring_noise_frequency_hz = 4e9;
    p.ring_fm_white_hz2_per_hz = 2e5;
    p.ring_fm_flicker_hz2 = 3e10;
    const LoopCodes codes{16, 8, 128, 128, 0, 1};  // pump off, loop open
    const double phase = 2e5 * (1 / 1e6 - 1 / 125e6) + 3e10 / 2 * (1 / 1e12 - 1 / (125e6 * 125e6));
    const double expected = std::sqrt(phase) / (2 * pi * 4e9) * 1e12;
    const JitterEstimate estimate = estimate_jitter(p, codes, 1e6, 125e6);
    ASSERT_NEAR(estimate.ring_ps, expected, 0.01 * expected) << "ring jitter";

    // The bias adds to the node noise in power
    Parameters both = p;
    both.ring_white_a2_per_hz = 1e-23;
    const double node = estimate_jitter(both, codes, 1e6, 125e6).ring_ps;
    both.ring_fm_white_hz2_per_hz = both.ring_fm_flicker_hz2 = 0;
    const double node_alone = estimate_jitter(both, codes, 1e6, 125e6).ring_ps;
    ASSERT_NEAR(node * node, expected * expected + node_alone * node_alone, 0.01 * node * node) << "sum in power";
}

TEST(NoiseBounds, ANegativeBiasNoiseIsRefused) {
    Parameters p = fixtures::first_cut();
    p.ring_fm_white_hz2_per_hz = -1;
    ASSERT_THROW(validate(p), std::exception) << "negative white";
    p.ring_fm_white_hz2_per_hz = 0;
    p.ring_fm_flicker_hz2 = -1;
    ASSERT_THROW(validate(p), std::exception) << "negative flicker";
}

namespace {

// 32 ISF samples of gamma = offset + cos(2 pi phase)
std::vector<IsfSample> cosine_isf(double offset) {
    std::vector<IsfSample> isf;
    for (int k = 0; k < 32; ++k) isf.push_back({k / 32.0, offset + std::cos(2 * pi * k / 32.0)});
    return isf;
}

}  // namespace

TEST(NoiseBounds, NodeNoiseACosineISFOnFlatWhiteNoiseGivesRms1Sqrt2AndAnOffsetOneSqrtA212) {
    const std::vector<NodeNoisePoint> flat(8, NodeNoisePoint{1e-22, 1e-16, 0});
    NodeNoise noise = weigh_node_noise(cosine_isf(0), flat);
    ASSERT_NEAR(noise.isf_rms, 1 / std::sqrt(2.0), 1e-3) << "rms of a cosine";
    ASSERT_NEAR(noise.isf_dc, 0, 1e-9) << "mean of a cosine on one side";
    ASSERT_NEAR(noise.white, 1e-22, 1e-28) << "mean white";
    noise = weigh_node_noise(cosine_isf(0.5), flat);
    ASSERT_NEAR(noise.isf_rms, std::sqrt(0.25 + 0.5), 1e-3) << "rms with an offset";
    ASSERT_NEAR(noise.isf_dc, 0.5, 1e-3) << "mean with an offset";
}

TEST(NoiseBounds, NodeFlickerOfTwoDevicesOnOppositeHalvesAddsInPowerOfOneDeviceItCancels) {
    // Flicker only at phase 0 (ISF +1) and phase 1/2 (ISF -1), equal, zero elsewhere
    std::vector<NodeNoisePoint> points(8, NodeNoisePoint{1e-22, 0, 0});
    points[0].flicker = 1e-16;
    const double alone = weigh_node_noise(cosine_isf(0), points).isf_dc * std::sqrt(1e-16 / 8);
    // Samples at 0, +-1/32, +-2/32, +-3/32 of the triangle around phase 0, each of weight 1/32
    double window = 1;
    for (int k = 1; k <= 3; ++k) window += 2 * std::cos(2 * pi * k / 32.0) * std::sqrt(1 - k / 4.0);
    ASSERT_NEAR(alone, window / 32 * 1e-8, 1e-6 * alone) << "one window's mean, 0.151 of the amplitude";
    points[4].flicker = 1e-16;
    const NodeNoise one_device = weigh_node_noise(cosine_isf(0), points);
    ASSERT_NEAR(one_device.isf_dc, 0, 1e-9) << "one device, opposite ISF halves cancel";
    for (const int side : {1, -1}) {
        points[4].side = side;
        const NodeNoise two = weigh_node_noise(cosine_isf(0), points);
        ASSERT_NEAR(two.isf_dc * std::sqrt(two.flicker), std::sqrt(2.0) * alone, 1e-6 * alone)
            << "two devices, sqrt(2) times one window, side " + std::to_string(side);
    }

    // The same with the samples given in reverse order
    auto reversed = cosine_isf(0);
    std::reverse(reversed.begin(), reversed.end());
    ASSERT_NEAR(weigh_node_noise(reversed, points).isf_dc * std::sqrt(weigh_node_noise(reversed, points).flicker),
                std::sqrt(2.0) * alone, 1e-6 * alone)
        << "order of the samples";
}

TEST(NoiseBounds, NodeNoiseRefusesTooFewSamplesAMissingWhiteFloorAndASampleOutsideTheCycle) {
    const std::vector<NodeNoisePoint> flat(8, NodeNoisePoint{1e-22, 1e-16, 0});
    ASSERT_THROW(weigh_node_noise(std::vector<IsfSample>(cosine_isf(0).begin(), cosine_isf(0).begin() + 3), flat),
                 std::exception)
        << "three samples";
    auto bad = flat;
    bad[3].white = 0;
    ASSERT_THROW(weigh_node_noise(cosine_isf(0), bad), std::exception) << "no white floor";
    bad = flat;
    bad[2].flicker = std::nan("");
    ASSERT_THROW(weigh_node_noise(cosine_isf(0), bad), std::exception) << "nan flicker";
    auto outside = cosine_isf(0);
    outside[5].phase = 1.2;
    ASSERT_THROW(weigh_node_noise(outside, flat), std::exception) << "phase 1.2";
}

TEST(NoiseBounds, BiasSensitivitySolvesTwoStepsWithTheSignOfEachGate) {
    // f = 3 GHz + 26 GHz/V * dvbn - 21 GHz/V * dvbp; vbp follows vbn down in the first step
    const auto frequency = [](double vbn, double vbp) { return 3e9 + 26e9 * (vbn - 0.32) - 21e9 * (vbp - 0.38); };
    const BiasPlateau before{frequency(0.32, 0.38), 0.32, 0.38};
    const BiasPlateau after_vbn{frequency(0.321, 0.379), 0.321, 0.379};
    const BiasPlateau after_both{frequency(0.321, 0.378), 0.321, 0.378};
    const BiasSensitivity sensitivity = bias_sensitivity(before, after_vbn, after_both);
    ASSERT_NEAR(sensitivity.per_vbn_hz_per_v, 26e9, 1e3) << "vbn";
    ASSERT_NEAR(sensitivity.per_vbp_hz_per_v, -21e9, 1e3) << "vbp";

    // Steps that move nothing, or both gates alike, or a missing frequency, fail
    ASSERT_THROW(bias_sensitivity(before, before, after_both), std::exception) << "no vbn step";
    const BiasPlateau alike{frequency(0.322, 0.378), 0.322, 0.378};
    ASSERT_THROW(bias_sensitivity(before, after_vbn, alike), std::exception) << "steps alike";
    BiasPlateau missing = after_both;
    missing.frequency_hz = std::nan("");
    ASSERT_THROW(bias_sensitivity(before, after_vbn, missing), std::exception) << "nan frequency";
}

TEST(NoiseBounds, ACoveringFitRisesToTheHighestDensityOverItInTheBandAndNeverFalls) {
    const FrequencyNoise fit{1e5, 1e10};  // 2e5 at 100 kHz, 1.1e5 at 1 MHz
    const std::vector<double> frequency = {1e3, 1e5, 1e6, 1e7, 1e8, 1e9};
    std::vector<double> density = {1e9, 2e5, 1.1e5, 1.01e5, 1e5, 1e8};
    ASSERT_NEAR(covering_factor(fit, frequency, density, 1e5, 1.26e8), 1, 1e-12) << "already covered in the band";
    density[2] = 1.65e5;  // a bump at 1 MHz, 1.5 times the fit
    ASSERT_NEAR(covering_factor(fit, frequency, density, 1e5, 1.26e8), 1.5, 1e-9) << "raised by the bump";
    density[2] = 0.5e5;
    ASSERT_NEAR(covering_factor(fit, frequency, density, 1e5, 1.26e8), 1, 1e-12) << "a dip lowers nothing";
    ASSERT_THROW(covering_factor(fit, frequency, density, 2e9, 3e9), std::exception) << "nothing in the band";
    density[3] = std::nan("");
    ASSERT_THROW(covering_factor(fit, frequency, density, 1e5, 1.26e8), std::exception) << "nan density";
    ASSERT_THROW(covering_factor(FrequencyNoise{0, 1e10}, frequency, {1, 1, 1, 1, 1, 1}, 1e5, 1.26e8), std::exception)
        << "no white floor";
}

TEST(NoiseBounds, PumpNoiseInsideTheLoopIsN22PiIcp2TimesItsDuty) {
    Parameters p = silent();
    p.pump_noise = {{1, 1e-24, 0}, {255, 1e-24, 0}};
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    const double expected = 256 * std::pow(2 * pi / 64e-6, 2) * 1e-24 * 40e-12 * 250e6;
    ASSERT_NEAR(output_phase_noise(p, codes, 100e3).pump, expected, 0.02 * expected) << "pump noise at 100 kHz";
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

TEST(NoiseBounds, PumpNoiseBetweenTwoMeasuredCodesFollowsThemOnLogLogAxesInEitherDirection) {
    const Parameters p = measured_pump();
    const PumpNoisePoint twelve = pump_noise_at(p, 12);
    ASSERT_NEAR(twelve.white_a2_per_hz, 1e-28 * 144, 1e-6 * 1e-28 * 144) << "white at 12, between 8 and 16";
    ASSERT_NEAR(twelve.flicker_a2, 1.44e-24, 1e-6 * 1.44e-24) << "flicker at 12";
    ASSERT_NEAR(pump_noise_at(p, 64).white_a2_per_hz, 1e-28 * 4096, 1e-30) << "a measured code as measured";
    ASSERT_NEAR(pump_noise_at(p, 100).white_a2_per_hz, 1e-24, 1e-6 * 1e-24) << "white at 100, between 64 and 255";

    // Falling with the code, as a pump dominated by a fixed source could
    Parameters falling = p;
    falling.pump_noise = {{8, 4e-24, 0}, {32, 1e-24, 0}};
    ASSERT_NEAR(pump_noise_at(falling, 16).white_a2_per_hz, 2e-24, 1e-30) << "falling white at 16";
    ASSERT_NEAR(pump_noise_at(falling, 16).flicker_a2, 0, 1e-40) << "no flicker";
    ASSERT_NEAR(pump_noise_at(p, 0).white_a2_per_hz, 0, 0) << "code 0 carries none";
}

TEST(NoiseBounds, APumpCodeOutsideTheMeasuredCodesOrATableNotCharacterisedIsRefused) {
    const Parameters p = measured_pump();
    ASSERT_THROW(pump_noise_at(p, 7), std::exception) << "code 7 below the table";
    ASSERT_THROW(pump_noise_at(p, 256), std::exception) << "code 256 above it";
    ASSERT_THROW(output_phase_noise(p, LoopCodes{16, 8, 128, 128, 4, 1}, 1e6), std::exception)
        << "the estimate at code 4";
    Parameters empty = p;
    empty.pump_noise.clear();
    ASSERT_THROW(pump_noise_at(empty, 64), std::exception) << "empty table";
    ASSERT_THROW(estimate_jitter(empty, LoopCodes{16, 8, 128, 128, 64, 1}), std::exception)
        << "estimate without pump noise";
    Parameters no_reference = p;
    no_reference.reference_path_s2_per_hz = 0;
    ASSERT_THROW(estimate_jitter(no_reference, LoopCodes{16, 8, 128, 128, 64, 1}), std::exception)
        << "estimate without the reference path";
}

TEST(NoiseBounds, AGarbledUnorderedOrSingleCodePumpNoiseTableIsRefused) {
    const std::string good = to_text(measured_pump());
    ASSERT_TRUE(from_text(good).pump_noise.size() == 4) << "the table reads back";
    ASSERT_NEAR(from_text(good).pump_noise[2].white_a2_per_hz, 1e-28 * 4096, 1e-36) << "a value reads back";
    auto with_row = [&](const std::string& row, const std::string& replacement) {
        std::string text = good;
        const auto at = text.find(row);
        text.replace(at, text.find('\n', at) - at, replacement);
        return text;
    };
    ASSERT_THROW(from_text(with_row("pump_noise[1]", "pump_noise[1] 16 x 1e-21")), std::exception)
        << "a word for a number";
    ASSERT_THROW(from_text(with_row("pump_noise[1]", "pump_noise[1] 16 2.56e-26")), std::exception) << "two numbers";
    ASSERT_THROW(from_text(with_row("pump_noise[1]", "pump_noise[1] 16.5 2.56e-26 1e-21")), std::exception)
        << "a code that is not whole";
    ASSERT_THROW(from_text(with_row("pump_noise[1]", "pump_noise[1] 4 2.56e-26 1e-21")), std::exception)
        << "codes out of order";
    ASSERT_THROW(from_text(with_row("pump_noise[2]", "pump_noise[2] 64 nan 1e-21")), std::exception) << "not finite";
    ASSERT_THROW(from_text(with_row("pump_noise[2]", "pump_noise[2] 64 0 1e-21")), std::exception) << "no white floor";
    ASSERT_THROW(from_text(with_row("pump_noise[2]", "pump_noise[2] 64 1e-24 -1e-21")), std::exception)
        << "negative flicker";
    Parameters single = measured_pump();
    single.pump_noise.resize(1);
    ASSERT_THROW(validate(single), std::exception) << "one code";
}

TEST(NoiseBounds, TheEstimateTakesEachCodesOwnPumpNoiseNotOneCodesOverIcpSquared) {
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
    ASSERT_NEAR(at12 / tracking(twelve), at64 / tracking(sixty_four), 0.01 * at64 / tracking(sixty_four))
        << "the same inside the loop at 12 and 64";
    const double scaled = 256 * std::pow(2 * pi / 12e-6, 2) * 1e-28 * 4096 * 40e-12 * 250e6 * tracking(twelve);
    ASSERT_TRUE(scaled > 20 * at12) << "code 64's noise over 12's current squared would read 28 times higher";
}

TEST(NoiseBounds, TheEstimatesSourcesAddInPowerToTheTotalWithTheRingsBiasPartInsideTheRing) {
    Parameters p = measured_pump();
    p.ring_white_a2_per_hz = 1e-23;
    p.ring_fm_white_hz2_per_hz = 2e5;
    p.reference_path_s2_per_hz = 1e-33;
    p.reference_path_flicker_s2 = 1e-27;
    p.temperature_c = 25;
    const JitterEstimate e = estimate_jitter(p, LoopCodes{16, 8, 128, 128, 64, 1});
    const double sum = e.ring_ps * e.ring_ps + e.pump_ps * e.pump_ps + e.resistor_ps * e.resistor_ps +
                       e.reference_ps * e.reference_ps;
    ASSERT_NEAR(sum, e.total_ps * e.total_ps, 1e-9 * sum) << "sum in power";
    ASSERT_TRUE(e.ring_bias_ps > 0 && e.ring_bias_ps < e.ring_ps) << "the bias part lies inside the ring's";
    ASSERT_TRUE(e.pump_ps > 0 && e.resistor_ps > 0 && e.reference_ps > 0) << "every source counts";
}

TEST(NoiseBounds, ReferenceTimingNoiseReachesTheOutputAs2PiFOut2STInsideTheLoop) {
    Parameters p = silent();
    p.reference_path_s2_per_hz = 1e-33;
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    const double expected = std::pow(2 * pi * 4e9, 2) * 1e-33;
    ASSERT_NEAR(output_phase_noise(p, codes, 100e3).reference, expected, 0.02 * expected) << "reference noise";

    // Its flicker adds S / f, equal to the white part at 1 MHz here
    p.reference_path_flicker_s2 = 1e-27;
    ASSERT_NEAR(output_phase_noise(p, codes, 100e3).reference, 11 * expected, 0.2 * expected)
        << "ten times the white at 100 kHz";
}

TEST(NoiseBounds, RippleWanderIsA2PiFOpenLoop16PsAt0p1PctAnd10MHz) {
    const Parameters p = fixtures::first_cut();
    const double open = ripple_wander_rms_s(p, LoopCodes{16, 8, 128, 128, 0, 1}, 0.01, 10e6) * std::sqrt(2.0);
    ASSERT_NEAR(open, 0.001 / (2 * pi * 10e6), 1e-15) << "open-loop amplitude";
    const double closed = ripple_wander_rms_s(p, LoopCodes{16, 8, 128, 128, 64, 1}, 0.01, 10e6) * std::sqrt(2.0);
    ASSERT_TRUE(closed > 0.5 * open && closed < 2 * open) << "closed loop near fc stays within 2x";
    ASSERT_NEAR(ripple_wander_rms_s(p, LoopCodes{16, 8, 128, 128, 0, 1}, 0.02, 10e6), 2 * open / std::sqrt(2.0), 1e-15)
        << "twice the ripple, twice the wander";
}

TEST(NoiseBounds, EveryCodeInsideABoundMeetsTheWindowAtEveryCornerNAndPassiveCrossingOfItsClass) {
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
    ASSERT_TRUE(crossed.size() >= 9) << "the class holds the nominal passives of each corner";
    int nonempty = 0;
    for (int zeta = 0; zeta < damping_codes; ++zeta) {
        const Bound& bound = table[zeta][speed];
        if (bound.empty()) continue;
        ++nonempty;
        for (int icp16 : {bound.icp16_min, bound.icp16_max})
            for (int gain : {bound.gain_min, bound.gain_max})
                ASSERT_TRUE(code_figures(crossed, zeta, icp16, gain, table.pump_scale).meets(Window{}))
                    << "corner of the bound at zeta " + std::to_string(zeta) + " meets the window";
        // One code past the largest pump end fails somewhere
        if (bound.icp16_max < 255) {
            ASSERT_TRUE(
                !code_figures(crossed, zeta, bound.icp16_max + 1, bound.gain_max, table.pump_scale).meets(Window{}) ||
                !code_figures(crossed, zeta, bound.icp16_max + 1, bound.gain_min, table.pump_scale).meets(Window{}) ||
                bound.gain_max - bound.gain_min < 255)
                << "the bound is not trivially extendable";
        }
        const CodeFigures inside = bounded_figures(corners[1], table, zeta);
        ASSERT_TRUE(inside.phase_margin_min_deg >= 45 && inside.bandwidth_min_hz >= 5e6 &&
                    inside.bandwidth_max_hz <= 12e6)
            << "bounded figures at ss meet the window";
    }
    ASSERT_TRUE(nonempty >= 1) << "at least one damping code has codes";
}

TEST(NoiseBounds, AWindowNoLoopCanMeetGivesEmptySetsWithMINAboveMAX) {
    Window impossible;
    impossible.phase_margin_min_deg = 60;  // above the 57.8 deg peak at b = 12
    const BoundTable table = bound_table({fixtures::first_cut()}, impossible);
    for (int zeta = 0; zeta < damping_codes; ++zeta)
        for (int speed = 0; speed < 4; ++speed) {
            ASSERT_TRUE(table[zeta][speed].empty()) << "empty set";
            ASSERT_TRUE(table[zeta][speed].icp16_min > table[zeta][speed].icp16_max) << "MIN > MAX";
        }
}

TEST(NoiseBounds, TheBoundIncludeReadsBackAndRefusesAGarbledTable) {
    BoundTable table;
    table[2][1] = Bound{30, 90, 40, 200};
    const std::string text = bounds_include(table, "a test");
    ASSERT_TRUE(text.find("localparam logic [7:0] BOUND_ICP16_MIN [4][4] = ") != std::string::npos) << "declaration";
    const BoundTable back = parse_bounds_include(text);
    ASSERT_TRUE(back[2][1].icp16_min == 30 && back[2][1].icp16_max == 90 && back[2][1].gain_min == 40 &&
                back[2][1].gain_max == 200)
        << "entry [2][1]";
    ASSERT_TRUE(back[0][0].empty() && back[3][3].empty()) << "empty sets stay empty";
    std::string short_table = text;
    short_table.replace(short_table.find("8'd30"), 6, "");
    ASSERT_THROW(parse_bounds_include(short_table), std::exception) << "fifteen values";
    ASSERT_THROW(parse_bounds_include("// nothing\n"), std::exception) << "no table";
}

TEST(NoiseBounds, TheIncludeCarriesThePumpScaleAndRefusesATableWithoutOneOrWithAScaleOf0) {
    BoundTable table;
    table.pump_scale = PumpScale{91, 105, 117, 123, 128};
    const std::string text = bounds_include(table, "a test");
    ASSERT_TRUE(text.find("localparam logic [7:0] PUMP_SCALE [4] = '{8'd91, 8'd105, 8'd117, 8'd123};") !=
                std::string::npos)
        << "PUMP_SCALE line, got\n" + text;
    const BoundTable back = parse_bounds_include(text);
    ASSERT_TRUE(back.pump_scale == table.pump_scale) << "scale reads back";
    const std::string named = bounds_include(table, "a generator from:\n  tt.txt (run a)\n  ss.txt (run b)");
    std::istringstream lines(named);
    for (std::string line; std::getline(lines, line);)
        ASSERT_TRUE(line.rfind("// ", 0) == 0 || line.rfind("localparam ", 0) == 0)
            << "comment or declaration: " + line;
    ASSERT_TRUE(named.find("//   ss.txt (run b)") != std::string::npos) << "each run on its own comment line";
    std::string missing = text.substr(0, text.find("localparam logic [7:0] PUMP_SCALE"));
    ASSERT_THROW(parse_bounds_include(missing), std::exception) << "no PUMP_SCALE";
    std::string zero = text;
    zero.replace(zero.find("8'd105"), 6, "8'd0");
    ASSERT_THROW(parse_bounds_include(zero), std::exception) << "scale 0";
    std::string three = text;
    three.replace(three.find("8'd105, "), 8, "");
    ASSERT_THROW(parse_bounds_include(three), std::exception) << "three scales";
}

TEST(NoiseBounds, ThePumpScaleIsN161AForATuningFIAAndN16ForALinearOne) {
    for (const double power : {1.0, 2.0}) {
        Parameters p = fixtures::first_cut();
        p.ring_tuning.clear();
        for (double current = 50e-6; current < 800e-6; current *= 1.2)
            p.ring_tuning.push_back({current, 4e9 * std::pow(current / 200e-6, power)});
        const PumpScale scale = kvco_pump_scale({p});
        for (int ratio = 8; ratio <= 16; ratio += 2) {
            const int expected = static_cast<int>(std::lround(128 * std::pow(ratio / 16.0, 1 / power)));
            ASSERT_TRUE(scale[(ratio - 8) / 2] == expected)
                << "a = " + std::to_string(power) + ", N = " + std::to_string(ratio) + ": " +
                       std::to_string(scale[(ratio - 8) / 2]) + " against " + std::to_string(expected);
        }
    }
    ASSERT_TRUE(kvco_pump_scale({fixtures::first_cut()})[0] < ratio_pump_scale[0])
        << "the first cut's tuning (a = 0.9) has Kvco higher at 2 GHz, so the pump there falls below N / 16";
    ASSERT_THROW(kvco_pump_scale({}), std::exception) << "no corner";
}

TEST(NoiseBounds, WithTheKvcoScaleTheBandwidthIsTheSameAtEveryNAndTheGeometricMeanTakesTwoCorners) {
    Parameters steep = fixtures::first_cut();
    steep.ring_tuning.clear();
    for (double current = 50e-6; current < 800e-6; current *= 1.2)
        steep.ring_tuning.push_back({current, 4e9 * std::pow(current / 200e-6, 1.8)});
    const PumpScale scale = kvco_pump_scale({steep});
    const auto at = [&](const Parameters& p, int ratio, const PumpScale& s) {
        return linearise(p, LoopCodes{ratio, 8, 128, 128, pump_code(100, ratio, s), 1}).bandwidth_hz;
    };
    const double at16 = at(steep, 16, scale);
    for (int ratio = 8; ratio < 16; ratio += 2)
        ASSERT_NEAR(at(steep, ratio, scale) / at16, 1, 0.03) << "fc at N = " + std::to_string(ratio) + " over fc at 16";
    ASSERT_TRUE(at(steep, 8, ratio_pump_scale) < 0.8 * at16) << "the N / 16 rule loses fc at N = 8";

    // Two tunings, one linear: the scale lies between their own scales, in either order
    const Parameters linear = [] {
        Parameters p = fixtures::first_cut();
        p.ring_tuning.clear();
        for (double current = 50e-6; current < 800e-6; current *= 1.2)
            p.ring_tuning.push_back({current, 4e9 * current / 200e-6});
        return p;
    }();
    const PumpScale both = kvco_pump_scale({steep, linear}), reversed = kvco_pump_scale({linear, steep});
    ASSERT_TRUE(both == reversed) << "order of corners does not matter";
    ASSERT_TRUE(both[0] > ratio_pump_scale[0] && both[0] < scale[0]) << "N = 8 between the two";
}

TEST(NoiseBounds, PumpCodeRoundsIcp16Scale128Holds255AndRefusesAnOddOrOutOfRangeN) {
    const PumpScale scale{91, 105, 117, 123, 128};
    ASSERT_TRUE(pump_code(64, 8, scale) == 46) << "64 * 91 / 128 = 45.5 rounds up";
    ASSERT_TRUE(pump_code(100, 14, scale) == 96) << "100 * 123 / 128 = 96.1";
    ASSERT_TRUE(pump_code(200, 16, scale) == 200) << "128 is unity";
    ASSERT_TRUE(pump_code(255, 8, PumpScale{255, 255, 255, 255, 128}) == 255) << "held at 255";
    ASSERT_THROW(pump_code(64, 9, scale), std::exception) << "odd N";
    ASSERT_THROW(pump_code(64, 18, scale), std::exception) << "N over 16";
}

TEST(NoiseBounds, SpeedClassFollowsTheBandFoundAt4GHz) {
    Parameters p = fixtures::first_cut();
    ASSERT_TRUE(band_at_16(p) == 8) << "band 8 at the first cut, got " + std::to_string(band_at_16(p));
    ASSERT_TRUE(speed_class(p) == 2) << "class 2";
    for (auto& current : p.band_current_a) current *= 1.09 * 1.09 * 1.09 * 1.09;  // a faster corner needs lower bands
    ASSERT_TRUE(band_at_16(p) == 4 && speed_class(p) == 1)
        << "four bands lower at a corner four bands faster, got " + std::to_string(band_at_16(p));
}

TEST(NoiseBounds, CodeFiguresTakeTheWorstCornerWhicheverOrderTheCornersComeIn) {
    const auto corners = three_corners();
    const PumpScale& scale = ratio_pump_scale;
    const CodeFigures forward = code_figures({corners[1], corners[2]}, 1, 50, 150, scale);
    const CodeFigures backward = code_figures({corners[2], corners[1]}, 1, 50, 150, scale);
    const CodeFigures slow = code_figures({corners[1]}, 1, 50, 150, scale);
    const CodeFigures fast = code_figures({corners[2]}, 1, 50, 150, scale);
    ASSERT_TRUE(slow.bandwidth_min_hz < fast.bandwidth_min_hz) << "the slow corner has the lower bandwidth";
    for (const CodeFigures& both : {forward, backward}) {
        ASSERT_NEAR(both.bandwidth_min_hz, slow.bandwidth_min_hz, 1) << "least bandwidth from the slow corner";
        ASSERT_NEAR(both.bandwidth_max_hz, fast.bandwidth_max_hz, 1) << "greatest bandwidth from the fast corner";
        ASSERT_NEAR(both.phase_margin_min_deg, std::min(slow.phase_margin_min_deg, fast.phase_margin_min_deg), 1e-9)
            << "least margin";
    }
}

TEST(NoiseBounds, CornersTakenAsTheyStandBoundOnlyThemselvesAndAllowEveryCodeThatDerivedCrossingsAllow) {
    const auto corners = three_corners();
    const BoundTable given = bound_table(corners, Window{}, false);
    const int speed = speed_class(corners[0]);
    for (int zeta = 0; zeta < damping_codes; ++zeta) {
        const Bound& bound = given[zeta][speed];
        if (bound.empty()) continue;
        for (int icp16 : {bound.icp16_min, bound.icp16_max})
            for (int gain : {bound.gain_min, bound.gain_max})
                ASSERT_TRUE(code_figures(corners, zeta, icp16, gain, given.pump_scale).meets(Window{}))
                    << "corner code meets the window at the given corners";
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
            ASSERT_TRUE(!crossed.allowed[icp16][gain] || as_given.allowed[icp16][gain])
                << "a code allowed with the crossings is allowed without them";
            if (as_given.allowed[icp16][gain] && !crossed.allowed[icp16][gain]) ++only_given;
        }
    ASSERT_TRUE(only_given > 0) << "dropping the derived crossings allows more codes";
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

TEST(NoiseBounds, TheKeptSetHasTheMostPumpCurrentThenTheLeastGainAndTheWidestSpanLessOneStep) {
    // Codes with 4000 <= icp16 * gain <= 10000: the widest span is 2.5, and
    // 255 * 16 = 4080 to 255 * 38 = 9690 keeps 2.375 of it, over 2.5 / 1.06
    const Bound bound = chosen_bound(product_band(4000, 10000));
    ASSERT_TRUE(bound.icp16_min == 255 && bound.icp16_max == 255 && bound.gain_min == 16 && bound.gain_max == 38)
        << "icp16 " + std::to_string(bound.icp16_min) + ".." + std::to_string(bound.icp16_max) + ", gain " +
               std::to_string(bound.gain_min) + ".." + std::to_string(bound.gain_max) +
               ", expected 255..255 and 16..38";
}

TEST(NoiseBounds, WithTheLowGainsTakenAwayTheKeptSetSpansThePumpCodesInstead) {
    // Gains from 100 only: 42 * 100 = 4200 to 100 * 100 = 10000 spans 2.38,
    // and 43 * 100 would leave 2.33, under 2.5 / 1.06
    const Bound bound = chosen_bound(product_band(4000, 10000, 100));
    ASSERT_TRUE(bound.icp16_min == 42 && bound.icp16_max == 100 && bound.gain_min == 100 && bound.gain_max == 100)
        << "icp16 " + std::to_string(bound.icp16_min) + ".." + std::to_string(bound.icp16_max) + ", gain " +
               std::to_string(bound.gain_min) + ".." + std::to_string(bound.gain_max) +
               ", expected 42..100 and 100..100";
    ASSERT_TRUE(chosen_bound(product_band(20000, 10000)).empty()) << "no allowed code gives an empty set";
}

TEST(NoiseBounds, TheSharedPumpRangeHasTheHighestLowestCodeAtWhichEverySetKeepsTheLeastRoom) {
    // Alone, the full band shares 255 with gains 16 to 39. With gains from
    // 100 only, a run over icp16 66 to 100 spans 100 * 100 / (66 * 100) =
    // 1.52, while 67 leaves 1.49, under a room of 1.5; the full band then
    // runs 61 to 100 over it
    const PumpRange alone = shared_pump_range({product_band(4000, 10000)});
    ASSERT_TRUE(alone.low == 255 && alone.high == 255) << "one set alone shares 255";
    for (const auto& maps : {std::vector<CodeMap>{product_band(4000, 10000), product_band(4000, 10000, 100)},
                             std::vector<CodeMap>{product_band(4000, 10000, 100), product_band(4000, 10000)}}) {
        const PumpRange shared = shared_pump_range(maps, 1.5);
        ASSERT_TRUE(shared.low == 66 && shared.high == 100)
            << "two sets share 66 to 100, got " + std::to_string(shared.low) + " to " + std::to_string(shared.high);
        // Check the default room of 1.45: 68 spans 1.47, 69 leaves 1.449
        const PumpRange by_default = shared_pump_range(maps);
        ASSERT_TRUE(by_default.low == 68 && by_default.high == 100)
            << "with the default room two sets share 68 to 100, got " + std::to_string(by_default.low) + " to " +
                   std::to_string(by_default.high);
    }
    const PumpRange none = shared_pump_range({product_band(4000, 10000, 100), product_band(4000, 10000, 1, 200)});
    ASSERT_TRUE(none.low == -1 && none.high == -1) << "sets with no code in common share none";
    const PumpRange skip = shared_pump_range({product_band(20000, 10000), product_band(9000, 10000), product_band(4000, 10000)});
    ASSERT_TRUE(skip.low == 255) << "a set with no code or too little room does not hold the others back";
    ASSERT_THROW(shared_pump_range({product_band(4000, 10000)}, 0.5), std::exception) << "a least room under 1";
}

TEST(NoiseBounds, EverySetOfATableTakesTheSharedPumpRangeAndItsCornersMeetTheGuardedWindow) {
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
        ASSERT_TRUE(bound.icp16_min == low && bound.icp16_max == high) << "the same pump codes in every set";
        for (int icp16 : {low, high})
            for (int gain : {bound.gain_min, bound.gain_max})
                ASSERT_TRUE(code_figures(corners, zeta, icp16, gain, table.pump_scale).meets(window))
                    << "corner code " + std::to_string(icp16) + ", " + std::to_string(gain) + " at zeta " +
                           std::to_string(zeta);
    }
    ASSERT_TRUE(nonempty >= 2) << "two damping codes or more hold codes";
}

TEST(NoiseBounds, TheGuardBandCutsACodeThatLiesJustInsideTheBandwidthLimit) {
    const Parameters corner = fixtures::first_cut();
    const EdgeCode code = code_near_low_bandwidth(corner);
    ASSERT_TRUE(code.icp16 >= 0) << "a code just above 5 MHz exists";
    const CodeMap plain = code_map({corner}, 1, Window{}, ratio_pump_scale);
    const CodeMap guard = code_map({corner}, 1, guarded(Window{}, GuardBand{}), ratio_pump_scale);
    ASSERT_TRUE(plain.allowed[code.icp16][code.gain]) << "allowed without a guard band";
    ASSERT_FALSE(guard.allowed[code.icp16][code.gain]) << "cut by 2 % of fc";
    const Window window = guarded(Window{}, GuardBand{0.5, 0.02});
    ASSERT_NEAR(window.phase_margin_min_deg, 45.5, 1e-12) << "margin limit";
    ASSERT_NEAR(window.bandwidth_min_hz, 5.1e6, 1e-3) << "low bandwidth limit";
    ASSERT_NEAR(window.bandwidth_max_hz, 11.76e6, 1e-3) << "high bandwidth limit";
}

TEST(NoiseBounds, TheGuardBandIsTwiceTheLargestSpreadOnEachAxisNeverUnderItsFloor) {
    const GuardBand wide = guard_from_spread({{0.1, 0.005}, {0.4, 0.015}});
    ASSERT_NEAR(wide.margin_deg, 0.8, 1e-12) << "margin from the second pair";
    ASSERT_NEAR(wide.bandwidth_fraction, 0.03, 1e-12) << "bandwidth from the second pair";
    const GuardBand wide_reversed = guard_from_spread({{0.4, 0.015}, {0.1, 0.005}});
    ASSERT_NEAR(wide_reversed.margin_deg, 0.8, 1e-12) << "margin, pairs reversed";
    ASSERT_NEAR(wide_reversed.bandwidth_fraction, 0.03, 1e-12) << "bandwidth, pairs reversed";
    const GuardBand floor = guard_from_spread({{0.1, 0.003}});
    ASSERT_NEAR(floor.margin_deg, 0.5, 1e-12) << "margin floor";
    ASSERT_NEAR(floor.bandwidth_fraction, 0.02, 1e-12) << "bandwidth floor";
}

TEST(NoiseBounds, ACharacterisationWith3PctMoreOscillatorGainSpreadsTheBandwidthByAbout3Pct) {
    const Parameters corner = fixtures::first_cut();
    Parameters faster = corner;
    for (auto& conductance : faster.gain_transconductance_a_per_v) conductance *= 1.03;
    const BoundTable table = bound_table({corner}, guarded(Window{}, GuardBand{}), false);
    const GuardBand spread = figure_spread(corner, faster, table);
    ASSERT_TRUE(spread.bandwidth_fraction > 0.02 && spread.bandwidth_fraction < 0.04)
        << "bandwidth spread " << spread.bandwidth_fraction;
    const GuardBand same = figure_spread(corner, corner, table);
    ASSERT_NEAR(same.margin_deg, 0, 1e-12) << "no spread in margin against itself";
    ASSERT_NEAR(same.bandwidth_fraction, 0, 1e-12) << "no spread in bandwidth against itself";
}

TEST(NoiseBounds, RefusedInputsANegativeOrGarbledGuardASpreadWithNothingToCompareABrokenCodeMap) {
    ASSERT_THROW(guarded(Window{}, GuardBand{-0.1, 0.02}), std::exception) << "negative margin guard";
    ASSERT_THROW(guarded(Window{}, GuardBand{0.5, 0.6}), std::exception) << "guard over half the bandwidth";
    ASSERT_THROW(guard_from_spread({{NAN, 0.01}}), std::exception) << "spread that is not a number";
    ASSERT_THROW(guard_from_spread({{0.1, -0.01}}), std::exception) << "negative spread";
    const Parameters corner = fixtures::first_cut();
    ASSERT_THROW(figure_spread(corner, corner, BoundTable{}), std::exception) << "a table with every set empty";
    ASSERT_THROW(chosen_bound(CodeMap{}), std::exception) << "empty code map";
    CodeMap uneven = product_band(4000, 10000);
    uneven.log_strength.pop_back();
    ASSERT_THROW(chosen_bound(uneven), std::exception) << "tables of unequal size";
}

TEST(NoiseBounds, TheRingsNoiseNearMultiplesOfTheReferenceIsItsFreeRunningNoiseWithoutTheSampledGainsPoles) {
    Parameters p = silent();
    p.ring_white_a2_per_hz = 1e-23;
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    for (const double f : {249e6, 250e6 * (1 + 1e-9), 500e6 * (1 + 1e-9)}) {
        const double open = ring_open_loop_noise(p, 4e9, f);
        ASSERT_NEAR(output_phase_noise(p, codes, f).ring, open, 0.05 * open) << "ring at " << f * 1e-6 << " MHz";
    }

    // Inside the loop the sampled transfers are those of the continuous loop
    const double low = output_phase_noise(p, codes, 100e3).ring;
    ASSERT_TRUE(low < 1e-3 * ring_open_loop_noise(p, 4e9, 100e3)) << "held by the loop at 100 kHz";
}
