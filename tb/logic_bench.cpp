// Logic bench
#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "analysis.hpp"
#include "first_cut.hpp"
#include "loop_model.hpp"
#include "report.hpp"
#include "verilated_controller.hpp"

using namespace pll::model;

namespace {

// Register map
constexpr int address_n = 0x00;
constexpr int address_lag = 0x01;
constexpr int address_threshold = 0x02;
constexpr int address_spread = 0x03;
constexpr int address_step = 0x04;
constexpr int address_window = 0x05;
constexpr int address_command = 0x06;
constexpr int address_status = 0x07;
constexpr int address_sequencer = 0x08;
constexpr int address_reading = 0x09;
constexpr int address_reading_high = 0x0a;
constexpr int address_loop = 0x0b;
constexpr int address_ring = 0x0c;
constexpr int address_detector = 0x0d;
constexpr int address_trim = 0x0e;
constexpr int address_stored = 0x10;
constexpr int address_pump_scale = 0x1f;
constexpr int address_bounds = 0x20;

constexpr int command_restart = 1 << 0;
constexpr int command_search = 1 << 1;
constexpr int command_clear = 1 << 2;

constexpr int status_lock = 1 << 0;
constexpr int status_cal_fail = 1 << 3;
constexpr int status_partial = 1 << 6;
constexpr int status_trim_fail = 1 << 5;
constexpr int status_recentre_end = 1 << 4;
constexpr int status_search = 1 << 7;
constexpr int status_startup_done = 1 << 8;

constexpr int mode_search = 2;
constexpr int scan_set = 29;
constexpr int scan_sample = 30;
constexpr int read_window = 32;
constexpr int trim_sample = 2;
constexpr int reference_hz = 250'000'000;

// Reset values of the reading: passes over the span (log2) and SPREAD
constexpr int reset_passes_log2 = 4;
constexpr int reset_spread = 410;

// Bench window: 2^10 reference cycles, so that a whole start-up search fits
// the bench's time; the 4096-cycle reset value is read back in its own check.
constexpr int bench_window_log2 = 10;

int failures = 0;

void progress(const std::string& text) {
    std::fprintf(stderr, "logic: %s\n", text.c_str());
    std::fflush(stderr);
}

void check(bool passed, const std::string& what) {
    if (!passed) ++failures;
    std::fprintf(stderr, "logic:   %s %s\n", passed ? "pass" : "FAIL", what.c_str());
    std::fflush(stderr);
}

int index_of(int ratio) { return (ratio - 8) / 2; }

// Pump code from icp16 and the scale of its N, 128 at N = 16
int scaled_icp(int icp16, int scale) { return std::min((icp16 * scale + 64) / 128, 255); }

// The compiled bound table, for its reset values
BoundTable compiled_table() {
    std::ifstream file("rtl/pll_bounds.svh");
    if (!file) throw std::runtime_error("cannot read rtl/pll_bounds.svh");
    std::stringstream text;
    text << file.rdbuf();
    return parse_bounds_include(text.str());
}

PumpScale table_pump_scale() { return compiled_table().pump_scale; }

// STEP holds the icp16 step in its low byte and the gain step in its high byte
int step_word(int icp16_step, int gain_step) { return icp16_step | gain_step << 8; }

struct Bound {
    int icp_min = 0, icp_max = 0, gain_min = 0, gain_max = 0;
    bool inside(int icp16, int gain) const {
        return icp16 >= icp_min && icp16 <= icp_max && gain >= gain_min && gain <= gain_max;
    }
};

// pll_ctrl between the model and the bench: sees every edge, and can hold
// the unlock detector's outputs stuck
class Probe : public Controller {
public:
    VerilatedController design;
    std::function<void(bool reference)> after_edge;
    bool stuck_slip = false;
    long reference_edges = 0, feedback_edges = 0, slips = 0;

    void reset() override { design.reset(); }
    ControllerInputs last_reference_inputs, last_feedback_inputs;

    void clock_reference(const ControllerInputs& inputs) override {
        last_reference_inputs = inputs;
        ControllerInputs in = inputs;
        if (inputs.slip_ref || inputs.slip_fb) ++slips;
        if (stuck_slip) in.slip_ref = true;
        design.clock_reference(in);
        ++reference_edges;
        if (after_edge) after_edge(true);
    }
    void clock_feedback(const ControllerInputs& inputs) override {
        last_feedback_inputs = inputs;
        ControllerInputs in = inputs;
        if (stuck_slip) in.slip_ref = true;
        design.clock_feedback(in);
        ++feedback_edges;
        if (after_edge) after_edge(false);
    }
    ControllerOutputs outputs() const override { return design.outputs(); }
    void write_register(int address, std::uint16_t data) override { design.write_register(address, data); }
    std::uint16_t read_register(int address) override { return design.read_register(address); }
};

// One closed loop: the model around the Verilated pll_ctrl
class Loop {
public:
    Parameters parameters = fixtures::first_cut();
    Parameters blended;  // the model keeps a reference to the corner it blends toward
    Probe probe;
    std::unique_ptr<LoopModel> model;
    std::array<Bound, 16> bounds{};
    bool watch_bounds = true;
    long bound_escapes = 0;
    long search_cycles = 0;
    double last_phase_error = 0;
    double worst_recent_error = 0;
    std::function<void(bool)> extra;
    bool trace = std::getenv("LOGIC_BENCH_TRACE") != nullptr;
    int last_sequencer = 0;
    std::vector<std::pair<int, std::vector<bool>>> trim_visits;
    bool trim_new_visit = true;
    int trim_code_at_edge = 16;

    explicit Loop(unsigned seed) {
        RunOptions options;
        options.seed = seed;
        options.keep_cycles = false;
        options.start_locked = true;
        model = std::make_unique<LoopModel>(parameters, probe, options);
        model->on_cycle = [this](const CycleRecord& record) {
            last_phase_error = record.phase_error_s;
            worst_recent_error = std::max(worst_recent_error, std::abs(record.phase_error_s));
        };
        probe.after_edge = [this](bool reference) { watch(reference); };
        read_bounds();
    }

    int read(int address) { return probe.read_register(address); }

    void write(int address, int value) {
        probe.write_register(address, static_cast<std::uint16_t>(value));
        while (probe.design.write_pending()) model->run_cycles(1);
    }

    void read_bounds() {
        for (int set = 0; set < 16; ++set) {
            const int icp = read(address_bounds + 2 * set), gain = read(address_bounds + 2 * set + 1);
            bounds[set] = {icp & 0xff, icp >> 8, gain & 0xff, gain >> 8};
        }
    }

    int status() { return read(address_status); }

    // Selects N's entry of PUMP_SCALE with a write of scale 0, then reads it
    int pump_scale(int ratio) {
        if (ratio == 16) return 128;
        write(address_pump_scale, index_of(ratio) << 8);
        const int value = read(address_pump_scale);
        if ((value >> 8) != index_of(ratio)) throw std::runtime_error("PUMP_SCALE did not select N = " + std::to_string(ratio));
        return value & 0xff;
    }

    // Every code the loop runs on while it searches lies inside its bounds
    void watch(bool reference) {
        if (extra) extra(reference);
        if (!reference) return;
        const ControllerOutputs out = probe.outputs();
        const int sequencer = read(address_sequencer);

        // Record the compares of each trim code, in the order taken
        const int state_at_edge = last_sequencer & 63;
        if (state_at_edge == trim_sample) {
            if (trim_visits.empty() || trim_visits.back().second.size() >= 8 || trim_new_visit)
                trim_visits.push_back({trim_code_at_edge, {}});
            trim_visits.back().second.push_back(probe.last_reference_inputs.vc_high);
            trim_new_visit = false;
        } else {
            trim_new_visit = true;
        }
        trim_code_at_edge = out.cmp_trim;
        if (trace && sequencer != last_sequencer) {
            std::fprintf(stderr, "logic: trace %ld seq %d mode %d band %d offset %d icp %d gain %d zeta %d dly %d "
                                 "pump %d preset %d vctrl %.3f f %.4g status %x\n",
                         probe.reference_edges, sequencer & 63, sequencer >> 6, out.band, out.offset, out.icp,
                         out.gain, out.zeta, out.dly, out.pump_en, out.vc_preset, model->vctrl_v(),
                         model->frequency_hz(), status());
        }
        last_sequencer = sequencer;
        if (out.pump_en && ((sequencer >> 6) & 3) == mode_search) ++search_cycles;
        if (!watch_bounds || !out.pump_en || out.vc_preset) return;
        const int detector = read(address_detector);
        const int speed_class = (detector >> 12) & 3;
        const int loop = read(address_loop);
        if (!(status() & status_cal_fail) && !bounds[4 * out.zeta + speed_class].inside(loop & 0xff, loop >> 8)) {
            if (bound_escapes == 0)
                progress("code outside its bounds: icp16 " + std::to_string(loop & 0xff) + " gain " +
                         std::to_string(loop >> 8) + " zeta " + std::to_string(out.zeta));
            ++bound_escapes;
        }
    }

    // Runs until `done` holds, checking every `every` cycles, at most `limit` cycles
    bool run_until(const std::function<bool()>& done, long limit, long every = 64) {
        for (long cycle = 0; cycle < limit; cycle += every) {
            model->run_cycles(every);
            if (done()) return true;
        }
        return false;
    }

    bool locked() { return (status() & (status_lock | status_startup_done)) == (status_lock | status_startup_done); }
};

// Start-up to lock at one N
bool start_up(Loop& loop, int ratio, const std::string& name) {
    loop.write(address_window, bench_window_log2);
    loop.write(address_n, ratio);
    const auto start = loop.probe.reference_edges;
    const bool locked = loop.run_until([&] { return loop.locked() || (loop.status() & status_cal_fail); }, 4'000'000);
    progress(name + ": start-up took " + std::to_string(loop.probe.reference_edges - start) + " reference cycles");
    check(locked && loop.locked(), name + ": lock at N = " + std::to_string(ratio));
    check(!(loop.status() & status_cal_fail), name + ": no calibration failure");
    return locked && loop.locked();
}

// The comparator trim: walk from 16, keep the lowest code that reads high
void check_trim(Loop& loop, const std::string& name) {
    const int kept = loop.probe.outputs().cmp_trim;
    const bool out_of_range = loop.status() & status_trim_fail;
    std::array<int, 32> reads{};  // 0 not read, 1 low, 2 high
    bool walk = !loop.trim_visits.empty() && loop.trim_visits.front().first == 16;
    int step = 0;
    for (std::size_t visit = 0; visit < loop.trim_visits.size(); ++visit) {
        const auto& [code, compares] = loop.trim_visits[visit];
        int highs = 0;
        for (std::size_t i = 0; i < compares.size() && i < 7; ++i) highs += compares[i];
        if (compares.size() < 7) walk = false;
        reads[code] = highs >= 4 ? 2 : 1;
        if (visit == 1) step = code - 16;
        if (visit >= 1 && (std::abs(step) != 1 || code - loop.trim_visits[visit - 1].first != step)) walk = false;
    }
    check(walk, name + ": trim codes walked one at a time from 16, seven compares each");
    bool rule;
    if (out_of_range)
        rule = (kept == 0 && reads[0] == 2) || (kept == 31 && reads[31] == 1);
    else
        rule = kept > 0 && reads[kept] == 2 && reads[kept - 1] == 1;
    check(rule, name + ": kept trim code " + std::to_string(kept) + " is the lowest that reads high" +
                    (out_of_range ? ", at the end of the range" : ""));
    progress(name + ": comparator trim " + std::to_string(kept) + (out_of_range ? " (out of range)" : "") +
             " after " + std::to_string(loop.trim_visits.size()) + " codes");
}

// Frequency and phase once the loop has settled on its code
void check_locked_loop(Loop& loop, int ratio, const std::string& name) {
    loop.model->run_cycles(2000);
    loop.worst_recent_error = 0;
    const long slips_before = loop.probe.slips;
    loop.model->run_cycles(2000);
    const double target = ratio * 250e6;
    const double error = std::abs(loop.model->frequency_hz() / target - 1);
    check(error < 2e-3, name + ": ring within 0.2 % of " + std::to_string(ratio) + " x 250 MHz (" +
                            std::to_string(100 * error) + " %)");
    check(loop.worst_recent_error < 100e-12,
          name + ": phase error under 100 ps over 2000 cycles (" + std::to_string(loop.worst_recent_error * 1e12) + " ps)");
    check(loop.probe.slips == slips_before && loop.locked(), name + ": lock held");

    // Stored band and offset reach every N with vctrl at vref
    for (int n = 8; n <= 16; n += 2) {
        const int ring = loop.read(address_stored + 3 * index_of(n));
        const int codes = loop.read(address_stored + 3 * index_of(n) + 1);
        LoopCodes at{n, ring & 0xf, ring >> 8, codes >> 8, scaled_icp(codes & 0xff, loop.pump_scale(n)), 1};
        const double frequency = linearise(loop.parameters, at).frequency_hz;
        const double miss = std::abs(frequency / (n * 250e6) - 1);
        check(miss < 0.01, name + ": stored band " + std::to_string(ring & 0xf) + " offset " +
                               std::to_string(ring >> 8) + " within 1 % at N = " + std::to_string(n));
    }
    const ControllerOutputs out = loop.probe.outputs();
    const int codes = loop.read(address_loop);
    const int scale = loop.pump_scale(ratio);
    check(out.icp == scaled_icp(codes & 0xff, scale),
          name + ": icp " + std::to_string(out.icp) + " is icp16 " + std::to_string(codes & 0xff) + " x " +
              std::to_string(scale) + " / 128");
    check(scale == (ratio == 16 ? 128 : table_pump_scale()[index_of(ratio)]),
          name + ": pump scale is the bound table's");

    // A new scale moves the pump code at the next edge and reads back
    if (ratio != 16) {
        const int changed = scale > 128 ? scale - 40 : scale + 40;
        loop.write(address_pump_scale, index_of(ratio) << 8 | changed);
        loop.model->run_cycles(2);
        const int icp16 = loop.read(address_loop) & 0xff;
        check(loop.probe.outputs().icp == scaled_icp(icp16, changed) && loop.pump_scale(ratio) == changed,
              name + ": written scale " + std::to_string(changed) + " gives icp " +
                  std::to_string(loop.probe.outputs().icp));
        loop.write(address_pump_scale, index_of(ratio) << 8 | scale);
        loop.model->run_cycles(2);
        check(loop.probe.outputs().icp == scaled_icp(icp16, scale), name + ": scale restored");
    }
    check(out.sel == ratio / 2 - 4, name + ": sel is M - 4");
}

// Known answer of the detector: the bench feeds the state sequence itself.
// While the sequencer scans the delay, the state is static and changes at
// the given delay codes; while it reads, the state also advances in time.
struct DetectorCase {
    int advance;  // states a reference edge
    int lag;
    int expected_per_cycle;
    std::vector<int> boundaries;  // delay codes where the static state changes
    int first, last;
    bool partial;
    int passes_log2 = 0;
};

void detector_known_answer() {
    // A state from code 5 to 14 is read from 10 to 19, centred on the second
    // boundary; one from 14 to 27 from 7 to 20, centred on the first; one from
    // 2 to 23 as found, since neither centred span fits the line
    const std::vector<int> whole = {5, 15};
    const std::vector<DetectorCase> cases = {
        {1, 16, 2, whole, 10, 19, false},      {-1, 16, 2, whole, 10, 19, false},   {1, 1, 1, whole, 10, 19, false},
        {2, 1, 2, whole, 10, 19, false},       {-2, 5, 2, whole, 10, 19, false},    {1, 3, 3, whole, 10, 19, false},
        {1, 16, 2, {20}, 0, 31, true},         {2, 1, 2, whole, 10, 19, false, 2},  {1, 3, 3, whole, 10, 19, false, 1},
        {1, 16, 2, {14, 28}, 7, 20, false},    {1, 16, 2, {2, 24}, 2, 23, false}};
    const int states[6] = {0b100, 0b110, 0b010, 0b011, 0b001, 0b101};
    for (const DetectorCase& known : cases) {
        const std::string name = "detector: advance " + std::to_string(known.advance) + " a cycle, L = " +
                                 std::to_string(known.lag) + (known.partial ? ", no whole state" : "") +
                                 (known.passes_log2 ? ", " + std::to_string(1 << known.passes_log2) + " passes" : "");
        VerilatedController design;
        design.reset();
        design.write_register(address_window, 8 | known.passes_log2 << 4);
        design.write_register(address_lag, known.lag);
        ControllerInputs in;
        long edge = 0;
        int readings = -1;
        bool answered = false;
        for (long cycle = 0; cycle < 400'000 && !answered; ++cycle) {
            const ControllerOutputs out = design.outputs();
            int static_state = 0;
            for (int boundary : known.boundaries) static_state += out.dly >= boundary;
            const int sequencer = design.read_register(address_sequencer) & 63;
            const bool scanning = sequencer == scan_set || sequencer == scan_sample;
            in.state = states[(((scanning ? 0 : known.advance * edge) + static_state) % 6 + 6) % 6];
            in.vc_high = out.offset < 20;
            in.slip_ref = in.slip_fb = false;
            design.clock_reference(in);
            design.clock_feedback(in);
            ++edge;
            const int count = design.read_register(address_reading_high) >> 8;
            if (readings < 0) readings = count;
            if (count == readings) continue;

            // Compare the first reading with the bench's own count
            answered = true;
            const int detector = design.read_register(address_detector);
            const int first = detector & 31, last = (detector >> 5) & 31;
            const bool partial = design.read_register(address_status) & status_partial;
            const long reading = design.read_register(address_reading) |
                                 (static_cast<long>(design.read_register(address_reading_high) & 0xff) << 16);
            const long expected = static_cast<long>(known.expected_per_cycle) * 256 * (known.last - known.first + 1)
                                  << known.passes_log2;
            check(first == known.first && last == known.last && partial == known.partial,
                  name + ": delay codes " + std::to_string(first) + " to " + std::to_string(last) +
                      (partial ? ", partial" : "") + ", expected " + std::to_string(known.first) + " to " +
                      std::to_string(known.last));
            check(reading == expected,
                  name + ": reading " + std::to_string(reading) + ", expected " + std::to_string(expected));
        }
        if (!answered) check(false, name + ": no reading within 400000 cycles");
    }
}

// Known answer of the background search. The bench feeds the sampler state
// itself and advances it at a fixed rate for each icp16 code, so a reading at
// L = 1 over a window of 256 edges and 10 delay codes is exactly 160 times the
// rate in sixteenths of a state an edge. SPREAD is in 1/65536 of the current
// code's reading: 9830 is 192 counts of 1280, and 6000 is 117 of 1280 and 146
// of 1600.
struct SearchCase {
    std::string name;
    int lower_side;         // the neighbour 4 codes up (+1) or down (-1) reads lower
    int spread;
    bool worse_in_search;   // the start code reads higher once the search runs
    int expected_move;
};

void search_known_answer() {
    const std::vector<SearchCase> cases = {
        {"neighbour lower by 160 of 1280, spread 192", 1, 9830, false, 0},
        {"neighbour lower by 160 of 1280, spread 117", 1, 6000, false, 4},
        {"lower neighbour below, spread 117", -1, 6000, false, -4},
        {"start code reads 1600 once the search runs, neighbour 1440", 1, 6000, true, 4}};
    const int states[6] = {0b100, 0b110, 0b010, 0b011, 0b001, 0b101};
    const std::vector<int> boundaries = {5, 15};
    const int start = 40, gain = 150, step = 4, codes = 10;
    for (const SearchCase& known : cases) {
        const std::string name = "search known answer, " + known.name;
        auto rate = [&](int icp16, bool searching) {
            const int offset = icp16 - start;
            if (offset == step * known.lower_side) return known.worse_in_search ? 9 : 7;
            if (offset == -step * known.lower_side) return 12;
            return searching && known.worse_in_search ? 10 : 8;
        };

        // Lock on the start code alone
        VerilatedController design;
        design.reset();
        design.write_register(address_window, 8);
        design.write_register(address_lag, 1);
        design.write_register(address_threshold, 0xffff);
        for (int set = 0; set < 16; ++set) {
            design.write_register(address_bounds + 2 * set, start | start << 8);
            design.write_register(address_bounds + 2 * set + 1, gain | gain << 8);
        }
        ControllerInputs in;
        long advanced = 0;
        bool searching = false, searched = false, commanded = false;
        int scans = 0, last_sequencer = 0, readings_seen = -1;
        struct Reading {
            int icp16, value, span, steps;
        };
        std::vector<Reading> readings;
        for (long cycle = 0; cycle < 600'000 && !(searched && !searching); ++cycle) {
            const ControllerOutputs out = design.outputs();
            const int sequencer = design.read_register(address_sequencer) & 63;
            const bool scanning = sequencer == scan_set || sequencer == scan_sample;
            const int icp16 = design.read_register(address_loop) & 0xff;
            if (!scanning) advanced += rate(icp16, searching);
            int static_state = 0;
            for (int boundary : boundaries) static_state += out.dly >= boundary;
            in.state = states[(advanced / 16 + static_state) % 6];
            in.vc_high = out.offset < 20;
            design.clock_reference(in);
            design.clock_feedback(in);

            // Open the bounds and command a search once locked
            const int status = design.read_register(address_status);
            if (!commanded && (status & status_lock) && (status & status_startup_done)) {
                commanded = true;
                for (int set = 0; set < 16; ++set)
                    design.write_register(address_bounds + 2 * set, (start - step) | (start + step) << 8);
                design.write_register(address_step, static_cast<std::uint16_t>(step_word(step, 0)));
                design.write_register(address_spread, static_cast<std::uint16_t>(known.spread));
                design.write_register(address_command, command_search);
            }
            searching = status & status_search;
            searched = searched || searching;

            // Count the scans and keep every reading of the search
            const int now = design.read_register(address_sequencer) & 63;
            if (searching && now == scan_set && last_sequencer != scan_set && last_sequencer != scan_sample) ++scans;
            last_sequencer = now;
            const int count = design.read_register(address_reading_high) >> 8;
            if (readings_seen < 0) readings_seen = count;
            if (count == readings_seen) continue;
            readings_seen = count;
            if (!searching) continue;
            const int value = design.read_register(address_reading) | (design.read_register(address_reading_high) & 0xff) << 16;
            readings.push_back({icp16, value, design.read_register(address_detector) & 0x3ff,
                                (design.read_register(address_trim) >> 8) & 63});
        }
        const int end = design.read_register(address_loop) & 0xff;
        check(searched && !searching, name + ": search ran and stopped");
        check(end == start + known.expected_move,
              name + ": ended at icp16 " + std::to_string(end) + ", expected " + std::to_string(start + known.expected_move));

        // Exact readings on one held span
        bool exact = !readings.empty(), same_span = !readings.empty();
        for (const Reading& reading : readings) {
            exact = exact && reading.value == rate(reading.icp16, true) * 16 * codes;
            same_span = same_span && reading.span == readings.front().span;
        }
        check(exact, name + ": every reading is its code's rate x 160 (" + std::to_string(readings.size()) + " readings)");
        check(scans == 1 && same_span && (readings.empty() || readings.front().span == (10 | 19 << 5)),
              name + ": one scan, every reading on delay codes 10 to 19 (" + std::to_string(scans) + " scans)");

        // Each step reads its current code first
        bool current_first = !readings.empty();
        for (std::size_t i = 0; i < readings.size(); ++i) {
            if (i > 0 && readings[i].steps == readings[i - 1].steps) continue;
            const int current = readings[i].steps == 0 ? start : start + known.expected_move;
            current_first = current_first && readings[i].icp16 == current;
        }
        const int steps = readings.empty() ? 0 : readings.back().steps + 1;
        check(current_first && steps >= 3,
              name + ": each of " + std::to_string(steps) + " steps read its current code first");
    }
}

// Known answer of the trim search with a comparator that reads high from
// one code up (codes 32 and -1 stand for every code low or high)
void trim_known_answer() {
    constexpr int calibrate = 3;
    for (const auto& [threshold, expected, out_of_range] :
         std::vector<std::tuple<int, int, bool>>{{21, 21, false}, {9, 9, false}, {17, 17, false}, {16, 16, false},
                                                 {1, 1, false}, {-1, 0, true}, {32, 31, true}}) {
        VerilatedController design;
        design.reset();
        ControllerInputs in;
        bool done = false;
        for (long cycle = 0; cycle < 20'000 && !done; ++cycle) {
            in.vc_high = design.outputs().cmp_trim >= threshold;
            design.clock_reference(in);
            design.clock_feedback(in);
            done = (design.read_register(address_sequencer) & 63) == calibrate;
        }
        const int kept = design.outputs().cmp_trim;
        const bool flagged = design.read_register(address_status) & status_trim_fail;
        check(done && kept == expected && flagged == out_of_range,
              "trim: comparator high from code " + std::to_string(threshold) + ", kept " + std::to_string(kept) +
                  (flagged ? " out of range" : "") + ", expected " + std::to_string(expected) +
                  (out_of_range ? " out of range" : ""));
    }
}

// Reset values of the register block
void register_reset_values() {
    VerilatedController design;
    design.reset();
    check(design.read_register(address_n) == 16, "registers: N resets to 16");
    check(design.read_register(address_lag) == 16, "registers: L resets to 16");
    check(design.read_register(address_window) == (12 | reset_passes_log2 << 4),
          "registers: window resets to 4096 cycles and " + std::to_string(1 << reset_passes_log2) + " passes");
    check(design.read_register(address_spread) == reset_spread,
          "registers: SPREAD resets to " + std::to_string(reset_spread));
    const ControllerOutputs out = design.outputs();
    check(out.vc_preset && !out.pump_en && !out.lock, "registers: reset presets vctrl with the pump off");

    // Refused writes leave N as it was
    ControllerInputs in;
    for (int value : {7, 9, 18, 0}) {
        design.write_register(address_n, static_cast<std::uint16_t>(value));
        design.clock_reference(in);
    }
    check(design.read_register(address_n) == 16, "registers: odd or out-of-range N refused");
    design.write_register(address_n, 10);
    design.clock_reference(in);
    check(design.read_register(address_n) == 10, "registers: N = 10 accepted");

    // Pump scale: reset values from the bound table, indirect reads, refused writes
    const PumpScale table = table_pump_scale();
    bool resets = true;
    for (int index = 0; index < 4; ++index) {
        design.write_register(address_pump_scale, static_cast<std::uint16_t>(index << 8));
        design.clock_reference(in);
        const int value = design.read_register(address_pump_scale);
        resets = resets && value == (index << 8 | table[index]);
    }
    check(resets, "registers: PUMP_SCALE resets to the bound table's scale at every N");
    design.write_register(address_pump_scale, 2 << 8 | 77);
    design.clock_reference(in);
    check(design.read_register(address_pump_scale) == (2 << 8 | 77), "registers: scale 77 written at N = 12");
    design.write_register(address_pump_scale, 0x0400 | 2 << 8 | 99);
    design.clock_reference(in);
    check(design.read_register(address_pump_scale) == (2 << 8 | 77), "registers: a write with bit 10 set refused");
    design.write_register(address_pump_scale, 1 << 8);
    design.clock_reference(in);
    design.write_register(address_pump_scale, 2 << 8);
    design.clock_reference(in);
    check(design.read_register(address_pump_scale) == (2 << 8 | 77), "registers: scale 0 selects without writing");

    // Search step: reset values from the bound table, one field per axis
    const BoundTable compiled = compiled_table();
    check(design.read_register(address_step) == step_word(compiled.icp16_step, compiled.gain_step),
          "registers: STEP resets to the bound table's steps (" + std::to_string(compiled.icp16_step) + " icp16, " +
              std::to_string(compiled.gain_step) + " gain)");
    design.write_register(address_step, static_cast<std::uint16_t>(step_word(5, 0)));
    design.clock_reference(in);
    check(design.read_register(address_step) == step_word(5, 0), "registers: STEP 5 icp16 and 0 gain accepted");
    design.write_register(address_step, static_cast<std::uint16_t>(step_word(0, 40)));
    design.clock_reference(in);
    check(design.read_register(address_step) == step_word(0, 40), "registers: STEP 0 icp16 and 40 gain accepted");
    for (int value : {step_word(0, 0), step_word(65, 3), step_word(3, 65), step_word(3, 255)}) {
        design.write_register(address_step, static_cast<std::uint16_t>(value));
        design.clock_reference(in);
    }
    check(design.read_register(address_step) == step_word(0, 40), "registers: STEP of 0 on both axes or over 64 refused");

    // Window and passes: both fields checked, a refused write changes neither
    design.write_register(address_window, 9 | 6 << 4);
    design.clock_reference(in);
    check(design.read_register(address_window) == (9 | 6 << 4), "registers: window 512 and 64 passes accepted");
    for (int value : {10 | 7 << 4, 3 | 2 << 4, 13, 10 | 1 << 8}) {
        design.write_register(address_window, static_cast<std::uint16_t>(value));
        design.clock_reference(in);
    }
    check(design.read_register(address_window) == (9 | 6 << 4),
          "registers: window under 16 or over 4096, or passes over 64, refused");
}

// Reference stopped and restarted while locked
void reference_stop(Loop& loop) {
    const std::string name = "reference stop";
    long last_reference = -1, feedback_after = 0, pump_off_after = -1;
    double vctrl_before = 0;

    // Stop the reference right after its next edge, and count fb edges from it
    loop.extra = [&](bool reference) {
        if (reference) {
            if (last_reference < 0) {
                vctrl_before = loop.model->vctrl_v();
                loop.model->set_reference_running(false);
            }
            last_reference = loop.probe.reference_edges;
            feedback_after = 0;
            return;
        }
        ++feedback_after;
        if (pump_off_after < 0 && !loop.probe.outputs().pump_en) pump_off_after = feedback_after;
    };
    loop.model->run_until(loop.model->time_s() + 200e-9);
    const ControllerOutputs held = loop.probe.outputs();
    check(pump_off_after == 4,
          name + ": pump off at the fourth fb edge after the last reference edge (" + std::to_string(pump_off_after) + ")");
    check(held.loss_of_ref && !held.pump_en && !held.lock, name + ": loss_of_ref set, pump_en and lock low");
    check(std::abs(loop.model->vctrl_v() - vctrl_before) < 0.1, name + ": vctrl moved under 0.1 V");

    // Release after 16 reference edges, then the loop closes again
    long restarted = loop.probe.reference_edges, released = -1;
    loop.extra = [&](bool reference) {
        if (reference && released < 0 && !loop.probe.outputs().loss_of_ref)
            released = loop.probe.reference_edges - restarted;
    };
    loop.model->set_reference_running(true);
    const bool relocked = loop.run_until([&] { return loop.locked(); }, 200'000);
    loop.extra = nullptr;
    check(released >= 16 && released <= 24,
          name + ": loss_of_ref released 16 to 24 reference edges after the restart (" + std::to_string(released) + ")");
    check(relocked, name + ": lock again from the stored codes");
}

// A background search held inside a small bound set
void bounded_search(Loop& loop) {
    const std::string name = "search bounds";
    const int detector = loop.read(address_detector);
    const int zeta = (detector >> 10) & 3, speed_class = (detector >> 12) & 3;
    const int codes = loop.read(address_loop);
    const int icp16 = codes & 0xff, gain = codes >> 8;

    // Narrow the set around the code, leaving the code on the lower edge
    const int set = 4 * zeta + speed_class;
    const Bound narrow{icp16, std::min(255, icp16 + 12), std::max(0, gain - 5), std::min(255, gain + 9)};
    loop.write(address_bounds + 2 * set, narrow.icp_min | narrow.icp_max << 8);
    loop.write(address_bounds + 2 * set + 1, narrow.gain_min | narrow.gain_max << 8);
    loop.read_bounds();
    loop.write(address_step, step_word(8, 8));
    loop.write(address_spread, 0);
    loop.write(address_threshold, 0xffff);
    loop.write(address_command, command_search);
    loop.bound_escapes = 0;

    int zeta_changes = 0, highest_steps = 0, scans = 0, last_sequencer = 0;
    int readings_seen = loop.read(address_reading_high) >> 8;
    std::set<int> spans;
    long readings = 0;
    bool started = false;
    loop.extra = [&](bool reference) {
        if (!reference) return;
        const int status = loop.status();
        const int sequencer = loop.read(address_sequencer) & 63;
        const int count = loop.read(address_reading_high) >> 8;
        const bool new_reading = count != readings_seen;
        readings_seen = count;
        const bool scan_start = sequencer == scan_set && last_sequencer != scan_set && last_sequencer != scan_sample;
        last_sequencer = sequencer;
        if (!(status & status_search)) return;
        started = true;
        if (loop.probe.outputs().zeta != zeta) ++zeta_changes;
        highest_steps = std::max(highest_steps, (loop.read(address_trim) >> 8) & 63);

        // The span found at the start holds for every reading of the search
        if (scan_start) ++scans;
        if (new_reading) {
            ++readings;
            spans.insert(loop.read(address_detector) & 0x3ff);
        }
    };
    const bool finished = loop.run_until([&] { return started && !(loop.status() & status_search); }, 3'000'000);
    loop.extra = nullptr;
    check(started && finished, name + ": background search started on a high reading and stopped");
    const int span = spans.empty() ? 0 : *spans.begin();
    check(scans == 1 && spans.size() == 1 && readings >= 5,
          name + ": one scan and the same " + std::to_string(((span >> 5) & 31) - (span & 31) + 1) +
              " delay codes for all " + std::to_string(readings) + " readings (" + std::to_string(scans) + " scans, " +
              std::to_string(spans.size()) + " spans)");
    check(loop.bound_escapes == 0, name + ": every code inside the narrowed bounds (" +
                                       std::to_string(loop.bound_escapes) + " cycles outside)");
    check(zeta_changes == 0, name + ": damping held");
    check(highest_steps <= 32, name + ": at most 32 steps (" + std::to_string(highest_steps) + ")");
    const int after = loop.read(address_loop);
    check(narrow.inside(after & 0xff, after >> 8), name + ": final code inside the bounds");
    check(loop.locked(), name + ": lock held after the search");
}

// Codes inside `bound` that a search from (icp16, gain) with no better
// neighbour tries, as offsets from its start
std::set<std::pair<int, int>> expected_neighbours(int icp16, int gain, const Bound& bound, int icp16_step, int gain_step) {
    std::set<std::pair<int, int>> offsets;
    for (; icp16_step > 0 || gain_step > 0; icp16_step >>= 1, gain_step >>= 1)
        for (int sign : {1, -1}) {
            if (icp16_step > 0 && bound.inside(icp16 + sign * icp16_step, gain)) offsets.insert({sign * icp16_step, 0});
            if (gain_step > 0 && bound.inside(icp16, gain + sign * gain_step)) offsets.insert({0, sign * gain_step});
        }
    return offsets;
}

// Each axis moves by its own step, halving until both reach 0
void axis_steps(Loop& loop) {
    const std::string name = "axis steps";
    const int detector = loop.read(address_detector);
    const int zeta = (detector >> 10) & 3, speed_class = (detector >> 12) & 3;
    const int set = 4 * zeta + speed_class;
    const int spread = loop.read(address_spread);

    // Open the set 12 codes round the code and refuse every move
    const int codes = loop.read(address_loop);
    const int icp16 = codes & 0xff, gain = codes >> 8;
    const Bound open{std::max(0, icp16 - 12), std::min(255, icp16 + 12), std::max(0, gain - 12), std::min(255, gain + 12)};
    loop.write(address_bounds + 2 * set, open.icp_min | open.icp_max << 8);
    loop.write(address_bounds + 2 * set + 1, open.gain_min | open.gain_max << 8);
    loop.read_bounds();
    progress(name + ": from icp16 " + std::to_string(icp16) + ", gain " + std::to_string(gain));
    loop.write(address_spread, 0xffff);
    loop.write(address_threshold, 0xffff);

    // Run it with the larger step on each axis in turn
    for (const auto& [icp16_step, gain_step] : {std::pair<int, int>{6, 10}, std::pair<int, int>{10, 6}}) {
        const std::string steps = std::to_string(icp16_step) + " icp16, " + std::to_string(gain_step) + " gain";
        loop.write(address_step, step_word(icp16_step, gain_step));
        std::set<std::pair<int, int>> tried;
        bool started = false;
        int readings_seen = loop.read(address_reading_high) >> 8, current_readings = 0;
        loop.extra = [&](bool reference) {
            if (!reference) return;
            const int count = loop.read(address_reading_high) >> 8;
            const bool new_reading = count != readings_seen;
            readings_seen = count;
            if (!(loop.status() & status_search)) return;
            started = true;
            const int now = loop.read(address_loop);
            if (loop.probe.outputs().pump_en && now != codes) tried.insert({(now & 0xff) - icp16, (now >> 8) - gain});
            if (new_reading && now == codes) ++current_readings;
        };
        loop.write(address_command, command_search);
        const bool finished = loop.run_until([&] { return started && !(loop.status() & status_search); }, 3'000'000);
        loop.extra = nullptr;
        check(started && finished, name + " " + steps + ": search ran and stopped");

        std::string seen;
        for (const auto& [di, dg] : tried) seen += " (" + std::to_string(di) + "," + std::to_string(dg) + ")";
        check(tried == expected_neighbours(icp16, gain, open, icp16_step, gain_step),
              name + " " + steps + ": neighbours tried" + seen);
        const int taken = (loop.read(address_trim) >> 8) & 63;
        check(taken == 4, name + " " + steps + ": four steps before both reach 0 (" + std::to_string(taken) + ")");
        check(current_readings == taken,
              name + " " + steps + ": the current code read again at every step (" + std::to_string(current_readings) + " readings)");
        check(loop.read(address_loop) == codes, name + " " + steps + ": code unchanged when no neighbour is better");
        check(loop.locked(), name + " " + steps + ": lock held");
    }
    loop.write(address_spread, spread);
}

// N step from 12 to 14 while locked
void n_step(Loop& loop) {
    const std::string name = "N step";
    const int ring14 = loop.read(address_stored + 3 * index_of(14));
    const int codes14 = loop.read(address_stored + 3 * index_of(14) + 1);
    const int window = 1 << bench_window_log2;

    long sel_edge = -1, code_edge = -1, settle_cycles = 0, search_in_window = 0;
    long step_reference = -1;
    ControllerOutputs before = loop.probe.outputs();
    loop.extra = [&](bool reference) {
        const ControllerOutputs out = loop.probe.outputs();
        if (!reference) {
            if (sel_edge < 0 && out.sel != before.sel) {
                sel_edge = loop.probe.feedback_edges;
                before = out;
            } else if (sel_edge > 0 && code_edge < 0 && (out.band != before.band || out.icp != before.icp)) {
                code_edge = loop.probe.feedback_edges;
            }
            return;
        }
        if (out.fast_settle) ++settle_cycles;
        if (step_reference >= 0 && loop.probe.reference_edges - step_reference < window &&
            ((loop.read(address_sequencer) >> 6) & 3) == mode_search)
            ++search_in_window;
    };

    // A search requested with the step must wait a window
    loop.write(address_threshold, 0xffff);
    before = loop.probe.outputs();
    step_reference = loop.probe.reference_edges;
    loop.write(address_n, 14);
    loop.write(address_command, command_search);
    const long slips_before = loop.probe.slips;
    loop.worst_recent_error = 0;
    loop.model->run_cycles(100);
    loop.model->run_until(loop.model->time_s() + 400e-9 - 100 * 4e-9);
    const double error_400ns = std::abs(loop.last_phase_error);
    loop.model->run_cycles(2 * window);
    loop.extra = nullptr;

    const ControllerOutputs out = loop.probe.outputs();
    check(out.sel == 3, name + ": sel moved to 3");
    check(sel_edge > 0 && code_edge == sel_edge + 1,
          name + ": codes loaded one fb edge after sel, at the terminal count that takes the new ratio (sel at " +
              std::to_string(sel_edge) + ", codes at " + std::to_string(code_edge) + ")");
    check(out.band == (ring14 & 0xf), name + ": band for N = 14 loaded");
    check(std::abs(out.offset - (ring14 >> 8)) <= 1, name + ": offset for N = 14 loaded");
    check(out.icp == scaled_icp(codes14 & 0xff, loop.pump_scale(14)), name + ": icp = icp16 x scale(14) / 128");
    check(settle_cycles >= 10 && settle_cycles <= 16,
          name + ": fast_settle high for about 50 ns (" + std::to_string(settle_cycles) + " cycles)");
    check(search_in_window == 0, name + ": no search in the window after the step");
    check(loop.probe.slips == slips_before && loop.locked(), name + ": no slip, lock held");
    progress(name + ": phase error 400 ns after the step " + std::to_string(error_400ns * 1e12) + " ps");
}

// A code that slipped while it was read is skipped by a later search
void marked_code(Loop& loop) {
    const std::string name = "marked code";
    const int detector = loop.read(address_detector);
    const int set = 4 * ((detector >> 10) & 3) + ((detector >> 12) & 3);
    const int codes = loop.read(address_loop);
    const int icp16 = codes & 0xff, gain = codes >> 8;
    const int victim = (icp16 + 8) | gain << 8;

    // One gain code and nine icp16 codes, so the first step reads only icp16 + 8
    loop.write(address_bounds + 2 * set, icp16 | (icp16 + 8) << 8);
    loop.write(address_bounds + 2 * set + 1, gain | gain << 8);
    loop.read_bounds();
    loop.write(address_step, step_word(8, 0));

    int injected = 0, victim_again = 0;
    bool started = false;
    loop.extra = [&](bool reference) {
        if (!reference) return;
        if (!(loop.status() & status_search)) return;
        started = true;
        const int code = loop.read(address_loop);
        const bool reading = (loop.read(address_sequencer) & 63) == read_window;
        if (injected == 0 && code == victim && reading) {
            injected = 1;
            loop.probe.stuck_slip = true;
        } else if (injected > 0 && injected < 8) {
            loop.probe.stuck_slip = ++injected < 8;
        } else if (injected == 8 && code == victim && loop.probe.outputs().pump_en) {
            ++victim_again;
        }
    };
    loop.write(address_command, command_search);
    bool finished = loop.run_until([&] { return started && !(loop.status() & status_search); }, 2'000'000);
    check(finished && injected == 8, name + ": slips injected while icp16 + 8 was read");

    // Search again with the step that reaches the marked code at once
    const int now = loop.read(address_loop) & 0xff;
    check(now < icp16 + 8, name + ": the search did not settle on the code that slipped");
    loop.write(address_step, step_word(std::clamp(icp16 + 8 - now, 1, 64), 0));
    const int victim_before = victim_again;
    started = false;
    loop.write(address_command, command_search);
    finished = loop.run_until([&] { return started && !(loop.status() & status_search); }, 2'000'000);
    loop.extra = nullptr;
    check(finished, name + ": second search stopped");
    check(victim_again == 0 && victim_before == 0,
          name + ": the code that slipped was never run again (" + std::to_string(victim_again) + " cycles)");
    check(loop.locked(), name + ": lock held");
}

// Slips in two windows in a row while locked
void loss_of_lock(Loop& loop) {
    const std::string name = "loss of lock";
    const int window = 1 << bench_window_log2;
    bool lock_dropped = false;
    loop.extra = [&](bool reference) {
        if (reference && !loop.probe.outputs().lock) lock_dropped = true;
    };

    // A short burst of slips inside one window is not a loss of lock
    loop.probe.stuck_slip = true;
    loop.model->run_cycles(4);
    loop.probe.stuck_slip = false;
    loop.model->run_cycles(3 * window);
    check(!lock_dropped && !loop.probe.outputs().loss_of_lock, name + ": slips in one window keep the lock");

    // Slips over three windows are
    loop.probe.stuck_slip = true;
    loop.model->run_cycles(3 * window);
    const ControllerOutputs during = loop.probe.outputs();
    loop.probe.stuck_slip = false;
    check(during.loss_of_lock && !during.lock, name + ": loss_of_lock set and lock low after two windows with slips");
    const bool relocked = loop.run_until([&] { return loop.locked(); }, 100'000);
    loop.extra = nullptr;
    check(relocked && loop.probe.outputs().loss_of_lock, name + ": lock again, loss_of_lock held until cleared");
    loop.write(address_command, command_clear);
    check(!loop.probe.outputs().loss_of_lock, name + ": loss_of_lock cleared by the command register");
}

// fb well above the reference while the loop pulls in, with the pump armed:
// single fb-side slips at 1.5 times the reference rate, and slips in a row at
// 2.7 times. The reference runs throughout, so neither may set loss_of_ref.
void fast_feedback(Loop& loop) {
    for (const double ratio : {1.5, 2.7}) {
        const std::string name = "fast fb at " + std::to_string(ratio).substr(0, 3) + " x the reference";
        loop.blended = loop.parameters;
        // The first-cut ring goes as its current to the 0.9
        for (double& current : loop.blended.band_current_a) current *= std::pow(ratio, 1 / 0.9);
        long armed_slips = 0, slips_in_a_row = 0, flagged = 0;
        bool last_slip = false;
        loop.extra = [&](bool reference) {
            if (reference) return;
            const ControllerOutputs out = loop.probe.outputs();
            const bool slip = loop.probe.last_feedback_inputs.slip_fb;
            if (out.pump_en && slip) {
                ++armed_slips;
                if (last_slip) ++slips_in_a_row;
            }
            last_slip = slip;
            if (out.loss_of_ref) ++flagged;
        };

        // Jump the ring, let the loop lose lock and pull in again, then restore it
        loop.model->blend_with(loop.blended, 1.0);
        loop.model->run_cycles(6000);
        loop.model->blend_with(loop.blended, 0.0);
        const bool relocked = loop.run_until([&] { return loop.locked(); }, 100'000);
        loop.extra = nullptr;
        progress(name + ": " + std::to_string(armed_slips) + " fb-side slips with the pump on, " +
                 std::to_string(slips_in_a_row) + " of them in a row");
        check(armed_slips >= 100, name + ": at least 100 fb-side slips with the pump on");
        if (ratio < 2)
            check(slips_in_a_row == 0, name + ": single slips only");
        else
            check(slips_in_a_row >= 10, name + ": at least 10 slips in a row with the reference running");
        check(flagged == 0, name + ": loss_of_ref stayed low");
        check(relocked, name + ": lock again once the ring is restored");
        loop.write(address_command, command_clear);
    }
}

// The ring drifts up by 0.4 % in lock: the offset follows one step a window
void drift(Loop& loop, int ratio) {
    const std::string name = "drift";
    const int window = 1 << bench_window_log2;
    loop.blended = loop.parameters;
    for (double& current : loop.blended.band_current_a) current *= 1.004;

    std::array<int, 5> stored_before{};
    for (int n = 0; n < 5; ++n) stored_before[n] = loop.read(address_stored + 3 * n) >> 8;
    const int offset_before = loop.probe.outputs().offset;
    long last_change = -1, too_close = 0, too_large = 0;
    int previous = offset_before;
    loop.extra = [&](bool reference) {
        if (!reference) return;
        const int offset = loop.probe.outputs().offset;
        if (offset != previous) {
            if (std::abs(offset - previous) > 1) ++too_large;
            if (last_change >= 0 && loop.probe.reference_edges - last_change < window) ++too_close;
            last_change = loop.probe.reference_edges;
            previous = offset;
        }
    };
    const long slips_before = loop.probe.slips;
    loop.model->blend_with(loop.blended, 1.0);
    loop.model->run_cycles(16 * window);
    loop.extra = nullptr;

    const int moved = loop.probe.outputs().offset - offset_before;
    check(moved <= -3 && moved >= -9,
          name + ": offset moved down 3 to 9 steps for 0.4 % (" + std::to_string(moved) + ")");
    check(too_large == 0 && too_close == 0, name + ": at most one step a window");
    // Stored offsets stop at the ends of the range, which asks for a new start-up
    bool same = true, clamped = false;
    for (int n = 0; n < 5; ++n) {
        const int now = loop.read(address_stored + 3 * n) >> 8;
        const int expected = std::clamp(stored_before[n] + moved, 0, 255);
        if (expected == 0 || expected == 255) clamped = true;
        if (n != index_of(ratio) && now != expected) same = false;
    }
    check(same, name + ": the same change applied to the offset stored for every other N");
    check(static_cast<bool>(loop.status() & status_recentre_end) == clamped,
          name + std::string(clamped ? ": an offset at its end asks for a new start-up"
                                     : ": no offset at its end, no new start-up asked"));
    check(loop.probe.slips == slips_before && loop.locked(), name + ": no slip, lock held");
}

// The warming case's verdict, on the first-cut corner: a ring that drifts
// 0.5 % as it warms keeps lock, and one that drifts 60 %, far past what the
// offset's span and the control window can take, loses it
// pll_ctrl reading in one pass from reset, as the rest of the bench does
class OnePass final : public Controller {
public:
    VerilatedController design;
    void reset() override {
        design.reset();
        design.write_register(address_window, 12);
    }
    void clock_reference(const ControllerInputs& inputs) override { design.clock_reference(inputs); }
    void clock_feedback(const ControllerInputs& inputs) override { design.clock_feedback(inputs); }
    ControllerOutputs outputs() const override { return design.outputs(); }
    void write_register(int address, std::uint16_t data) override { design.write_register(address, data); }
    std::uint16_t read_register(int address) override { return design.read_register(address); }
};

void warming_verdict() {
    const BoundTable table = compiled_table();
    const Parameters cold = fixtures::first_cut();
    for (const double drift : {1.005, 1.6}) {
        const std::string name = "warming by " + std::to_string(std::lround((drift - 1) * 1000) / 10.0).substr(0, 4) + " %";
        Parameters hot = cold;
        hot.corner = cold.corner + "_hot";
        for (double& current : hot.band_current_a) current *= drift;
        // The verdict does not depend on the passes, and one pass shortens the lock before the ramp
        OnePass controller;
        double lost = -1, error_ps = -1;
        report_warming(
            cold, hot, table, controller,
            [&](const std::string& figure, double value) {
                if (figure == "case_warm_lock_lost") lost = value;
                if (figure == "case_warm_error_ps") error_ps = value;
            },
            [&](const std::string& text) { progress(name + ": " + text); });
        progress(name + ": largest error " + std::to_string(error_ps) + " ps");
        if (drift < 1.1)
            check(lost == 0, name + ": lock held");
        else
            check(lost == 1, name + ": lock lost");
    }
}

// Calibration that cannot succeed
// The model's start-up case, whose lock time the datasheet gives
void startup_time() {
    const Parameters parameters = fixtures::first_cut();
    const BoundTable table = compiled_table();
    VerilatedController design;
    RunOptions options;
    options.seed = 5;
    const StartupFigures figures = startup_case(parameters, design, table, options, bench_window_log2, 0.2);
    check(figures.locked, "start-up case: lock from reset within 200 ms");

    // The trim and the band counts alone take 1024 + 5 * 16 * 2 * 256 reference cycles
    const double least_s = (1024.0 + 5 * 16 * 2 * 256) / 250e6;
    check(figures.lock_time_s > least_s && figures.lock_time_s < 0.2,
          "start-up case: lock time " + std::to_string(figures.lock_time_s * 1e3) + " ms after the counts' " +
              std::to_string(least_s * 1e3) + " ms");
    const pll::model::Bound& bound = table[std::clamp(figures.zeta, 0, damping_codes - 1)][speed_class(parameters)];
    check(!bound.empty() && figures.code.icp16 >= bound.icp16_min && figures.code.icp16 <= bound.icp16_max &&
              figures.code.gain >= bound.gain_min && figures.code.gain <= bound.gain_max,
          "start-up case: the code it reports lies in the bound set of its damping code");
    progress("start-up case: lock after " + std::to_string(figures.lock_time_s * 1e3) + " ms at " +
             std::to_string(figures.code.icp16) + "/" + std::to_string(figures.code.gain));
}

void calibration_fails(bool empty_bounds) {
    const std::string name = empty_bounds ? "empty bounds" : "every code unlocked";
    Loop loop(7);
    if (empty_bounds)
        for (int set = 0; set < 16; ++set) loop.write(address_bounds + 2 * set, 0x00ff);
    else
        loop.probe.stuck_slip = true;
    loop.write(address_window, bench_window_log2);
    const long start = loop.probe.reference_edges;
    const bool flagged = loop.run_until([&] { return loop.status() & status_cal_fail; }, 3'000'000, 256);
    progress(name + ": flagged after " + std::to_string(loop.probe.reference_edges - start) + " reference cycles");
    check(flagged, name + ": calibration failure flagged within 3000000 cycles");
    loop.model->run_cycles(5000);
    const ControllerOutputs out = loop.probe.outputs();
    check(out.vc_preset && !out.pump_en && !out.lock, name + ": safe code held, vctrl at vref with the pump off");
    const int ring = loop.read(address_ring);
    check(out.band == (ring & 0xf) && out.offset == (ring >> 8), name + ": counted band and offset held");
    const int stored = loop.read(address_stored + 3 * index_of(16));
    check((stored & 0xf) == out.band, name + ": band is the one stored for N = 16");
    if (!empty_bounds) return;

    // Restore the bounds and restart: the failure is not a dead end
    for (int set = 0; set < 16; ++set) {
        const Bound& bound = loop.bounds[set];
        loop.write(address_bounds + 2 * set, bound.icp_min | bound.icp_max << 8);
        loop.write(address_bounds + 2 * set + 1, bound.gain_min | bound.gain_max << 8);
    }
    loop.write(address_command, command_restart);
    const bool locked = loop.run_until([&] { return loop.locked() || (loop.status() & status_cal_fail); }, 4'000'000);
    check(locked && loop.locked() && !(loop.status() & status_cal_fail),
          name + ": lock after the bounds are restored and a restart is commanded");
}

}  // namespace

int main(int argc, char** argv) {
    const std::string only = argc > 1 ? argv[1] : "";
    auto selected = [&](const std::string& name) { return only.empty() || only == name; };
    const auto start = std::chrono::steady_clock::now();
    try {
        if (selected("registers")) {
            progress("register reset values");
            register_reset_values();
        }

        if (selected("trim")) {
            progress("comparator trim known answers");
            trim_known_answer();
        }

        if (selected("detector")) {
            progress("detector known answers");
            detector_known_answer();
        }

        if (selected("search")) {
            progress("background search known answers");
            search_known_answer();
        }

        if (selected("n16")) {
            progress("start-up at N = 16");
            Loop loop(1);
            loop.extra = nullptr;
            if (start_up(loop, 16, "N = 16")) {
                check_trim(loop, "N = 16");
                check_locked_loop(loop, 16, "N = 16");
                progress("reference stopped and restarted");
                reference_stop(loop);
                progress("background search inside narrowed bounds");
                bounded_search(loop);
                progress("search step of each axis");
                axis_steps(loop);
                progress("code marked unlocked");
                marked_code(loop);
                progress("loss of lock");
                loss_of_lock(loop);
                progress("fast fb during acquisition");
                fast_feedback(loop);
            }
            check(loop.bound_escapes == 0, "N = 16: every searched code inside its bounds");
        }

        if (selected("n8")) {
            progress("start-up at N = 8");
            Loop loop(2);
            if (start_up(loop, 8, "N = 8")) check_locked_loop(loop, 8, "N = 8");
            check(loop.bound_escapes == 0, "N = 8: every searched code inside its bounds");
        }

        if (selected("nstep")) {
            progress("N step from 12 to 14");
            Loop loop(3);
            if (start_up(loop, 12, "N = 12")) {
                progress("drift while locked at N = 12");
                drift(loop, 12);
                progress("N step from 12 to 14");
                n_step(loop);
            }
        }

        if (selected("startup")) {
            progress("model start-up case");
            startup_time();
        }

        if (selected("warming")) {
            progress("warming verdict");
            warming_verdict();
        }

        if (selected("empty")) {
            progress("calibration with every bound set empty");
            calibration_fails(true);
        }
        if (selected("unlocked")) {
            progress("calibration with every code unlocked");
            calibration_fails(false);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic: %s\n", error.what());
        ++failures;
    }
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    progress("done in " + std::to_string(seconds) + " s");
    std::printf("failures = %d\n", failures);
    return 0;
}
