// Linearised loop tests
#include <cmath>
#include <fstream>
#include <sstream>

#include "analysis.hpp"
#include "check.hpp"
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

TEST_CASE("type-II loop without C3 or lag matches the closed form at two codes") {
    const Parameters p = testing::first_cut();
    for (const LoopCodes codes : {LoopCodes{16, 8, 128, 100, 40, 0}, LoopCodes{8, 8, 128, 30, 120, 3}}) {
        const LinearLoop loop = linearise(p, codes, bare());
        const SecondOrder expected =
            closed_form(loop.icp_a, loop.kvco_hz_per_v, p.resistance_ohm[codes.zeta], p.capacitance_f, codes.ratio);
        check::near(loop.bandwidth_hz, expected.bandwidth_hz, 1e-4 * expected.bandwidth_hz, "unity-gain frequency");
        check::near(loop.phase_margin_deg, expected.margin_deg, 0.01, "phase margin");
    }
}

TEST_CASE("Kvco at 4 GHz is df/dI times the transconductance") {
    const Parameters p = testing::first_cut();
    const LinearLoop loop = linearise(p, LoopCodes{16, 8, 128, 128, 64, 1});
    check::near(loop.kvco_hz_per_v, 0.9 * 4e9 / 200e-6 * (27.8e-6 + 128 * 0.98e-6), 1e6, "Kvco");
    check::near(loop.icp_a, 64e-6, 1e-12, "pump current");
    check::near(loop.frequency_hz, 4e9, 1e6, "ring frequency at band 8, offset 128");
}

TEST_CASE("with C3 at b = 12 the margin peaks at 57.8 deg where fc = sqrt(12) fz") {
    const Parameters p = testing::first_cut();
    LoopShape shape = bare();
    shape.third_pole = true;
    double best = 0, best_bandwidth = 0;
    for (int icp = 4; icp < 256; ++icp) {
        const LinearLoop loop = linearise(p, LoopCodes{16, 8, 128, 128, icp, 1}, shape);
        if (loop.phase_margin_deg > best) best = loop.phase_margin_deg, best_bandwidth = loop.bandwidth_hz;
    }
    const double zero = 1 / (2 * pi * p.resistance_ohm[1] * p.capacitance_f);
    check::near(best, 57.8, 0.1, "peak margin");
    check::near(best_bandwidth, std::sqrt(12.0) * zero, 0.04 * std::sqrt(12.0) * zero, "crossing at the peak");
}

TEST_CASE("the hold's sampling lag takes pi fc / fref from the margin, 8.6 deg at 12 MHz") {
    const Parameters p = testing::first_cut();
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
    check::near(lag, 180 * b.bandwidth_hz / p.reference_hz, 1.0, "lag against pi fc/fref");
    check::require(lag > 7 && lag < 10, "lag near 8.6 deg at 12 MHz, got " + check::format(lag));
}

TEST_CASE("the V-to-I pole costs atan(fc/fp) of margin") {
    Parameters p = testing::first_cut();
    p.vi_pole_hz = 100e6;
    LoopShape without;
    without.vi_pole = false;
    const LoopCodes codes{16, 8, 128, 150, 60, 1};
    const LinearLoop a = linearise(p, codes, without);
    const LinearLoop b = linearise(p, codes);
    const double expected = std::atan(b.bandwidth_hz / p.vi_pole_hz) * 180 / pi;
    check::require(expected > 2, "the pole costs over 2 deg here");
    check::near(a.phase_margin_deg - b.phase_margin_deg, expected, 0.5, "pole cost");
}

TEST_CASE("bandwidth falls as 1/N at a fixed pump code and follows N with icp16 scaling") {
    const Parameters p = testing::first_cut();
    LoopShape shape = bare();
    const double at16 = linearise(p, LoopCodes{16, 8, 128, 128, 64, 1}, shape).bandwidth_hz;
    const double at8 = linearise(p, LoopCodes{8, 8, 128, 128, 64, 1}, shape).bandwidth_hz;
    const double scaled = linearise(p, LoopCodes{8, 8, 128, 128, pump_code(64, 8), 1}, shape).bandwidth_hz;
    check::require(at8 > 1.5 * at16, "halving N raises fc");
    // Kvco at 2 GHz is 8 % above that at 4 GHz in this tuning, so fc rises that much
    check::near(scaled / at16, std::pow(2.0, 1 / 0.9 - 1), 0.02, "icp following N keeps fc but for Kvco");
    check::require(pump_code(64, 14) == 56 && pump_code(25, 10) == 16, "icp16 N/16 rounded");
}

TEST_CASE("passive crossing scales R, C and every bias current") {
    const Parameters p = testing::first_cut();
    const Parameters q = with_passives(p, 0.8, 1.2);
    check::near(q.resistance_ohm[2], 0.8 * 5e3, 1e-9, "R");
    check::near(q.capacitance_f, 1.2 * 17e-12, 1e-20, "C");
    check::near(q.icp_up_a[100], 100e-6 / 0.8, 1e-12, "pump current as 1/R");
    check::near(q.icp_up_a[100] * q.resistance_ohm[2], p.icp_up_a[100] * p.resistance_ohm[2], 1e-9, "Icp R holds");
}

TEST_CASE("a crossing sets R and C against nominal, whatever scale the corner already holds") {
    const Parameters p = testing::first_cut();
    const Parameters slow = with_passives(p, 1.2, 1.2);
    check::near(slow.res_scale, 1.2, 1e-12, "the slow corner holds 1.2");
    const Parameters low = at_passives(slow, 0.8, 1.2);
    check::near(low.resistance_ohm[2], 0.8 * 5e3, 1e-9, "R at 0.8 of nominal, not 0.96");
    check::near(low.capacitance_f, 1.2 * 17e-12, 1e-20, "C stays at 1.2");
    check::near(low.icp_up_a[100], 100e-6 / 0.8, 1e-12, "pump current as 1/R of nominal");
    check::near(low.res_scale, 0.8, 1e-12, "res_scale records the crossing");
    const Parameters fast = at_passives(with_passives(p, 0.8, 0.8), 1.2, 0.8);
    check::near(fast.resistance_ohm[0], at_passives(p, 1.2, 0.8).resistance_ohm[0], 1e-9, "same R from either side");
    Parameters broken = p;
    broken.res_scale = 0;
    check::throws([&] { at_passives(broken, 1, 1); }, "no res_scale");
}

TEST_CASE("parameters survive a text round trip") {
    const Parameters p = testing::first_cut();
    const Parameters q = from_text(to_text(p));
    check::require(q.ring_tuning.size() == p.ring_tuning.size(), "tuning points");
    check::near(q.icp_down_a[77], p.icp_down_a[77], 1e-15, "pump code 77");
    check::near(q.sample_delay_s[31], p.sample_delay_s[31], 1e-20, "delay code 31");
    check::require(q.corner == "first_cut", "corner name");
}

TEST_CASE("garbled, missing or non-finite parameters are refused") {
    const std::string good = to_text(testing::first_cut());
    std::string missing = good;
    missing.erase(missing.find("vi_pole_hz"), missing.find('\n', missing.find("vi_pole_hz")) - missing.find("vi_pole_hz") + 1);
    check::throws([&] { from_text(missing); }, "missing vi_pole_hz");
    std::string garbled = good;
    garbled.replace(garbled.find("capacitance_f ") + 14, 3, "x1y");
    check::throws([&] { from_text(garbled); }, "garbled capacitance");
    std::string nan = good;
    const auto at = nan.find("vref_v ") + 7;
    nan.replace(at, nan.find('\n', at) - at, "nan");
    check::throws([&] { from_text(nan); }, "NaN vref");
    check::throws([&] { from_text(good + "unknown_entry 3\n"); }, "unknown entry");
    check::throws([&] { from_text(""); }, "empty text");
    Parameters backwards = testing::first_cut();
    std::swap(backwards.ring_tuning[2], backwards.ring_tuning[3]);
    check::throws([&] { validate(backwards); }, "tuning out of order");
    std::ifstream file(std::string(CASES_DIR) + "/model_parameters_garbled.txt");
    check::require(file.good(), "case file model_parameters_garbled.txt is present");
    std::stringstream text;
    text << file.rdbuf();
    check::throws([&] { from_text(text.str()); }, "garbled case file");
}

namespace {

// The ideal b = 9 loop with its phase margin peak at 8 MHz: fz = fc / 3, the
// C3 pole at 3 fc, no V-to-I pole, and the pump current at code 64 set so
// that the continuous loop crosses unity at 8 MHz
Parameters ideal_b9() {
    Parameters p = testing::first_cut();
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

TEST_CASE("the ideal b = 9 loop at 8 MHz has 53.1 deg continuous, 47.4 with a hold and 52.7 with charge at the edges") {
    const Parameters p = ideal_b9();
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    LoopShape continuous = sampled(PumpSampling::edges);
    continuous.sampling_lag = false;
    const LinearLoop bare = linearise(p, codes, continuous);
    check::near(bare.bandwidth_hz, 8e6, 1e3, "continuous crossing");
    check::near(bare.phase_margin_deg, std::atan(8.0 / 6.0) * 180 / pi, 0.01, "continuous peak, atan((b - 1) / 2 sqrt(b))");
    const LinearLoop hold = linearise(p, codes, sampled(PumpSampling::hold));
    const LinearLoop edges = linearise(p, codes, sampled(PumpSampling::edges));
    check::near(hold.phase_margin_deg, 47.4, 0.3, "zero-order hold");
    check::near(edges.phase_margin_deg, 52.7, 0.3, "charge at the edges");
    check::near(hold.bandwidth_hz, 7.99e6, 0.02e6, "crossing with the hold");
    check::near(edges.bandwidth_hz, 8.04e6, 0.02e6, "crossing with the charge at the edges");
}

TEST_CASE("the rows take charge at the edges, with the V-to-I pole and C3") {
    const Parameters p = ideal_b9();
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    LoopShape expected;
    expected.pump_sampling = PumpSampling::edges;
    check::require(LoopShape{}.sampling_lag && LoopShape{}.pump_sampling == PumpSampling::edges && LoopShape{}.vi_pole &&
                       LoopShape{}.third_pole,
                   "the default shape holds every part, with charge at the edges");
    check::near(linearise(p, codes).phase_margin_deg, linearise(p, codes, expected).phase_margin_deg, 1e-12, "rows' margin");
    LoopShape hold;
    hold.pump_sampling = PumpSampling::hold;
    check::require(linearise(p, codes).phase_margin_deg > linearise(p, codes, hold).phase_margin_deg + 4,
                   "the rows' margin is not the hold's");
}

TEST_CASE("the edge-sampled gain equals the aliased sum of the continuous gain, with the V-to-I pole") {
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
        check::near(edges.real, sum.real, 1e-4 * size, "real part at " + check::format(f * 1e-6) + " MHz");
        check::near(edges.imag, sum.imag, 1e-4 * size, "imaginary part at " + check::format(f * 1e-6) + " MHz");
    }
}

TEST_CASE("the ring's copy factor at the lock current scales Kvco, linear between bands and held past the ends") {
    Parameters p = testing::first_cut();
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    const double flat = linearise(p, codes).kvco_hz_per_v;
    const double lock = ring_current(p, 4e9);

    // Place the lock current halfway between a factor of 1 and one of 0.001
    p.control_copy = {{0.7 * lock, 1.0}, {1.3 * lock, 0.0 + 1e-3}};
    const double factor = 1.0 + (1e-3 - 1.0) * 0.5;
    check::near(copy_factor(p, lock), factor, 1e-9, "factor halfway");
    check::near(linearise(p, codes).kvco_hz_per_v, factor * flat, 1e-6 * flat, "Kvco scaled by the factor");
    check::near(copy_factor(p, 0.1 * lock), 1.0, 1e-12, "held below the first band");
    check::near(copy_factor(p, 3 * lock), 1e-3, 1e-12, "held above the last band");

    // Keep the ring's copy where it is when the resistors move
    const Parameters doubled = with_passives(p, 2.0, 1.0);
    check::near(copy_factor(doubled, lock), factor, 1e-9, "factor at the same current with R doubled");
}

TEST_CASE("the copy table survives its text form, and a falling or non-positive table is refused") {
    Parameters p = testing::first_cut();
    p.control_copy = {{1e-3, 1.25}, {1.5e-3, 1.0}, {2e-3, 0.6}};
    const Parameters back = from_text(to_text(p));
    check::require(back.control_copy.size() == 3, "three points back");
    check::near(back.control_copy[2].factor, 0.6, 1e-12, "last factor back");
    check::near(back.control_copy[1].current_a, 1.5e-3, 1e-15, "middle current back");

    Parameters falling = p;
    std::swap(falling.control_copy[0], falling.control_copy[1]);
    check::throws([&] { validate(falling); }, "a falling current is refused");
    Parameters negative = p;
    negative.control_copy[1].factor = -0.2;
    check::throws([&] { validate(negative); }, "a negative factor is refused");
}
