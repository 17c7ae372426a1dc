// Event-driven loop model
#include "loop_model.hpp"

#include <algorithm>
#include <cmath>
#include <deque>
#include <limits>
#include <random>
#include <stdexcept>
#include <string>

#include "analysis.hpp"

namespace pll::model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double never = std::numeric_limits<double>::infinity();

// Sampler bits s2 s1 s0 for each sixth of the ring cycle after p0 rises
constexpr int sampler_states[6] = {0b011, 0b001, 0b101, 0b100, 0b110, 0b010};

// Normal draws by Box-Muller, so that a seed gives the same run with every library
class Normal {
public:
    explicit Normal(unsigned seed) : engine_(seed) {}
    double operator()() {
        if (spare_valid_) {
            spare_valid_ = false;
            return spare_;
        }
        double u1;
        do u1 = uniform(); while (u1 <= 0);
        const double u2 = uniform();
        const double radius = std::sqrt(-2 * std::log(u1));
        spare_ = radius * std::sin(2 * pi * u2);
        spare_valid_ = true;
        return radius * std::cos(2 * pi * u2);
    }

private:
    double uniform() { return (engine_() >> 5) * (1.0 / 134217728.0); }
    std::mt19937 engine_;
    double spare_ = 0;
    bool spare_valid_ = false;
};

// One Ornstein-Uhlenbeck term of a flicker noise
struct FlickerTerm {
    double decay = 0;   // over one reference period
    double drive = 0;   // standard deviation of the innovation
    double value = 0;   // rad/s for the ring, s for the reference path
};

// Terms with corners a factor of 3 apart from 3 kHz to `top`, whose sum has a
// one-sided density of `flicker` / f over that span
std::vector<FlickerTerm> flicker_terms(double flicker, double period, double top_hz) {
    std::vector<FlickerTerm> terms;
    const double ratio = 3.0;
    for (double rate = 2 * pi * 3e3; rate < 2 * pi * top_hz; rate *= ratio) {
        FlickerTerm term;
        term.decay = std::exp(-rate * period);
        const double variance = flicker * std::log(ratio);
        term.drive = std::sqrt(variance * (1 - term.decay * term.decay));
        terms.push_back(term);
    }
    return terms;
}

}  // namespace

struct LoopModel::State {
    const Parameters& parameters;
    Controller& controller;
    RunOptions options;
    Normal normal;

    // Corner blend for the warming case
    const Parameters* other = nullptr;
    double weight = 0;

    double time = 0;
    double period = 0;

    // Filter: vctrl on C3, and the voltage on C
    double vctrl = 0, vseries = 0;

    // Control and offset paths behind their poles, and the DC current path
    // (band current times the offset factor) behind its filter
    double control_filtered = 0;  // vctrl - vref after the V-to-I pole
    double offset_filtered = 0;   // offset factor - 1 after the offset pole
    double dc_filtered = 0;       // A
    int dc_band = -1, dc_offset = -1;

    // Ring phase in cycles and the divider
    double theta = 0;
    double next_feedback_theta = 0;
    int active_ratio = 16;
    double frequency = 0;         // at `time`
    double fastest = 0;           // since the last record

    // PFD and unlock detector
    bool up = false, down = false;
    double up_time = 0, down_time = 0;
    double reset_time = never;
    double next_reference = 0;
    bool reference_running = true;
    double feedback_arrival = never;
    bool slip_ref = false, slip_fb = false;

    // Sampler, retimed twice
    std::deque<int> sampled{0, 0};

    // Noise. The reference edges keep to a grid, next_grid, and each one
    // lands off it by the reference path's timing noise.
    double white_step_cycles = 0;
    double reference_jitter_s = 0;
    double next_grid = 0;
    std::vector<FlickerTerm> flicker;
    std::vector<FlickerTerm> reference_flicker;
    int charge_code = -1;
    double charge_sigma_c = 0;    // pump noise charge of one reset pulse at charge_code

    ControllerOutputs codes;
    std::vector<CycleRecord> records;

    State(const Parameters& p, Controller& c, const RunOptions& o)
        : parameters(p), controller(c), options(o), normal(o.seed) {}

    int ratio_code() const { return 2 * (std::clamp(codes.sel, 0, 4) + 4); }

    int band_code() const { return std::clamp(codes.band, 0, band_codes - 1); }

    // Ring frequency at a filter and path state, with ripple. The other
    // corner of a blend takes the DC path's current in proportion to its own
    // band current.
    double ring_hz(double at_time, double control, double dc) const {
        auto one = [&](const Parameters& p) {
            const double scale = p.band_current_a[band_code()] / parameters.band_current_a[band_code()];
            const double current = dc * scale + copy_factor(p, dc * scale) * control_current(p, codes.gain, control);
            return ring_frequency(p, std::max(current, 1e-9));
        };
        double f = one(parameters);
        if (other && weight > 0) f = (1 - weight) * f + weight * one(*other);
        if (options.ripple_v > 0)
            f *= 1 + supply_sensitivity(parameters, options.ripple_hz) * options.ripple_v / 0.01 *
                         std::sin(2 * pi * options.ripple_hz * at_time);
        return f;
    }

    // Pump current at a control voltage. Past the characterised window each
    // source runs out of headroom toward its rail, so vctrl stays between
    // the rails and a loop pushed beyond its window loses lock.
    double pump_current(double at_vctrl) const {
        double current = parameters.vctrl_leakage_a;
        if (codes.pump_en) {
            const int code = std::clamp(codes.icp, 0, dac_codes - 1);
            const double up_room =
                std::clamp((parameters.vdd_v - at_vctrl) / (parameters.vdd_v - parameters.control_high_v), 0.0, 1.0);
            const double down_room = std::clamp(at_vctrl / parameters.control_low_v, 0.0, 1.0);
            if (up) current += parameters.icp_up_a[code] * up_room;
            if (down) current -= parameters.icp_down_a[code] * down_room;
        }
        return current;
    }

    double offset_target() const {
        return parameters.offset_factor[std::clamp(codes.offset, 0, dac_codes - 1)] - 1;
    }

    // A set without the DC path's poles serves held codes only
    void check_dc_path() {
        if (parameters.dc_path_pole_hz > 0) return;
        if (dc_band >= 0 && (codes.band != dc_band || codes.offset != dc_offset))
            throw std::runtime_error("loop model: band or offset changed, and the DC path's pole is not characterised");
        dc_band = codes.band;
        dc_offset = codes.offset;
    }

    // Advance every continuous state by h with the PFD fixed
    struct Snapshot {
        double vctrl, vseries, control, offset, dc, theta, frequency;
    };
    Snapshot advance(double h) const {
        Snapshot next{};
        const double r = parameters.resistance_ohm[std::clamp(codes.zeta, 0, damping_codes - 1)];
        const double c = parameters.capacitance_f, c3 = parameters.capacitance3_f;
        double mean_vctrl = parameters.vref_v;
        if (codes.vc_preset) {
            next.vctrl = next.vseries = parameters.vref_v;
        } else {
            // Closed form: the total charge ramps and the difference across R relaxes
            const double current = pump_current(vctrl);
            const double charge = c3 * vctrl + c * vseries;
            const double tau = r * c * c3 / (c + c3);
            const double settled = current * r * c / (c + c3);
            const double start = vctrl - vseries - settled;
            const double decay = std::exp(-h / tau);
            const double difference = settled + start * decay;
            next.vctrl = (charge + current * h + c * difference) / (c + c3);
            next.vseries = next.vctrl - difference;

            // Hold both nodes between the rails, which a step longer than the
            // headroom's ramp could cross
            next.vctrl = std::clamp(next.vctrl, 0.0, parameters.vdd_v);
            next.vseries = std::clamp(next.vseries, 0.0, parameters.vdd_v);
            const double mean_difference = settled + (h > 0 ? start * tau * (1 - decay) / h : start);
            mean_vctrl = (charge + 0.5 * current * h + c * mean_difference) / (c + c3);
        }

        // Pass the mean of each path's input through its pole
        auto pole_step = [h](double value, double input, double rate, double& mean) {
            const double decay = std::exp(-rate * h);
            mean = input + (rate * h > 1e-12 ? (value - input) * (1 - decay) / (rate * h) : value - input);
            return input + (value - input) * decay;
        };
        double control_mean = 0, offset_mean = 0;
        next.control = pole_step(control_filtered, mean_vctrl - parameters.vref_v, 2 * pi * parameters.vi_pole_hz,
                                 control_mean);
        const double pole = codes.fast_settle ? parameters.fast_settle_pole_hz : parameters.offset_pole_hz;
        next.offset = pole_step(offset_filtered, offset_target(), 2 * pi * pole, offset_mean);

        // The DC path takes the offset path's mean over the step as its input
        const double dc_input = parameters.band_current_a[band_code()] * (1 + offset_mean);
        double dc_mean = dc_input;
        next.dc = dc_input;
        if (parameters.dc_path_pole_hz > 0) {
            const double dc_pole = codes.fast_settle ? parameters.dc_path_fast_pole_hz : parameters.dc_path_pole_hz;
            next.dc = pole_step(dc_filtered, dc_input, 2 * pi * dc_pole, dc_mean);
        }
        next.frequency = ring_hz(time + h, next.control, next.dc);
        next.theta = theta + h * ring_hz(time + 0.5 * h, control_mean, dc_mean);
        return next;
    }

    void commit(const Snapshot& next, double h) {
        vctrl = next.vctrl;
        vseries = next.vseries;
        control_filtered = next.control;
        offset_filtered = next.offset;
        dc_filtered = next.dc;
        theta = next.theta;
        frequency = next.frequency;
        fastest = std::max(fastest, frequency);
        time += h;
    }

    ControllerInputs inputs() const {
        ControllerInputs in;
        in.state = sampled.front();
        in.slip_ref = slip_ref;
        in.slip_fb = slip_fb;
        // A higher trim code lowers the comparator's trip point
        const double trim = (codes.cmp_trim - 16) * parameters.comparator_trim_step_v;
        in.vc_high = vctrl - parameters.vref_v + parameters.comparator_offset_v + trim > 0;
        return in;
    }

    void apply_codes() {
        codes = controller.outputs();
        check_dc_path();
    }

    // Both PFD inputs have risen: record the cycle and schedule the reset
    void both_high() {
        reset_time = time + parameters.pfd_reset_s;
        if (options.noise && codes.pump_en && codes.icp > 0) {
            if (codes.icp != charge_code) {
                charge_code = codes.icp;
                charge_sigma_c = std::sqrt(pump_noise_at(parameters, codes.icp).white_a2_per_hz / 2 * parameters.pfd_reset_s);
            }
            vctrl += charge_sigma_c * normal() / parameters.capacitance3_f;
        }
        CycleRecord record;
        record.time_s = up_time;
        record.phase_error_s = down_time - up_time;
        record.vctrl_v = vctrl;
        record.frequency_hz = frequency;
        record.shortest_half_period_s = fastest > 0 ? 0.5 / fastest : 0;
        record.ratio = active_ratio;
        record.state = sampled.back();
        record.codes = codes;
        if (options.keep_cycles) records.push_back(record);
        fastest = frequency;
        if (on_cycle_pending) on_cycle_pending(record);
    }

    void reference_edge() {
        slip_ref = up;
        if (reset_time == never) {
            if (!up) up_time = time;
            up = true;
            if (down) both_high();
        }

        // Sample the ring at the delayed edge
        const double delay = parameters.reference_delay_s +
                             parameters.sample_delay_s[std::clamp(codes.dly, 0, delay_codes - 1)];
        const double phase = theta + frequency * delay;
        const int sixth = static_cast<int>(std::floor(6 * (phase - std::floor(phase)))) % 6;
        sampled.push_back(sampler_states[sixth]);
        const ControllerInputs in = inputs();
        sampled.pop_front();

        // Add one period of phase noise
        if (options.noise) {
            double drift = white_step_cycles * normal();
            for (FlickerTerm& term : flicker) {
                term.value = term.value * term.decay + term.drive * normal();
                drift += term.value * period / (2 * pi);
            }
            theta += drift;
        }

        controller.clock_reference(in);
        apply_codes();

        next_grid += period;
        next_reference = reference_running ? next_grid + reference_offset() : never;
    }

    // Timing noise of the reference path for the next edge
    double reference_offset() {
        if (!options.noise) return 0;
        double offset = reference_jitter_s * normal();
        for (FlickerTerm& term : reference_flicker) {
            term.value = term.value * term.decay + term.drive * normal();
            offset += term.value;
        }
        return offset;
    }

    void feedback_edge() {
        feedback_arrival = never;
        slip_fb = down;
        if (reset_time == never) {
            if (!down) down_time = time;
            down = true;
            if (up) both_high();
        }
        controller.clock_feedback(inputs());
        apply_codes();
    }

    void reset_pfd() {
        reset_time = never;
        up = down = false;
    }

    // Runs the events and the continuous state up to `end`
    void run(double end) {
        const double largest_step = 0.5e-9;
        while (time < end) {
            const double next_event = std::min({end, next_reference, reset_time, feedback_arrival});
            double h = std::min(next_event - time, largest_step);
            if (h < 0) h = 0;
            Snapshot next = advance(h);
            if (!(next.frequency > 0 && next.frequency < 1e12))
                throw std::runtime_error("loop model: ring frequency " + std::to_string(next.frequency) + " Hz at " +
                                         std::to_string(time) + " s");

            // Cut the step at the ring's terminal count
            if (next.theta >= next_feedback_theta && h > 0) {
                // Newton on the crossing, from the mean rate over the step
                double cut = h * (next_feedback_theta - theta) / (next.theta - theta);
                for (int i = 0; i < 3; ++i) {
                    next = advance(cut);
                    cut = std::clamp(cut + (next_feedback_theta - next.theta) / next.frequency, 0.0, h);
                }
                const double high = cut;
                next = advance(high);
                next.theta = next_feedback_theta;
                commit(next, high);
                next_feedback_theta += active_ratio = ratio_code();
                feedback_arrival = time + parameters.feedback_delay_s;
                continue;
            }
            commit(next, h);

            if (time >= feedback_arrival) feedback_edge();
            if (time >= reset_time) reset_pfd();
            if (time >= next_reference) reference_edge();
        }
    }

    std::function<void(const CycleRecord&)> on_cycle_pending;
};

LoopModel::LoopModel(const Parameters& parameters, Controller& controller, const RunOptions& options)
    : state_(std::make_unique<State>(parameters, controller, options)) {
    validate(parameters);
    State& s = *state_;
    s.period = 1 / parameters.reference_hz;

    // Noise sequences at the lock frequency of N = 16, the stages' own noise and the bias's together
    const FrequencyNoise ring_noise = ring_frequency_noise(parameters, 16 * parameters.reference_hz);
    const double white = ring_noise.white_hz2_per_hz;
    s.white_step_cycles = std::sqrt(2 * pi * pi * white * s.period) / (2 * pi);
    s.flicker = flicker_terms(4 * pi * pi * ring_noise.flicker_hz2, s.period, 1e9);  // S_omega = flicker / f

    // Reference path as white timing noise at each edge and its flicker up to
    // a fifth of the reference, above which it counts as white
    s.reference_jitter_s = std::sqrt(parameters.reference_path_s2_per_hz * parameters.reference_hz / 2);
    s.reference_flicker = flicker_terms(parameters.reference_path_flicker_s2, s.period, parameters.reference_hz / 5);

    // Start from reset with the filter at rest
    controller.reset();
    s.apply_codes();
    s.vctrl = s.vseries = options.start_locked || options.control_start_v < 0 ? parameters.vref_v : options.control_start_v;
    s.offset_filtered = s.offset_target();
    s.dc_filtered = parameters.band_current_a[s.band_code()] * (1 + s.offset_filtered);
    s.control_filtered = s.vctrl - parameters.vref_v;
    s.frequency = s.ring_hz(0, s.control_filtered, s.dc_filtered);
    s.active_ratio = s.ratio_code();

    // Place the first fb edge start_phase_error after the first reference edge
    s.next_grid = s.next_reference = s.period;
    s.next_feedback_theta = s.active_ratio;
    s.theta = s.next_feedback_theta -
              s.frequency * (s.period + options.start_phase_error_s - parameters.feedback_delay_s);
}

LoopModel::~LoopModel() = default;

void LoopModel::run_until(double time_s) {
    state_->on_cycle_pending = on_cycle;
    state_->run(time_s);
}

void LoopModel::run_cycles(long cycles) { run_until(state_->time + cycles * state_->period); }

void LoopModel::set_reference_running(bool running) {
    State& s = *state_;
    if (running && !s.reference_running) s.next_grid = s.next_reference = s.time + s.period;
    if (!running) s.next_reference = never;
    s.reference_running = running;
}

void LoopModel::blend_with(const Parameters& other, double weight) {
    state_->other = &other;
    state_->weight = std::clamp(weight, 0.0, 1.0);
}

double LoopModel::time_s() const { return state_->time; }
double LoopModel::vctrl_v() const { return state_->vctrl; }
double LoopModel::frequency_hz() const { return state_->frequency; }
const std::vector<CycleRecord>& LoopModel::cycles() const { return state_->records; }

}  // namespace pll::model
