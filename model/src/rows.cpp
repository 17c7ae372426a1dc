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

namespace {

// pll_ctrl with its loop codes replaced at N = 16, so that the loop runs on
// another (icp16, gain) while the controller goes on reading as before
class CodeOverride final : public Controller {
public:
    explicit CodeOverride(Controller& inner) : inner_(inner) {}
    GridCodes code;
    bool active = false;

    void reset() override { inner_.reset(); }
    void clock_reference(const ControllerInputs& inputs) override { inner_.clock_reference(inputs); }
    void clock_feedback(const ControllerInputs& inputs) override { inner_.clock_feedback(inputs); }
    ControllerOutputs outputs() const override {
        ControllerOutputs out = inner_.outputs();
        if (active) {
            out.icp = pump_code(code.icp16, 16);
            out.gain = code.gain;
        }
        return out;
    }
    void write_register(int address, std::uint16_t data) override { inner_.write_register(address, data); }
    std::uint16_t read_register(int address) override { return inner_.read_register(address); }

private:
    Controller& inner_;
};

}  // namespace

std::vector<ReadingPoint> reading_session(const Parameters& parameters, Controller& controller, int zeta,
                                          const std::vector<GridCodes>& codes, const RunOptions& options, int readings,
                                          double limit_s) {
    if (codes.empty()) throw std::invalid_argument("a reading session needs at least one code");
    std::vector<ReadingPoint> points;
    RunOptions quiet = options;
    quiet.keep_cycles = false;
    CodeOverride fixture(controller);
    LoopModel model(parameters, fixture, quiet);
    const GridCodes first = codes.front();
    write_single_bound(controller, zeta, Bound{first.icp16, first.icp16, first.gain, first.gain});
    write_pump_scale(controller, options.pump_scale);
    controller.write_register(registers::threshold, 0xffff);
    const bool locked = run_until_locked(model, controller, limit_s);
    if (locked && controller.outputs().sel != 4) throw std::runtime_error("a reading session runs at N = 16");

    auto count = [&] { return static_cast<unsigned>(controller.read_register(registers::reading + 1) >> 8); };
    for (const GridCodes& code : codes) {
        ReadingPoint point;
        point.code = code;
        const LoopCodes loop{16, 0, 0, code.gain, pump_code(code.icp16, 16), zeta};
        point.bandwidth_hz = linearise(parameters, loop).bandwidth_hz;
        point.jitter_ps = jitter_with_ripple_ps(parameters, zeta, code.icp16, code.gain, options.ripple_v);
        point.locked = locked;
        fixture.code = code;
        fixture.active = true;

        // Skip the reading in progress, then collect whole ones
        unsigned last = count();
        bool started = false;
        while (locked && static_cast<int>(point.values.size()) < readings && model.time_s() < limit_s) {
            model.run_until(model.time_s() + 5e-6);
            if (count() == last) continue;
            last = count();
            if (!started) {
                started = true;
                continue;
            }
            point.values.push_back(controller.read_register(registers::reading) +
                                   65536.0 * (controller.read_register(registers::reading + 1) & 0xff));
            const unsigned span = controller.read_register(registers::detector);
            point.span_codes = static_cast<int>((span >> 5 & 31) - (span & 31) + 1);
        }
        point.readings = static_cast<int>(point.values.size());
        point.reading_mean = mean_of(point.values);
        point.reading_sigma = sigma_of(point.values);
        points.push_back(point);
    }
    return points;
}

double mean_of(const std::vector<double>& values) {
    double sum = 0;
    for (double value : values) sum += value;
    return values.empty() ? 0 : sum / values.size();
}

double sigma_of(const std::vector<double>& values) {
    if (values.size() < 2) return 0;
    const double mean = mean_of(values);
    double squares = 0;
    for (double value : values) squares += (value - mean) * (value - mean);
    return std::sqrt(squares / (values.size() - 1));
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

double pooled_sigma(const std::vector<ReadingPoint>& points, bool relative) {
    double squares = 0;
    int freedom = 0;
    for (const ReadingPoint& point : points) {
        if (point.values.size() < 2) throw std::invalid_argument("a pooled sigma needs two readings or more at each code");
        const double scale = relative ? point.reading_mean : 1;
        if (!(scale > 0)) throw std::invalid_argument("a relative sigma needs a positive mean reading");
        const int n = static_cast<int>(point.values.size()) - 1;
        squares += n * (point.reading_sigma / scale) * (point.reading_sigma / scale);
        freedom += n;
    }
    if (freedom == 0) throw std::invalid_argument("a pooled sigma needs at least one code");
    return std::sqrt(squares / freedom);
}

double step_over_spread(const ReadingPoint& from, const ReadingPoint& to, double sigma) {
    if (from.values.size() < 2 || to.values.size() < 2)
        throw std::invalid_argument("a step over the spread needs two readings or more at each code");
    return std::abs(to.reading_mean - from.reading_mean) / std::max(sigma, 1.0);
}

int discordant_pairs(const std::vector<ReadingPoint>& points) {
    int discordant = 0;
    for (size_t i = 0; i < points.size(); ++i)
        for (size_t j = i + 1; j < points.size(); ++j)
            if ((points[i].reading_mean - points[j].reading_mean) * (points[i].jitter_ps - points[j].jitter_ps) < 0)
                ++discordant;
    return discordant;
}

StartupFigures startup_case(const Parameters& parameters, Controller& controller, const BoundTable& table,
                            const RunOptions& options, int window_register, double limit_s) {
    StartupFigures figures;
    RunOptions quiet = options;
    quiet.keep_cycles = false;
    LoopModel model(parameters, controller, quiet);

    // Load the table as the reset values would, and keep the background search off
    for (int zeta = 0; zeta < damping_codes; ++zeta)
        for (int speed = 0; speed < 4; ++speed) write_bound(controller, zeta, speed, table[zeta][speed]);
    write_pump_scale(controller, table.pump_scale);
    write_search_step(controller, table.icp16_step, table.gain_step);
    controller.write_register(registers::threshold, 0xffff);
    if (window_register != 0) controller.write_register(registers::window, static_cast<std::uint16_t>(window_register));

    figures.locked = run_until_locked(model, controller, limit_s);
    figures.lock_time_s = model.time_s();
    const unsigned loop = controller.read_register(registers::loop);
    const unsigned ring = controller.read_register(registers::ring);
    figures.code = GridCodes{static_cast<int>(loop & 0xff), static_cast<int>(loop >> 8)};
    figures.band = static_cast<int>(ring & 0xf);
    figures.offset = static_cast<int>(ring >> 8);
    figures.zeta = static_cast<int>((controller.read_register(registers::detector) >> 10) & 3);
    return figures;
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
