// Loop cases run with pll_ctrl
#include "rows.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace pll::model {

namespace {

double strength(const Parameters& p, int icp16, int gain) {
    const LinearLoop loop = linearise(p, LoopCodes{16, 0, 0, gain, pump_code(icp16, 16), 0});
    return loop.icp_a * loop.kvco_hz_per_v;
}

// Runs in short slices until a condition holds or the limit passes
template <typename Condition>
bool run_while_not(LoopModel& model, double limit_s, Condition done) {
    while (model.time_s() < limit_s) {
        model.run_until(model.time_s() + 10e-6);
        if (done()) return true;
    }
    return false;
}

}  // namespace

void write_bound(Controller& controller, int zeta, int speed, const Bound& bound) {
    const int index = 4 * zeta + speed;
    controller.write_register(registers::bounds | (index << 1), static_cast<std::uint16_t>(bound.icp16_max << 8 | bound.icp16_min));
    controller.write_register(registers::bounds | (index << 1) | 1, static_cast<std::uint16_t>(bound.gain_max << 8 | bound.gain_min));
}

void write_single_bound(Controller& controller, int zeta, const Bound& bound) {
    for (int z = 0; z < damping_codes; ++z)
        for (int speed = 0; speed < 4; ++speed) write_bound(controller, z, speed, z == zeta ? bound : Bound{});
}

void write_pump_scale(Controller& controller, const PumpScale& scale) {
    for (int index = 0; index < 4; ++index)
        controller.write_register(pump_scale_register, static_cast<std::uint16_t>(index << 8 | scale[index]));
}

void write_search_step(Controller& controller, int icp16_step, int gain_step) {
    if (icp16_step < 0 || icp16_step > 64 || gain_step < 0 || gain_step > 64 || icp16_step + gain_step == 0)
        throw std::invalid_argument("search step " + std::to_string(icp16_step) + ", " + std::to_string(gain_step) +
                                    " is not 0 to 64 on each axis with one above 0");
    controller.write_register(registers::step, static_cast<std::uint16_t>(gain_step << 8 | icp16_step));
}

bool run_until_locked(LoopModel& model, Controller& controller, double limit_s) {
    return run_while_not(model, limit_s, [&] {
        const unsigned status = controller.read_register(registers::status);
        const unsigned sequencer = controller.read_register(registers::sequencer);
        return (status & registers::status_startup_done) && (status & registers::status_lock) &&
               ((sequencer >> 6) & 3) == 1;
    });
}

GridCodes strongest_code(const Parameters& parameters, const Bound& bound) {
    GridCodes best{bound.icp16_max, bound.gain_max};
    double most = 0;
    for (int icp16 : {bound.icp16_min, bound.icp16_max})
        for (int gain : {bound.gain_min, bound.gain_max})
            if (strength(parameters, icp16, gain) > most) most = strength(parameters, icp16, gain), best = {icp16, gain};
    return best;
}

GridCodes weakest_code(const Parameters& parameters, const Bound& bound) {
    GridCodes best{bound.icp16_min, bound.gain_min};
    double least = 1e300;
    for (int icp16 : {bound.icp16_min, bound.icp16_max})
        for (int gain : {bound.gain_min, bound.gain_max})
            if (strength(parameters, icp16, gain) < least) least = strength(parameters, icp16, gain), best = {icp16, gain};
    return best;
}

double jitter_with_ripple_ps(const Parameters& parameters, int zeta, int icp16, int gain, double ripple_v) {
    const LoopCodes codes{16, 0, 0, gain, pump_code(icp16, 16), zeta};
    const double random = estimate_jitter(parameters, codes).total_ps;
    const double wander = ripple_v > 0 ? ripple_wander_rms_s(parameters, codes, ripple_v, 10e6) * 1e12 : 0;
    return std::sqrt(random * random + wander * wander);
}

double best_jitter_ps(const Parameters& parameters, int zeta, const Bound& bound, double ripple_v) {
    // The jitter depends on the codes through the loop strength alone, so
    // walk the gain at the two pump ends and the pump at the two gain ends
    double best = 1e300;
    const int stride = 4;
    for (int icp16 = bound.icp16_min; icp16 <= bound.icp16_max; icp16 += stride)
        for (int gain = bound.gain_min; gain <= bound.gain_max; gain += stride)
            best = std::min(best, jitter_with_ripple_ps(parameters, zeta, icp16, gain, ripple_v));
    return best;
}

StepFigures nstep_case(const Parameters& parameters, Controller& controller, int zeta, const GridCodes& code,
                       const RunOptions& options, double limit_s) {
    StepFigures figures;
    RunOptions quiet = options;
    quiet.keep_cycles = false;
    LoopModel model(parameters, controller, quiet);

    // Lock at N = 12 on one code, with the background search held off
    write_single_bound(controller, zeta, Bound{code.icp16, code.icp16, code.gain, code.gain});
    write_pump_scale(controller, options.pump_scale);
    controller.write_register(registers::threshold, 0xffff);
    controller.write_register(registers::ratio, 12);
    figures.locked = run_until_locked(model, controller, limit_s);
    if (!figures.locked) return figures;
    model.run_until(model.time_s() + 20e-6);
    figures.band12 = controller.outputs().band;
    figures.offset12 = controller.outputs().offset;

    // Step to 14 and watch 4 us
    const double step_time = model.time_s();
    const double new_period = 1 / (14 * parameters.reference_hz);
    double worst = 0, shortest = 1;
    model.on_cycle = [&](const CycleRecord& cycle) {
        if (cycle.time_s <= step_time) return;
        shortest = std::min(shortest, cycle.shortest_half_period_s / new_period);
        if (cycle.time_s >= step_time + 400e-9) worst = std::max(worst, std::abs(cycle.phase_error_s));
    };
    controller.write_register(registers::ratio, 14);
    model.run_until(step_time + 4e-6);
    model.on_cycle = nullptr;
    figures.band14 = controller.outputs().band;
    figures.offset14 = controller.outputs().offset;
    figures.error_ps = worst * 1e12;
    figures.pulse_pct = shortest * 100;
    figures.cpu_model_s = model.time_s();
    return figures;
}

SearchFigures search_case(const Parameters& parameters, Controller& controller, int zeta, const Bound& bound,
                          const GridCodes& start, const RunOptions& options, double limit_s) {
    SearchFigures figures;
    figures.zeta = zeta;
    figures.start = start;
    RunOptions quiet = options;
    quiet.keep_cycles = false;
    LoopModel model(parameters, controller, quiet);

    // Lock on the starting code alone
    write_single_bound(controller, zeta, Bound{start.icp16, start.icp16, start.gain, start.gain});
    write_pump_scale(controller, options.pump_scale);
    controller.write_register(registers::threshold, 0xffff);
    figures.locked = run_until_locked(model, controller, limit_s);
    if (!figures.locked) return figures;

    // Open the whole bound and start the search, watching every cycle
    double worst = 0;
    model.on_cycle = [&](const CycleRecord& cycle) { worst = std::max(worst, std::abs(cycle.phase_error_s)); };
    const double search_start = model.time_s();
    write_single_bound(controller, zeta, bound);
    write_search_step(controller, options.search_step_icp16, options.search_step_gain);
    controller.write_register(registers::command, registers::command_search);
    bool started = run_while_not(model, limit_s, [&] {
        return (controller.read_register(registers::status) & registers::status_search) != 0;
    });
    figures.finished = started && run_while_not(model, limit_s, [&] {
        return (controller.read_register(registers::status) & registers::status_search) == 0;
    });
    model.on_cycle = nullptr;
    figures.search_time_s = model.time_s() - search_start;

    const unsigned loop = controller.read_register(registers::loop);
    figures.end = GridCodes{static_cast<int>(loop & 0xff), static_cast<int>(loop >> 8)};
    figures.step_error_ps = worst * 1e12;
    figures.end_jitter_ps = jitter_with_ripple_ps(parameters, zeta, figures.end.icp16, figures.end.gain, options.ripple_v);
    figures.best_jitter_ps = best_jitter_ps(parameters, zeta, bound, options.ripple_v);
    figures.jitter_ratio = figures.end_jitter_ps / figures.best_jitter_ps;
    return figures;
}

}  // namespace pll::model

namespace pll::model {

ReadingPoint reading_point(const Parameters& parameters, Controller& controller, int zeta, const GridCodes& code,
                           const RunOptions& options, int readings, double limit_s) {
    ReadingPoint point;
    point.code = code;
    point.bandwidth_hz = linearise(parameters, LoopCodes{16, 0, 0, code.gain, pump_code(code.icp16, 16), zeta}).bandwidth_hz;
    point.jitter_ps = jitter_with_ripple_ps(parameters, zeta, code.icp16, code.gain, options.ripple_v);
    RunOptions quiet = options;
    quiet.keep_cycles = false;
    LoopModel model(parameters, controller, quiet);
    write_single_bound(controller, zeta, Bound{code.icp16, code.icp16, code.gain, code.gain});
    write_pump_scale(controller, options.pump_scale);
    controller.write_register(registers::threshold, 0xffff);
    point.locked = run_until_locked(model, controller, limit_s);
    if (!point.locked) return point;

    // Skip the reading in progress, then collect whole ones
    auto count = [&] { return static_cast<unsigned>(controller.read_register(registers::reading + 1) >> 8); };
    unsigned last = count();
    bool first = true;
    double low = 1e300, high = -1e300, sum = 0;
    while (point.readings < readings && model.time_s() < limit_s) {
        model.run_until(model.time_s() + 5e-6);
        if (count() == last) continue;
        last = count();
        if (first) {
            first = false;
            continue;
        }
        const double value = controller.read_register(registers::reading) +
                             65536.0 * (controller.read_register(registers::reading + 1) & 0xf);
        low = std::min(low, value);
        high = std::max(high, value);
        sum += value;
        ++point.readings;
    }
    if (point.readings > 0) {
        point.reading_mean = sum / point.readings;
        point.reading_spread = high - low;
    }
    return point;
}

std::vector<GridCodes> codes_across(const Parameters& parameters, const Bound& bound, int count) {
    const GridCodes low = weakest_code(parameters, bound), high = strongest_code(parameters, bound);
    std::vector<GridCodes> codes;
    for (int i = 0; i < count; ++i) {
        const double t = count > 1 ? static_cast<double>(i) / (count - 1) : 0;
        codes.push_back(GridCodes{static_cast<int>(std::lround(low.icp16 + t * (high.icp16 - low.icp16))),
                                  static_cast<int>(std::lround(low.gain + t * (high.gain - low.gain)))});
    }
    return codes;
}

int discordant_pairs(const std::vector<ReadingPoint>& points) {
    int discordant = 0;
    for (size_t i = 0; i < points.size(); ++i)
        for (size_t j = i + 1; j < points.size(); ++j)
            if ((points[i].reading_mean - points[j].reading_mean) * (points[i].jitter_ps - points[j].jitter_ps) < 0)
                ++discordant;
    return discordant;
}

WarmingFigures warming_case(const Parameters& cold, const Parameters& hot, Controller& controller, int zeta,
                            const Bound& bound, const RunOptions& options, double ramp_s, double limit_s) {
    WarmingFigures figures;
    RunOptions quiet = options;
    quiet.keep_cycles = false;
    LoopModel model(cold, controller, quiet);
    const GridCodes code = weakest_code(cold, bound);
    write_single_bound(controller, zeta, Bound{code.icp16, code.icp16, code.gain, code.gain});
    write_pump_scale(controller, options.pump_scale);
    controller.write_register(registers::threshold, 0xffff);
    figures.locked = run_until_locked(model, controller, limit_s);
    if (!figures.locked) return figures;
    figures.offset_start = controller.outputs().offset;

    // Ramp the tuning from cold to hot, then hold hot for a tenth of the ramp
    double worst = 0;
    model.on_cycle = [&](const CycleRecord& cycle) { worst = std::max(worst, std::abs(cycle.phase_error_s)); };
    const double start = model.time_s();
    while (model.time_s() < start + 1.1 * ramp_s) {
        model.blend_with(hot, (model.time_s() - start) / ramp_s);
        model.run_until(model.time_s() + 2e-6);
        const unsigned status = controller.read_register(registers::status);
        if (status & 2u) figures.lost = true;
        if (status & 16u) figures.recal_request = true;
    }
    model.on_cycle = nullptr;
    figures.error_ps = worst * 1e12;
    figures.offset_end = controller.outputs().offset;
    return figures;
}

}  // namespace pll::model
