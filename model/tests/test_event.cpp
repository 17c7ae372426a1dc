// Event-driven model tests
#include <cmath>
#include <stdexcept>

#include "analysis.hpp"
#include "check.hpp"
#include "first_cut.hpp"
#include "fixed_controller.hpp"

using namespace pll::model;

namespace {

constexpr double pi = 3.14159265358979323846;

// A loop close to the continuous type-II second-order loop
Parameters second_order() {
    Parameters p = testing::first_cut();
    p.capacitance3_f = p.capacitance_f / 1000;
    p.vi_pole_hz = 1e11;
    p.pfd_reset_s = 1e-12;
    p.reference_delay_s = 0;
    p.feedback_delay_s = 0;
    return p;
}

ControllerOutputs codes(int icp, int gain, int zeta) {
    ControllerOutputs out;
    out.band = 8;
    out.offset = 128;
    out.icp = icp;
    out.gain = gain;
    out.zeta = zeta;
    out.sel = 4;
    return out;
}

RunOptions quiet(double step_s) {
    RunOptions options;
    options.noise = false;
    options.start_phase_error_s = step_s;
    return options;
}

double error_at(const std::vector<CycleRecord>& cycles, double time) {
    for (const CycleRecord& cycle : cycles)
        if (cycle.time_s >= time) return cycle.phase_error_s;
    throw std::runtime_error("no cycle at that time");
}

}  // namespace

TEST_CASE("a 50 ps phase step decays as the closed-form type-II response") {
    const Parameters p = second_order();
    testing::FixedController controller(codes(20, 40, 3));
    LoopModel model(p, controller, quiet(50e-12));
    model.run_until(1.2e-6);

    const LinearLoop loop = linearise(p, LoopCodes{16, 8, 128, 40, 20, 3});
    const double k = loop.icp_a * loop.kvco_hz_per_v / (16 * p.capacitance_f);
    const double natural = std::sqrt(k), sigma = 0.5 * k * p.resistance_ohm[3] * p.capacitance_f;
    check::require(sigma < natural, "underdamped case");
    const double damped = std::sqrt(natural * natural - sigma * sigma);
    for (double t : {20e-9, 60e-9, 120e-9, 250e-9, 400e-9}) {
        const double expected = 50e-12 * std::exp(-sigma * t) * (std::cos(damped * t) - sigma / damped * std::sin(damped * t));
        check::near(error_at(model.cycles(), t + 4e-9), expected, 4e-12, "error at " + check::format(t * 1e9) + " ns");
    }
    check::near(error_at(model.cycles(), 1.1e-6), 0, 0.5e-12, "settled");
    check::require(controller.reference_edges > 290 && controller.feedback_edges > 290, "both clocks reach the controller");
}

TEST_CASE("a late fb edge raises vctrl and an early one lowers it") {
    const Parameters p = second_order();
    for (double step : {40e-12, -40e-12}) {
        testing::FixedController controller(codes(20, 40, 3));
        LoopModel model(p, controller, quiet(step));
        model.run_until(20e-9);
        check::require((model.vctrl_v() - p.vref_v) * step > 0, "vctrl moves to correct a step of " + check::format(step));
    }
}

TEST_CASE("a locked loop holds 4 GHz, N = 16 and a zero error without noise") {
    const Parameters p = second_order();
    testing::FixedController controller(codes(30, 60, 1));
    LoopModel model(p, controller, quiet(0));
    model.run_until(200e-9);
    check::near(model.frequency_hz(), 4e9, 1e5, "ring frequency");
    check::near(model.cycles().back().phase_error_s, 0, 0.05e-12, "phase error");
    check::require(model.cycles().back().ratio == 16, "ratio");
    check::near(model.cycles().back().shortest_half_period_s, 125e-12, 0.1e-12, "half period");
}

TEST_CASE("the sampler reports the six ring states in order as the delay code moves") {
    Parameters p = second_order();
    for (int code = 0; code < delay_codes; ++code) p.sample_delay_s[code] = code * 250e-12 / 32;
    int previous = -1, changes = 0;
    for (int code = 0; code < delay_codes; ++code) {
        ControllerOutputs c = codes(30, 60, 1);
        c.dly = code;
        testing::FixedController controller(c);
        LoopModel model(p, controller, quiet(0));
        model.run_until(30e-9);
        const int state = controller.last.state;
        check::require(state != 0 && state != 7, "a legal state");
        if (previous >= 0 && state != previous) ++changes;
        previous = state;
    }
    check::require(changes == 5 || changes == 6, "six states over one ring period, got " + std::to_string(changes) + " changes");
}

TEST_CASE("ripple of 10 mV at 10 MHz wanders the open loop by 16 ps at 0.1 %") {
    const Parameters p = second_order();
    testing::FixedController controller(codes(0, 60, 1));  // pump code 0, loop open
    RunOptions options = quiet(0);
    options.ripple_v = 0.01;
    LoopModel model(p, controller, options);
    model.run_until(300e-9);
    double low = 1, high = -1;
    for (const CycleRecord& cycle : model.cycles())
        if (cycle.time_s > 100e-9) low = std::min(low, cycle.phase_error_s), high = std::max(high, cycle.phase_error_s);
    check::near(0.5 * (high - low), 0.001 / (2 * pi * 10e6), 1.0e-12, "wander amplitude");
}

TEST_CASE("seeded noise repeats for a seed and differs between seeds") {
    const Parameters p = testing::first_cut();
    auto run = [&](unsigned seed) {
        testing::FixedController controller(codes(30, 60, 1));
        RunOptions options = quiet(0);
        options.noise = true;
        options.seed = seed;
        LoopModel model(p, controller, options);
        model.run_until(100e-9);
        return model.cycles().back().phase_error_s;
    };
    check::require(run(3) == run(3), "same seed, same run");
    check::require(run(3) != run(4), "another seed, another run");
}

TEST_CASE("a stopped reference lets fb run on and slip, and a restart closes the loop") {
    const Parameters p = second_order();
    testing::FixedController controller(codes(30, 60, 1));
    LoopModel model(p, controller, quiet(0));
    model.run_until(40e-9);
    model.set_reference_running(false);
    const long before = controller.reference_edges;
    model.run_until(60e-9);
    check::require(controller.reference_edges <= before + 1, "no reference edges while stopped");
    check::require(controller.last.slip_fb, "fb slips with the reference gone");
    model.set_reference_running(true);
    model.run_until(100e-9);
    check::require(controller.reference_edges > before + 5, "reference edges after the restart");
}

TEST_CASE("an offset step reaches the ring through its 1 MHz pole, or at once with fast_settle") {
    const Parameters p = second_order();
    for (const bool fast : {false, true}) {
        testing::FixedController controller(codes(0, 60, 1));  // loop open
        LoopModel model(p, controller, quiet(0));
        model.run_until(10e-9);
        const double before = model.frequency_hz();
        controller.codes_.offset = 228;
        controller.codes_.fast_settle = fast;
        const double after = ring_frequency(p, p.band_current_a[8] * p.offset_factor[228]);
        const double tau = 1 / (2 * pi * (fast ? p.fast_settle_pole_hz : p.offset_pole_hz));
        model.run_until(10e-9 + tau);
        // The codes reach the model at the next edge, up to one reference period late
        const double moved = (model.frequency_hz() - before) / (after - before);
        const double lag = 4e-9 / tau;
        check::require(moved > (1 - std::exp(-(1 - lag))) - 0.02 && moved < 1 - std::exp(-1) + 0.02,
                       std::string(fast ? "fast" : "slow") + " path at one time constant, moved " + check::format(moved));
    }
}

TEST_CASE("blending toward another corner moves the ring to that corner's tuning") {
    const Parameters p = second_order();
    Parameters hot = p;
    for (double& current : hot.band_current_a) current *= 0.95;
    testing::FixedController controller(codes(0, 60, 1));
    LoopModel model(p, controller, quiet(0));
    model.run_until(10e-9);
    check::near(model.frequency_hz(), 4e9, 1e6, "cold");
    model.blend_with(hot, 1);
    model.run_until(20e-9);
    check::near(model.frequency_hz(), ring_frequency(hot, hot.band_current_a[8] * hot.offset_factor[128]), 1e6, "hot");
    model.blend_with(hot, 0.5);
    model.run_until(30e-9);
    check::near(model.frequency_hz(), 0.5 * (4e9 + ring_frequency(hot, hot.band_current_a[8] * hot.offset_factor[128])),
                1e6, "halfway");
}

TEST_CASE("a ring frequency past 1 THz stops the run instead of stalling it") {
    const Parameters p = testing::first_cut();
    Parameters broken = p;
    for (TuningPoint& point : broken.ring_tuning) point.frequency_hz *= 1e20;
    testing::FixedController controller(codes(30, 60, 1));
    LoopModel model(p, controller, quiet(0));
    model.run_cycles(10);
    model.blend_with(broken, 1.0);
    check::throws([&] { model.run_cycles(10); }, "absurd ring frequency");
}

TEST_CASE("a ring the loop cannot reach drives vctrl past its window and stops it at the rail") {
    for (const double scale : {0.3, 3.0}) {
        Parameters p = second_order();
        for (double& current : p.band_current_a) current *= scale;
        testing::FixedController controller(codes(60, 60, 1));
        LoopModel model(p, controller, quiet(0));
        model.run_until(3e-6);
        const double vctrl = model.vctrl_v();
        if (scale < 1)
            check::require(vctrl > p.control_high_v && vctrl <= p.vdd_v, "a slow ring holds vctrl between the window's top and vdd");
        else
            check::require(vctrl < p.control_low_v && vctrl >= 0, "a fast ring holds vctrl between 0 and the window's bottom");
    }
}
