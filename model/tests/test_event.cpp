// Event-driven model tests
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "analysis.hpp"
#include "first_cut.hpp"
#include "fixed_controller.hpp"

using namespace pll::model;

namespace {

constexpr double pi = 3.14159265358979323846;

// A loop close to the continuous type-II second-order loop
Parameters second_order() {
    Parameters p = fixtures::first_cut();
    p.capacitance3_f = p.capacitance_f / 1000;
    p.vi_pole_hz = 1e11;
    p.pfd_reset_s = 1e-12;
    p.reference_delay_s = 0;
    p.feedback_delay_s = 0;
    p.dc_path_pole_hz = p.dc_path_fast_pole_hz = 1e11;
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

TEST(Event, A50PsPhaseStepDecaysAsTheClosedFormTypeIIResponse) {
    const Parameters p = second_order();
    fixtures::FixedController controller(codes(20, 40, 3));
    LoopModel model(p, controller, quiet(50e-12));
    model.run_until(1.2e-6);

    const LinearLoop loop = linearise(p, LoopCodes{16, 8, 128, 40, 20, 3});
    const double k = loop.icp_a * loop.kvco_hz_per_v / (16 * p.capacitance_f);
    const double natural = std::sqrt(k), sigma = 0.5 * k * p.resistance_ohm[3] * p.capacitance_f;
    ASSERT_TRUE(sigma < natural) << "underdamped case";
    const double damped = std::sqrt(natural * natural - sigma * sigma);
    for (double t : {20e-9, 60e-9, 120e-9, 250e-9, 400e-9}) {
        const double expected = 50e-12 * std::exp(-sigma * t) * (std::cos(damped * t) - sigma / damped * std::sin(damped * t));
        ASSERT_NEAR(error_at(model.cycles(), t + 4e-9), expected, 4e-12) << "error at " << t * 1e9 << " ns";
    }
    ASSERT_NEAR(error_at(model.cycles(), 1.1e-6), 0, 0.5e-12) << "settled";
    ASSERT_TRUE(controller.reference_edges > 290 && controller.feedback_edges > 290)
        << "both clocks reach the controller";
}

TEST(Event, ALateFbEdgeRaisesVctrlAndAnEarlyOneLowersIt) {
    const Parameters p = second_order();
    for (double step : {40e-12, -40e-12}) {
        fixtures::FixedController controller(codes(20, 40, 3));
        LoopModel model(p, controller, quiet(step));
        model.run_until(20e-9);
        ASSERT_TRUE((model.vctrl_v() - p.vref_v) * step > 0) << "vctrl moves to correct a step of " << step;
    }
}

TEST(Event, ALockedLoopHolds4GHzN16AndAZeroErrorWithoutNoise) {
    const Parameters p = second_order();
    fixtures::FixedController controller(codes(30, 60, 1));
    LoopModel model(p, controller, quiet(0));
    model.run_until(200e-9);
    ASSERT_NEAR(model.frequency_hz(), 4e9, 1e5) << "ring frequency";
    ASSERT_NEAR(model.cycles().back().phase_error_s, 0, 0.05e-12) << "phase error";
    ASSERT_TRUE(model.cycles().back().ratio == 16) << "ratio";
    ASSERT_NEAR(model.cycles().back().shortest_half_period_s, 125e-12, 0.1e-12) << "half period";
}

TEST(Event, TheSamplerReportsTheSixRingStatesInOrderAsTheDelayCodeMoves) {
    Parameters p = second_order();
    for (int code = 0; code < delay_codes; ++code) p.sample_delay_s[code] = code * 250e-12 / 32;
    int previous = -1, changes = 0;
    for (int code = 0; code < delay_codes; ++code) {
        ControllerOutputs c = codes(30, 60, 1);
        c.dly = code;
        fixtures::FixedController controller(c);
        LoopModel model(p, controller, quiet(0));
        model.run_until(30e-9);
        const int state = controller.last.state;
        ASSERT_TRUE(state != 0 && state != 7) << "a legal state";
        if (previous >= 0 && state != previous) ++changes;
        previous = state;
    }
    ASSERT_TRUE(changes == 5 || changes == 6)
        << "six states over one ring period, got " + std::to_string(changes) + " changes";
}

TEST(Event, RippleOf10MVAt10MHzWandersTheOpenLoopBy16PsAt0p1Pct) {
    const Parameters p = second_order();
    fixtures::FixedController controller(codes(0, 60, 1));  // pump code 0, loop open
    RunOptions options = quiet(0);
    options.ripple_v = 0.01;
    LoopModel model(p, controller, options);
    model.run_until(300e-9);
    double low = 1, high = -1;
    for (const CycleRecord& cycle : model.cycles())
        if (cycle.time_s > 100e-9) low = std::min(low, cycle.phase_error_s), high = std::max(high, cycle.phase_error_s);
    ASSERT_NEAR(0.5 * (high - low), 0.001 / (2 * pi * 10e6), 1.0e-12) << "wander amplitude";
}

TEST(Event, SeededNoiseRepeatsForASeedAndDiffersBetweenSeeds) {
    const Parameters p = fixtures::first_cut();
    auto run = [&](unsigned seed) {
        fixtures::FixedController controller(codes(30, 60, 1));
        RunOptions options = quiet(0);
        options.noise = true;
        options.seed = seed;
        LoopModel model(p, controller, options);
        model.run_until(100e-9);
        return model.cycles().back().phase_error_s;
    };
    ASSERT_TRUE(run(3) == run(3)) << "same seed, same run";
    ASSERT_TRUE(run(3) != run(4)) << "another seed, another run";
}

TEST(Event, AStoppedReferenceLetsFbRunOnAndSlipAndARestartClosesTheLoop) {
    const Parameters p = second_order();
    fixtures::FixedController controller(codes(30, 60, 1));
    LoopModel model(p, controller, quiet(0));
    model.run_until(40e-9);
    model.set_reference_running(false);
    const long before = controller.reference_edges;
    model.run_until(60e-9);
    ASSERT_TRUE(controller.reference_edges <= before + 1) << "no reference edges while stopped";
    ASSERT_TRUE(controller.last.slip_fb) << "fb slips with the reference gone";
    model.set_reference_running(true);
    model.run_until(100e-9);
    ASSERT_TRUE(controller.reference_edges > before + 5) << "reference edges after the restart";
}

TEST(Event, AnOffsetStepReachesTheRingThroughIts1MHzPoleOrAtOnceWithFastSettle) {
    const Parameters p = second_order();
    for (const bool fast : {false, true}) {
        fixtures::FixedController controller(codes(0, 60, 1));  // loop open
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
        ASSERT_TRUE(moved > (1 - std::exp(-(1 - lag))) - 0.02 && moved < 1 - std::exp(-1) + 0.02)
            << std::string(fast ? "fast" : "slow") << " path at one time constant, moved " << moved;
    }
}

TEST(Event, BlendingTowardAnotherCornerMovesTheRingToThatCornersTuning) {
    const Parameters p = second_order();
    Parameters hot = p;
    for (double& current : hot.band_current_a) current *= 0.95;
    fixtures::FixedController controller(codes(0, 60, 1));
    LoopModel model(p, controller, quiet(0));
    model.run_until(10e-9);
    ASSERT_NEAR(model.frequency_hz(), 4e9, 1e6) << "cold";
    model.blend_with(hot, 1);
    model.run_until(20e-9);
    ASSERT_NEAR(model.frequency_hz(), ring_frequency(hot, hot.band_current_a[8] * hot.offset_factor[128]), 1e6)
        << "hot";
    model.blend_with(hot, 0.5);
    model.run_until(30e-9);
    ASSERT_NEAR(model.frequency_hz(), 0.5 * (4e9 + ring_frequency(hot, hot.band_current_a[8] * hot.offset_factor[128])),
                1e6)
        << "halfway";
}

TEST(Event, ARingFrequencyPast1THzStopsTheRunInsteadOfStallingIt) {
    const Parameters p = fixtures::first_cut();
    Parameters broken = p;
    for (TuningPoint& point : broken.ring_tuning) point.frequency_hz *= 1e20;
    fixtures::FixedController controller(codes(30, 60, 1));
    LoopModel model(p, controller, quiet(0));
    model.run_cycles(10);
    model.blend_with(broken, 1.0);
    ASSERT_THROW(model.run_cycles(10), std::exception) << "absurd ring frequency";
}

TEST(Event, ARingTheLoopCannotReachDrivesVctrlPastItsWindowAndStopsItAtTheRail) {
    for (const double scale : {0.3, 3.0}) {
        Parameters p = second_order();
        for (double& current : p.band_current_a) current *= scale;
        fixtures::FixedController controller(codes(60, 60, 1));
        LoopModel model(p, controller, quiet(0));
        model.run_until(3e-6);
        const double vctrl = model.vctrl_v();
        if (scale < 1)
            ASSERT_TRUE(vctrl > p.control_high_v && vctrl <= p.vdd_v)
                << "a slow ring holds vctrl between the window's top and vdd";
        else
            ASSERT_TRUE(vctrl < p.control_low_v && vctrl >= 0)
                << "a fast ring holds vctrl between 0 and the window's bottom";
    }
}

namespace {

// Phase errors after a step in the linear loop G(s) = a (1 + s tz) / (s^2 (1 - s / p))
// sampled at the edges: each cycle's error acts as an impulse of charge at
// its edge, e[n] = step - sum over m < n of T kernel((n - m) T) e[m], where
// the kernel is the impulse response of G, or with a hold, its mean over the
// period before
std::vector<double> linear_step(double a, double zero_s, double pole, double period, double step, int count, bool hold) {
    const double a1 = a * (zero_s + 1 / pole), c = -a * (1 + pole * zero_s) / pole;
    auto impulse = [&](double t) { return a * t + a1 + c * std::exp(pole * t); };
    auto integral = [&](double t) { return t <= 0 ? 0.0 : a * t * t / 2 + a1 * t + c / pole * (std::exp(pole * t) - 1); };
    auto kernel = [&](double t) { return hold ? (integral(t) - integral(t - period)) / period : impulse(t); };
    std::vector<double> error;
    for (int n = 0; n < count; ++n) {
        double sum = step;
        for (int m = 0; m < n; ++m) sum -= period * kernel((n - m) * period) * error[m];
        error.push_back(sum);
    }
    return error;
}

}  // namespace

TEST(Event, TheEventDrivenStepResponseFollowsChargeAtTheEdgesNotTheZeroOrderHold) {
    // The ideal b = 9 loop with its margin peak at 8 MHz
    Parameters p = second_order();
    p.capacitance3_f = p.capacitance_f / 8;
    p.resistance_ohm[1] = 3 / (2 * pi * 8e6 * p.capacitance_f);
    p.vi_pole_hz = 1e15;
    const LoopCodes loop_codes{16, 8, 128, 128, 64, 1};
    LoopShape continuous;
    continuous.sampling_lag = false;
    continuous.vi_pole = false;
    const Complex g = open_loop_gain(p, loop_codes, 8e6, continuous);
    p.icp_up_a[64] /= std::hypot(g.real, g.imag);
    p.icp_down_a[64] /= std::hypot(g.real, g.imag);

    // Linear predictions from the same loop
    const LinearLoop loop = linearise(p, loop_codes);
    const double c = p.capacitance_f, c3 = p.capacitance3_f, r = p.resistance_ohm[1];
    const double a = loop.icp_a * loop.kvco_hz_per_v / (16 * (c + c3));
    const double pole = -1 / (r * c * c3 / (c + c3));
    const double step = 20e-12;
    const int count = 60;
    const auto edges = linear_step(a, r * c, pole, 4e-9, step, count, false);
    const auto hold = linear_step(a, r * c, pole, 4e-9, step, count, true);

    fixtures::FixedController controller(codes(64, 128, 1));
    LoopModel model(p, controller, quiet(step));
    model.run_cycles(count + 2);
    double from_edges = 0, from_hold = 0;
    for (int n = 0; n < count; ++n) {
        const double error = model.cycles().at(n).phase_error_s;
        from_edges = std::max(from_edges, std::abs(error - edges[n]) / step);
        from_hold = std::max(from_hold, std::abs(error - hold[n]) / step);
    }
    // Print the departures on a line of their own
    std::printf("(largest departure over %d cycles: %.2f %% from charge at the edges, %.2f %% from the hold)\n", count,
                100 * from_edges, 100 * from_hold);
    std::fflush(stdout);
    ASSERT_TRUE(from_edges < 0.005) << "within 0.5 % of the step from the edges' prediction";
    ASSERT_TRUE(from_hold > 0.05) << "over 5 % from the hold's";
}

namespace {

// First-cut corner with the DC path's filter and no noise, loop open
Parameters dc_filtered() {
    Parameters p = fixtures::first_cut();
    p.dc_path_pole_hz = 40e3;
    p.dc_path_fast_pole_hz = 30e6;
    return p;
}

// Fraction of a code change that has reached the ring `after` seconds after it
double moved_after(const Parameters& p, int band, int offset, bool fast, double after) {
    fixtures::FixedController controller(codes(0, 60, 1));
    LoopModel model(p, controller, quiet(0));
    model.run_until(10e-9);
    const double before = model.frequency_hz();
    controller.codes_.band = band;
    controller.codes_.offset = offset;
    controller.codes_.fast_settle = fast;
    const double target = ring_frequency(p, p.band_current_a[band] * p.offset_factor[offset]);
    model.run_until(10e-9 + after);
    return (model.frequency_hz() - before) / (target - before);
}

}  // namespace

TEST(Event, ABandStepReachesTheRingThroughTheDCPathsFilterAndFastWithFastSettle) {
    const Parameters p = dc_filtered();
    const double tau = 1 / (2 * pi * 40e3);
    ASSERT_NEAR(moved_after(p, 9, 128, false, tau), 1 - std::exp(-1.0), 0.01) << "one time constant of 40 kHz";
    ASSERT_NEAR(moved_after(p, 9, 128, false, 0.1 * tau), 1 - std::exp(-0.1), 0.01) << "a tenth of it";
    ASSERT_TRUE(moved_after(p, 9, 128, true, 200e-9) > 0.99) << "settled in 200 ns with fast_settle";
}

TEST(Event, AnOffsetStepPassesItsOwnPoleAndThenTheDCPathsFilter) {
    const Parameters p = dc_filtered();
    const double slow = 1 / (2 * pi * 40e3), fast = 1 / (2 * pi * 1e6);
    for (const double t : {0.5e-6, 2e-6, 8e-6}) {
        const double expected = 1 - (slow * std::exp(-t / slow) - fast * std::exp(-t / fast)) / (slow - fast);
        ASSERT_NEAR(moved_after(p, 8, 228, false, t), expected, 0.01) << "two poles in series at " << t * 1e6 << " us";
    }
}

TEST(Event, ASetWithoutTheDCPathsPolesRunsHeldCodesAndStopsAtABandChange) {
    Parameters p = dc_filtered();
    p.dc_path_pole_hz = p.dc_path_fast_pole_hz = 0;
    validate(p);
    fixtures::FixedController controller(codes(30, 60, 1));
    LoopModel model(p, controller, quiet(0));
    model.run_until(100e-9);
    ASSERT_NEAR(model.frequency_hz(), 4e9, 1e6) << "held codes run";
    controller.codes_.band = 9;
    ASSERT_THROW(model.run_until(200e-9), std::exception) << "a band change without the DC path's poles";
    p.dc_path_fast_pole_hz = 1e6;
    ASSERT_THROW(validate(p), std::exception) << "one DC path pole without the other";
}

TEST(Event, ReferenceTimingNoiseLandsEachEdgeOffAFixedGridWithoutWandering) {
    Parameters p = second_order();
    p.ring_white_a2_per_hz = 1e-60;
    p.ring_flicker_a2 = 0;
    p.pump_noise = {{1, 1e-60, 0}, {255, 1e-60, 0}};
    const double sigma = 10e-12;
    p.reference_path_s2_per_hz = 2 * sigma * sigma / p.reference_hz;
    fixtures::FixedController controller(codes(0, 60, 1));  // loop open
    RunOptions options = quiet(0);
    options.noise = true;
    LoopModel model(p, controller, options);
    model.run_until(8.1e-6);
    const auto& cycles = model.cycles();
    ASSERT_TRUE(cycles.size() > 1900) << "about 2000 cycles";
    double early = 0, late = 0;
    const size_t count = 200;
    for (size_t n = 0; n < count; ++n) {
        const size_t last = cycles.size() - count + n;
        early += std::pow(cycles[n].time_s - (n + 1) * 4e-9, 2) / count;
        late += std::pow(cycles[last].time_s - (last + 1) * 4e-9, 2) / count;
    }
    ASSERT_NEAR(std::sqrt(early), sigma, 0.15 * sigma) << "rms off the grid, first 200 edges";
    ASSERT_NEAR(std::sqrt(late), sigma, 0.15 * sigma) << "rms off the grid, last 200 edges";
}

TEST(Event, TheEventDrivenPumpNoiseIsItsOwnCodesAndACodeOutsideTheTableStopsTheRun) {
    Parameters p = second_order();
    p.ring_white_a2_per_hz = 1e-60;
    p.ring_flicker_a2 = 0;
    p.reference_path_s2_per_hz = 1e-60;
    RunOptions options = quiet(0);
    options.noise = true;
    auto spread = [&](int code) {
        fixtures::FixedController controller(codes(code, 60, 1));
        LoopModel model(p, controller, options);
        model.run_until(2e-6);
        double sum = 0;
        int count = 0;
        for (const CycleRecord& cycle : model.cycles())
            if (cycle.time_s > 0.5e-6) sum += cycle.phase_error_s * cycle.phase_error_s, ++count;
        return std::sqrt(sum / count);
    };

    // Loud at 64 and quiet at 16 and 32, so the code in use decides
    p.pump_noise = {{16, 1e-30, 0}, {32, 1e-30, 0}, {64, 1e-18, 0}, {255, 1e-18, 0}};
    const double loud = spread(64), quiet_code = spread(30);
    ASSERT_TRUE(loud > 0.1e-12) << "noise at the loud code, got " << loud;
    ASSERT_TRUE(quiet_code < 1e-3 * loud) << "none at the quiet code, got " << quiet_code;
    ASSERT_THROW(spread(8), std::exception) << "code 8 below the table";
}
