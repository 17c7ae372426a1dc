// Linearised loop tests
#include <cmath>
#include <fstream>
#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "analysis.hpp"
#include "first_cut.hpp"

using namespace pll::model;

namespace {

constexpr double pi = 3.14159265358979323846;

// Type-II second-order loop, no C3, no lag, no pole: closed-form crossing and margin
struct SecondOrder {
    double bandwidth_hz, margin_deg;
};

SecondOrder closed_form(double icp, double kvco, double r, double c, int ratio) {
    const double k = icp * kvco / (ratio * c);
    const double tau = r * c;
    const double omega2 = 0.5 * (k * k * tau * tau + std::sqrt(std::pow(k * tau, 4) + 4 * k * k));
    const double omega = std::sqrt(omega2);
    return {omega / (2 * pi), std::atan(omega * tau) * 180 / pi};
}

LoopShape bare() {
    LoopShape shape;
    shape.sampling_lag = false;
    shape.vi_pole = false;
    shape.third_pole = false;
    return shape;
}

}  // namespace

TEST(Linear, TypeIILoopWithoutC3OrLagMatchesTheClosedFormAtTwoCodes) {
    const Parameters p = fixtures::first_cut();
    for (const LoopCodes codes : {LoopCodes{16, 8, 128, 100, 40, 0}, LoopCodes{8, 8, 128, 30, 120, 3}}) {
        const LinearLoop loop = linearise(p, codes, bare());
        const SecondOrder expected =
            closed_form(loop.icp_a, loop.kvco_hz_per_v, p.resistance_ohm[codes.zeta], p.capacitance_f, codes.ratio);
        ASSERT_NEAR(loop.bandwidth_hz, expected.bandwidth_hz, 1e-4 * expected.bandwidth_hz) << "unity-gain frequency";
        ASSERT_NEAR(loop.phase_margin_deg, expected.margin_deg, 0.01) << "phase margin";
    }
}

TEST(Linear, KvcoAt4GHzIsDfDITimesTheTransconductance) {
    const Parameters p = fixtures::first_cut();
    const LinearLoop loop = linearise(p, LoopCodes{16, 8, 128, 128, 64, 1});
    ASSERT_NEAR(loop.kvco_hz_per_v, 0.9 * 4e9 / 200e-6 * (27.8e-6 + 128 * 0.98e-6), 1e6) << "Kvco";
    ASSERT_NEAR(loop.icp_a, 64e-6, 1e-12) << "pump current";
    ASSERT_NEAR(loop.frequency_hz, 4e9, 1e6) << "ring frequency at band 8, offset 128";
}

TEST(Linear, WithC3AtB12TheMarginPeaksAt57p8DegWhereFcSqrt12Fz) {
    const Parameters p = fixtures::first_cut();
    LoopShape shape = bare();
    shape.third_pole = true;
    double best = 0, best_bandwidth = 0;
    for (int icp = 4; icp < 256; ++icp) {
        const LinearLoop loop = linearise(p, LoopCodes{16, 8, 128, 128, icp, 1}, shape);
        if (loop.phase_margin_deg > best) best = loop.phase_margin_deg, best_bandwidth = loop.bandwidth_hz;
    }
    const double zero = 1 / (2 * pi * p.resistance_ohm[1] * p.capacitance_f);
    ASSERT_NEAR(best, 57.8, 0.1) << "peak margin";
    ASSERT_NEAR(best_bandwidth, std::sqrt(12.0) * zero, 0.04 * std::sqrt(12.0) * zero) << "crossing at the peak";
}

TEST(Linear, TheHoldsSamplingLagTakesPiFcFrefFromTheMargin8p6DegAt12MHz) {
    const Parameters p = fixtures::first_cut();
    LoopShape without = bare();
    without.third_pole = true;
    LoopShape with = without;
    with.sampling_lag = true;
    with.pump_sampling = PumpSampling::hold;
    // Pick the code nearest 12 MHz without lag
    int icp = 1;
    while (icp < 255 && linearise(p, LoopCodes{16, 8, 128, 200, icp, 0}, without).bandwidth_hz < 12e6) ++icp;
    const LinearLoop a = linearise(p, LoopCodes{16, 8, 128, 200, icp, 0}, without);
    const LinearLoop b = linearise(p, LoopCodes{16, 8, 128, 200, icp, 0}, with);
    const double lag = a.phase_margin_deg - b.phase_margin_deg;
    ASSERT_NEAR(lag, 180 * b.bandwidth_hz / p.reference_hz, 1.0) << "lag against pi fc/fref";
    ASSERT_TRUE(lag > 7 && lag < 10) << "lag near 8.6 deg at 12 MHz, got " << lag;
}

TEST(Linear, TheVToIPoleCostsAtanFcFpOfMargin) {
    Parameters p = fixtures::first_cut();
    p.vi_pole_hz = 100e6;
    LoopShape without;
    without.vi_pole = false;
    const LoopCodes codes{16, 8, 128, 150, 60, 1};
    const LinearLoop a = linearise(p, codes, without);
    const LinearLoop b = linearise(p, codes);
    const double expected = std::atan(b.bandwidth_hz / p.vi_pole_hz) * 180 / pi;
    ASSERT_TRUE(expected > 2) << "the pole costs over 2 deg here";
    ASSERT_NEAR(a.phase_margin_deg - b.phase_margin_deg, expected, 0.5) << "pole cost";
}

TEST(Linear, BandwidthFallsAs1NAtAFixedPumpCodeAndFollowsNWithIcp16Scaling) {
    const Parameters p = fixtures::first_cut();
    LoopShape shape = bare();
    const double at16 = linearise(p, LoopCodes{16, 8, 128, 128, 64, 1}, shape).bandwidth_hz;
    const double at8 = linearise(p, LoopCodes{8, 8, 128, 128, 64, 1}, shape).bandwidth_hz;
    const double scaled = linearise(p, LoopCodes{8, 8, 128, 128, pump_code(64, 8), 1}, shape).bandwidth_hz;
    ASSERT_TRUE(at8 > 1.5 * at16) << "halving N raises fc";
    // Kvco at 2 GHz is 8 % above that at 4 GHz in this tuning, so fc rises that much
    ASSERT_NEAR(scaled / at16, std::pow(2.0, 1 / 0.9 - 1), 0.02) << "icp following N keeps fc but for Kvco";
    ASSERT_TRUE(pump_code(64, 14) == 56 && pump_code(25, 10) == 16) << "icp16 N/16 rounded";
}

TEST(Linear, PassiveCrossingScalesRCAndEveryBiasCurrent) {
    const Parameters p = fixtures::first_cut();
    const Parameters q = with_passives(p, 0.8, 1.2);
    ASSERT_NEAR(q.resistance_ohm[2], 0.8 * 5e3, 1e-9) << "R";
    ASSERT_NEAR(q.capacitance_f, 1.2 * 17e-12, 1e-20) << "C";
    ASSERT_NEAR(q.icp_up_a[100], 100e-6 / 0.8, 1e-12) << "pump current as 1/R";
    ASSERT_NEAR(q.icp_up_a[100] * q.resistance_ohm[2], p.icp_up_a[100] * p.resistance_ohm[2], 1e-9) << "Icp R holds";
}

TEST(Linear, ACrossingSetsRAndCAgainstNominalWhateverScaleTheCornerAlreadyHolds) {
    const Parameters p = fixtures::first_cut();
    const Parameters slow = with_passives(p, 1.2, 1.2);
    ASSERT_NEAR(slow.res_scale, 1.2, 1e-12) << "the slow corner holds 1.2";
    const Parameters low = at_passives(slow, 0.8, 1.2);
    ASSERT_NEAR(low.resistance_ohm[2], 0.8 * 5e3, 1e-9) << "R at 0.8 of nominal, not 0.96";
    ASSERT_NEAR(low.capacitance_f, 1.2 * 17e-12, 1e-20) << "C stays at 1.2";
    ASSERT_NEAR(low.icp_up_a[100], 100e-6 / 0.8, 1e-12) << "pump current as 1/R of nominal";
    ASSERT_NEAR(low.res_scale, 0.8, 1e-12) << "res_scale records the crossing";
    const Parameters fast = at_passives(with_passives(p, 0.8, 0.8), 1.2, 0.8);
    ASSERT_NEAR(fast.resistance_ohm[0], at_passives(p, 1.2, 0.8).resistance_ohm[0], 1e-9) << "same R from either side";
    Parameters broken = p;
    broken.res_scale = 0;
    ASSERT_THROW(at_passives(broken, 1, 1), std::exception) << "no res_scale";
}

TEST(Linear, ParametersSurviveATextRoundTrip) {
    const Parameters p = fixtures::first_cut();
    const Parameters q = from_text(to_text(p));
    ASSERT_TRUE(q.ring_tuning.size() == p.ring_tuning.size()) << "tuning points";
    ASSERT_NEAR(q.icp_down_a[77], p.icp_down_a[77], 1e-15) << "pump code 77";
    ASSERT_NEAR(q.sample_delay_s[31], p.sample_delay_s[31], 1e-20) << "delay code 31";
    ASSERT_TRUE(q.corner == "first_cut") << "corner name";
}

TEST(Linear, GarbledMissingOrNonFiniteParametersAreRefused) {
    const std::string good = to_text(fixtures::first_cut());
    std::string missing = good;
    missing.erase(missing.find("vi_pole_hz"), missing.find('\n', missing.find("vi_pole_hz")) - missing.find("vi_pole_hz") + 1);
    ASSERT_THROW(from_text(missing), std::exception) << "missing vi_pole_hz";
    std::string garbled = good;
    garbled.replace(garbled.find("capacitance_f ") + 14, 3, "x1y");
    ASSERT_THROW(from_text(garbled), std::exception) << "garbled capacitance";
    std::string nan = good;
    const auto at = nan.find("vref_v ") + 7;
    nan.replace(at, nan.find('\n', at) - at, "nan");
    ASSERT_THROW(from_text(nan), std::exception) << "NaN vref";
    ASSERT_THROW(from_text(good + "unknown_entry 3\n"), std::exception) << "unknown entry";
    ASSERT_THROW(from_text(""), std::exception) << "empty text";
    Parameters backwards = fixtures::first_cut();
    std::swap(backwards.ring_tuning[2], backwards.ring_tuning[3]);
    ASSERT_THROW(validate(backwards), std::exception) << "tuning out of order";
    std::ifstream file(std::string(CASES_DIR) + "/model_parameters_garbled.txt");
    ASSERT_TRUE(file.good()) << "case file model_parameters_garbled.txt is present";
    std::stringstream text;
    text << file.rdbuf();
    ASSERT_THROW(from_text(text.str()), std::exception) << "garbled case file";
}

namespace {

// The ideal b = 9 loop with its phase margin peak at 8 MHz: fz = fc / 3, the
// C3 pole at 3 fc, no V-to-I pole, and the pump current at code 64 set so
// that the continuous loop crosses unity at 8 MHz
Parameters ideal_b9() {
    Parameters p = fixtures::first_cut();
    p.capacitance3_f = p.capacitance_f / 8;
    p.resistance_ohm[1] = 3 / (2 * pi * 8e6 * p.capacitance_f);
    p.vi_pole_hz = 1e15;
    LoopShape continuous;
    continuous.sampling_lag = false;
    continuous.vi_pole = false;
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    const double gain = std::hypot(open_loop_gain(p, codes, 8e6, continuous).real, open_loop_gain(p, codes, 8e6, continuous).imag);
    p.icp_up_a[64] /= gain;
    p.icp_down_a[64] /= gain;
    return p;
}

LoopShape sampled(PumpSampling sampling) {
    LoopShape shape;
    shape.vi_pole = false;
    shape.pump_sampling = sampling;
    return shape;
}

}  // namespace

TEST(Linear, TheIdealB9LoopAt8MHzHas53p1DegContinuous47p4WithAHoldAnd52p7WithChargeAtTheEdges) {
    const Parameters p = ideal_b9();
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    LoopShape continuous = sampled(PumpSampling::edges);
    continuous.sampling_lag = false;
    const LinearLoop bare = linearise(p, codes, continuous);
    ASSERT_NEAR(bare.bandwidth_hz, 8e6, 1e3) << "continuous crossing";
    ASSERT_NEAR(bare.phase_margin_deg, std::atan(8.0 / 6.0) * 180 / pi, 0.01)
        << "continuous peak, atan((b - 1) / 2 sqrt(b))";
    const LinearLoop hold = linearise(p, codes, sampled(PumpSampling::hold));
    const LinearLoop edges = linearise(p, codes, sampled(PumpSampling::edges));
    ASSERT_NEAR(hold.phase_margin_deg, 47.4, 0.3) << "zero-order hold";
    ASSERT_NEAR(edges.phase_margin_deg, 52.7, 0.3) << "charge at the edges";
    ASSERT_NEAR(hold.bandwidth_hz, 7.99e6, 0.02e6) << "crossing with the hold";
    ASSERT_NEAR(edges.bandwidth_hz, 8.04e6, 0.02e6) << "crossing with the charge at the edges";
}

TEST(Linear, TheRowsTakeChargeAtTheEdgesWithTheVToIPoleAndC3) {
    const Parameters p = ideal_b9();
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    LoopShape expected;
    expected.pump_sampling = PumpSampling::edges;
    ASSERT_TRUE(LoopShape{}.sampling_lag && LoopShape{}.pump_sampling == PumpSampling::edges && LoopShape{}.vi_pole &&
                LoopShape{}.third_pole)
        << "the default shape holds every part, with charge at the edges";
    ASSERT_NEAR(linearise(p, codes).phase_margin_deg, linearise(p, codes, expected).phase_margin_deg, 1e-12)
        << "rows' margin";
    LoopShape hold;
    hold.pump_sampling = PumpSampling::hold;
    ASSERT_TRUE(linearise(p, codes).phase_margin_deg > linearise(p, codes, hold).phase_margin_deg + 4)
        << "the rows' margin is not the hold's";
}

TEST(Linear, TheEdgeSampledGainEqualsTheAliasedSumOfTheContinuousGainWithTheVToIPole) {
    Parameters p = ideal_b9();
    p.vi_pole_hz = 400e6;
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    LoopShape continuous;
    continuous.sampling_lag = false;
    for (const double f : {1e6, 8e6, 60e6, 120e6}) {
        Complex sum;
        for (int k = -200000; k <= 200000; ++k) {
            const Complex term = open_loop_gain(p, codes, f + k * p.reference_hz, continuous);
            sum.real += term.real;
            sum.imag += term.imag;
        }
        const Complex edges = open_loop_gain(p, codes, f);
        const double size = std::hypot(edges.real, edges.imag);
        ASSERT_NEAR(edges.real, sum.real, 1e-4 * size) << "real part at " << f * 1e-6 << " MHz";
        ASSERT_NEAR(edges.imag, sum.imag, 1e-4 * size) << "imaginary part at " << f * 1e-6 << " MHz";
    }
}

TEST(Linear, RingCopyFactorAtTheLockCurrentScalesKvco) {
    Parameters p = fixtures::first_cut();
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    const double flat = linearise(p, codes).kvco_hz_per_v;
    const double lock = ring_current(p, 4e9);

    // Place the lock current halfway between a factor of 1 and one of 0.001
    p.control_copy = {{0.7 * lock, 1.0}, {1.3 * lock, 1e-3}};
    const double factor = 1.0 + (1e-3 - 1.0) * 0.5;
    ASSERT_NEAR(copy_factor(p, lock), factor, 1e-9) << "factor halfway";
    ASSERT_NEAR(linearise(p, codes).kvco_hz_per_v, factor * flat, 1e-6 * flat) << "Kvco scaled by the factor";
    ASSERT_NEAR(copy_factor(p, 0.1 * lock), 1.0, 1e-12) << "held below the first band";
    ASSERT_NEAR(copy_factor(p, 3 * lock), 1e-3, 1e-12) << "held above the last band";

    // Keep the ring's copy where it is when the resistors move
    const Parameters doubled = with_passives(p, 2.0, 1.0);
    ASSERT_NEAR(copy_factor(doubled, lock), factor, 1e-9) << "factor at the same current with R doubled";
}

TEST(Linear, CopyTableSurvivesTextAndRefusesFallingOrNegative) {
    Parameters p = fixtures::first_cut();
    p.control_copy = {{1e-3, 1.25}, {1.5e-3, 1.0}, {2e-3, 0.6}};
    const Parameters back = from_text(to_text(p));
    ASSERT_TRUE(back.control_copy.size() == 3) << "three points back";
    ASSERT_NEAR(back.control_copy[2].factor, 0.6, 1e-12) << "last factor back";
    ASSERT_NEAR(back.control_copy[1].current_a, 1.5e-3, 1e-15) << "middle current back";

    Parameters falling = p;
    std::swap(falling.control_copy[0], falling.control_copy[1]);
    ASSERT_THROW(validate(falling), std::exception) << "a falling current is refused";
    Parameters negative = p;
    negative.control_copy[1].factor = -0.2;
    ASSERT_THROW(validate(negative), std::exception) << "a negative factor is refused";
}
