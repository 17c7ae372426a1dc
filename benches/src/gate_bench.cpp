// Gate bench
#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "bench.hpp"
#include "bound_codes.hpp"
#include "measure.hpp"
#include "ngspice_log.hpp"
#include "preset.hpp"

namespace pll {

namespace {

const double reference_frequency = 250e6;
const int ratio_before = 12;
const int ratio_after = 14;

// Lock rises at four phases over one period from here, once the ring runs steadily
const double phase_start = 30e-9;
const int phases = 4;
// Offsets of the edge gates' lock from a falling and a rising clk edge. The
// first synchroniser stage samples at the falling edge through two clock
// inverters, so the falling side gets a third point after the edge.
const std::vector<double> falling_offsets = {-2e-12, 2e-12, 8e-12};
const std::vector<double> rising_offsets = {-2e-12, 2e-12};
// The opening run ends this many N = 12 periods after the last lock
const double opening_periods = 5;

// The duty corrector's integrator starts near its settled value (0.39 to
// 0.42 V at tt, 0.387 V at ss), and must have settled to within 2 mV over
// the 5 ns before the first lock. Its averages start at the rails, which
// pushes vc about 20 mV away in the first 9 ns, and at ss it still moved
// 4.4 mV in the 5 ns before 11 ns, so lock waits until 30 ns.
const double corrector_guess = 0.57;  // of vdd
const double corrector_window = 5e-9;
const double corrector_tolerance = 2e-3;

// pll_ctrl raises fast_settle for 13 reference cycles with the codes of the new N
const double step_time = 32.5e-9;
const double fast_settle_length = 52e-9;
const double run_stop = 96.5e-9;
const double source_edge = 20e-12;
// 100 steps a cycle, because at 50 every tt run stalled at 1.58 ns
const int steps_per_cycle = 100;

// The ring has settled when its mean period over the last 5 ns lies within
// 2 % of its target and within 0.5 % of the 5 ns before
const double period_window = 5e-9;
const double frequency_tolerance = 0.02;
const double drift_tolerance = 0.005;
// A tile above a fifth of vdd before its lock has pulsed
const double held_low_limit = 0.2;

struct Gate {
    std::string name;
    double source_time = 0;  // s, middle of the lock source's edge; 0 holds lock low
    double edge_offset = 0;  // s, wanted offset of lock from its clk edge (edge gates)
    bool falling = false;    // placed on a falling clk edge
};

// One code bit through a bench inverter, stepping from `before` to `after` at the N step
std::string bit_driver(const std::string& node, bool before, bool after, double time) {
    auto level = [](bool bit) { return bit ? "0" : "{vdd}"; };
    std::ostringstream text;
    text.precision(12);
    text << "Vdrive_" << node << " " << node << "_source 0 PWL(0 " << level(before) << " " << time << " "
         << level(before) << " " << time + source_edge << " " << level(after) << ")\n"
         << "Nbench_" << node << "_n " << node << " " << node << "_source 0 0 nmos_lvt l=20n nfin=2\n"
         << "Nbench_" << node << "_p " << node << " " << node << "_source vddb vddb pmos_lvt l=20n nfin=3\n"
         << "Cbench_" << node << " " << node << " 0 {0.15f*wire_scale}\n";
    return text.str();
}

std::string stepped_word(const std::string& name, int bits, int before, int after) {
    std::string text;
    for (int bit = 0; bit < bits; ++bit)
        text += bit_driver(name + std::to_string(bit), (before >> bit) & 1, (after >> bit) & 1, step_time);
    return text;
}

// Codes before and after the step, the duty corrector's start, and how many
// closed gates the clk load stands for
struct RunSettings {
    const Preset* before = nullptr;
    const Preset* after = nullptr;
    double corrector_start = 0;  // V
    int closed_loads = 0;
};

// Codes, filter start, and every gate with its lock driver and tile load
std::string settings_text(const RunSettings& settings, const std::vector<Gate>& gates) {
    const Preset& before = *settings.before;
    const Preset& after = *settings.after;
    std::ostringstream out;
    out.precision(12);
    out << "* Written by pllbench gate\n"
        << stepped_word("icp", 8, before.codes.icp, before.codes.icp)
        << stepped_word("zeta", 2, before.codes.zeta, before.codes.zeta) << stepped_word("vc_preset", 1, 0, 0)
        << stepped_word("pump_en", 1, 0, 0)
        << stepped_word("gain", 8, before.codes.gain, after.codes.gain)
        << stepped_word("offset", 8, before.codes.offset, after.codes.offset)
        << stepped_word("band", 4, before.codes.band, after.codes.band);

    // Raise fast_settle with the new codes
    const double settle_end = step_time + fast_settle_length;
    out << "Vdrive_fast_settle0 fast_settle0_source 0 PWL(0 {vdd} " << step_time << " {vdd} "
        << step_time + source_edge << " 0 " << settle_end << " 0 " << settle_end + source_edge << " {vdd})\n"
        << "Nbench_fast_settle0_n fast_settle0 fast_settle0_source 0 0 nmos_lvt l=20n nfin=2\n"
        << "Nbench_fast_settle0_p fast_settle0 fast_settle0_source vddb vddb pmos_lvt l=20n nfin=3\n"
        << "Cbench_fast_settle0 fast_settle0 0 {0.15f*wire_scale}\n";

    // Hold vctrl and the filter's nodes at the lock value through the operating point
    out << ".ic v(vctrl)=" << before.control << " v(xfilter.node_a)=" << before.control
        << " v(xfilter.node_b)=" << before.control << " v(xfilter.node_c)=" << before.control << "\n";

    // Start the corrector's integrator near its settled value. From an
    // operating point on a held clock it starts at a rail, where clk stays
    // high for tens of ns, or at ss no operating point is found at all.
    out << ".ic v(xduty.vc)=" << settings.corrector_start << "\n";

    // Drive each lock through an inverter from a source of its own
    for (const Gate& gate : gates) {
        const std::string& name = gate.name;
        out << "Vlock_" << name << " lock_source_" << name << " 0 ";
        if (gate.source_time > 0)
            out << "PWL(0 {vdd} " << gate.source_time - source_edge / 2 << " {vdd} "
                << gate.source_time + source_edge / 2 << " 0)\n";
        else
            out << "{vdd}\n";
        out << "Nbench_lock_" << name << "_n en_" << name << " lock_source_" << name << " 0 0 nmos_lvt l=20n nfin=2\n"
            << "Nbench_lock_" << name << "_p en_" << name << " lock_source_" << name
            << " vddb vddb pmos_lvt l=20n nfin=3\n"
            << "Cbench_en_" << name << " en_" << name << " 0 {0.15f*wire_scale}\n"
            << "xgate_" << name << " vdd_tile 0 clk en_" << name << " tile_" << name << " tile_gate\n"
            << "Ctile_" << name << " tile_" << name << " 0 20f\n";
    }
    if (settings.closed_loads > 0)
        out << "xclosed_loads clk vdd_tile closed_gate_load count=" << settings.closed_loads << "\n";
    return out.str();
}

std::vector<std::string> saved_vectors(const std::vector<Gate>& gates) {
    std::vector<std::string> vectors = {"v(clk)", "v(vctrl)", "v(xduty.vc)"};
    for (const Gate& gate : gates) {
        vectors.push_back("v(en_" + gate.name + ")");
        vectors.push_back("v(tile_" + gate.name + ")");
    }
    return vectors;
}

// Solver options and largest step of each attempt at a run
struct Attempt {
    const char* options;
    double step_scale;
};

// At ss with doubled wires the default solver found no operating point at 10
// or 1 GOhm, and did at 30 GOhm, and KLU did at 10 GOhm (folder gg-op-ssw2).
// At ss KLU found none, and the default solver did at 10 GOhm (run gg5-ss).
// At tt KLU found none at 10 GOhm, and at 30 GOhm it stalled on the code bit
// icp0, as an earlier deck did until the charge tolerance was tightened (runs
// gg-tt and gg4-tt, folder gate-optest), so every attempt runs with chgtol
// 1e-16. At ff every KLU attempt stalled on a code bit of the pump (run
// gg4-ff), where the default solver had run the earlier deck.
const Attempt attempts[] = {{"rshunt=1e10 noopiter klu", 1}, {"rshunt=1e9 noopiter klu", 1},
                            {"rshunt=1e10 noopiter", 1},     {"rshunt=3e10 noopiter", 1},
                            {"rshunt=1e9 noopiter", 1},      {"rshunt=1e9 noopiter", 0.5}};

// Traces of a run and the attempt that ran it
struct GateRun {
    std::vector<Trace> traces;
    int attempt = 0;
};

// Runs the deck from attempt `first`, and runs a failed run again with each
// later set of aids in turn. Unlike run_transient it keeps node shunts,
// because this deck finds no operating point at ss and ff without them.
GateRun run_gates(const Setting& setting, const std::string& name, const RunSettings& settings,
                  const std::vector<Gate>& gates, double stop, double max_step, int first) {
    const auto vectors = saved_vectors(gates);
    std::string saves = "set num_threads=1\nsave";
    for (const auto& vector : vectors) saves += " " + vector;
    const RunFiles files = {{"settings.inc", settings_text(settings, gates)}};
    const std::string circuit = deck_circuit("benches/gate.sp");
    const std::string options = attempts[0].options;
    const auto options_at = circuit.find(options);
    if (options_at == std::string::npos) throw std::runtime_error("benches/gate.sp sets no " + options);
    const int count = static_cast<int>(std::size(attempts));
    for (int attempt = first;; ++attempt) {
        const Attempt& aids = attempts[attempt];
        std::string attempt_circuit = circuit;
        attempt_circuit.replace(options_at, options.size(), aids.options);
        std::ostringstream analysis;
        analysis.precision(10);
        analysis << saves << "\noption chgtol=1e-16\ntran 1p " << stop << " 0 "
                 << max_step * aids.step_scale << "\nrusage all";
        const std::string run_name = attempt == 0 ? name : name + "_retry" + std::to_string(attempt);
        const double started = cpu_seconds();
        try {
            auto traces = run_job(setting, run_name, attempt_circuit, analysis.str(), vectors, stop, files);
            const std::string path = setting.dir + "/" + run_name;
            if (started_from_transient_operating_point(path + "/run.log")) throw OperatingPointFallback(path);
            progress(run_name + " took " + std::to_string(cpu_seconds() - started) + " CPU s");
            return {std::move(traces), attempt};
        } catch (const std::runtime_error& error) {
            if (attempt == count - 1) throw;
            const Attempt& next = attempts[attempt + 1];
            progress(std::string(error.what()) + " after " + std::to_string(cpu_seconds() - started) +
                     " CPU s; running it again with " + next.options + " and a largest step of " +
                     std::to_string(max_step * next.step_scale * 1e12) + " ps");
        }
    }
}

double first_after(const std::vector<double>& edges, double time, const std::string& what) {
    const auto found = std::lower_bound(edges.begin(), edges.end(), time);
    if (found == edges.end()) throw std::runtime_error("no " + what + " after " + std::to_string(time * 1e9) + " ns");
    return *found;
}

double last_before(const std::vector<double>& edges, double time, const std::string& what) {
    const auto found = std::lower_bound(edges.begin(), edges.end(), time);
    if (found == edges.begin()) throw std::runtime_error("no " + what + " before " + std::to_string(time * 1e9) + " ns");
    return *(found - 1);
}

// Mean clk period over [start, stop], refused unless within tolerance of the target
double checked_period(const Trace& clock, double vdd, double start, double stop, double target, const std::string& tag) {
    const auto least = static_cast<std::size_t>(0.8 * (stop - start) * target);
    const double period = period_spread(clock, vdd / 2, 0.1 * vdd, start, stop, least).mean;
    const double error = 1 / (period * target) - 1;
    progress(tag + ": clk period " + std::to_string(period * 1e12) + " ps, " + std::to_string(error * 100) +
             " % from " + std::to_string(target * 1e-9) + " GHz");
    if (std::fabs(error) > frequency_tolerance)
        throw std::runtime_error(tag + ": the ring is " + std::to_string(error * 100) + " % off its target");
    return period;
}

// Move of the duty corrector's integrator over the window before the first lock
double corrector_move(const std::vector<Trace>& traces, const std::string& tag) {
    const Trace& integrator = find_trace(traces, "v(xduty.vc)");
    const double settled = mean_over(integrator, phase_start - 1e-9, phase_start);
    const double move =
        settled - mean_over(integrator, phase_start - corrector_window - 1e-9, phase_start - corrector_window);
    progress(tag + ": duty corrector vc " + std::to_string(settled) + " V before the first lock, moved " +
             std::to_string(move * 1e3) + " mV in 5 ns");
    if (std::fabs(move) > corrector_tolerance)
        throw std::runtime_error(tag + ": the duty corrector has not settled before the first lock");
    return move;
}

double lock_time(const std::vector<Trace>& traces, const Gate& gate, double vdd) {
    const auto edges = crossings(find_trace(traces, "v(en_" + gate.name + ")"), vdd / 2, 0.1 * vdd, Edge::rising);
    return first_after(edges, 0, "lock edge of " + gate.name);
}

// What one run gives for every gate in it
struct Tally {
    double least = 1e9, least_high = 1e9, least_low = 1e9, least_first = 1e9;
    double held_peak = 0, worst_phase = 0, slowest_opening = 0;
    bool early = false;
};

// Measure each tile from its lock to the end of the run
void measure_tiles(const std::vector<Trace>& traces, const std::vector<Gate>& gates, const std::string& run,
                   double vdd, double before_period, double stop, std::ofstream& table, Tally& tally) {
    const Trace& clock = find_trace(traces, "v(clk)");
    const auto clock_rising = crossings(clock, vdd / 2, 0.1 * vdd, Edge::rising);
    const auto clock_falling = crossings(clock, vdd / 2, 0.1 * vdd, Edge::falling);
    for (const Gate& gate : gates) {
        const Trace& tile = find_trace(traces, "v(tile_" + gate.name + ")");
        const double lock = lock_time(traces, gate, vdd);
        const double clock_edge = last_before(clock_rising, lock, "rising clk edge");
        const double phase = (lock - clock_edge) / before_period * 100;

        // Check where an edge gate's lock landed
        double offset = 0;
        if (gate.edge_offset != 0) {
            offset = offset_from_nearest_edge(gate.falling ? clock_falling : clock_rising, lock);
            progress(gate.name + ": lock " + std::to_string(offset * 1e12) + " ps from its clk edge, placed at " +
                     std::to_string(gate.edge_offset * 1e12) + " ps");
            if ((offset > 0) != (gate.edge_offset > 0))
                throw std::runtime_error(gate.name + ": lock landed on the other side of its clk edge");
        }

        // The tile must stay low before its lock
        double peak = 0;
        for (std::size_t i = 0; i < tile.time.size() && tile.time[i] <= lock; ++i) peak = std::max(peak, tile.value[i]);
        peak = peak / vdd * 100;
        tally.held_peak = std::max(tally.held_peak, peak);
        if (peak > held_low_limit * 100) {
            tally.early = true;
            progress(gate.name + ": the tile reached " + std::to_string(peak) + " % of vdd before lock");
        }

        // Take the first high time alone, then every time to the end, which
        // the table may miss by a rounding of the stop time
        const auto widths = pulse_widths(tile, vdd / 2, lock, std::min(stop, tile.time.back()));
        const double first_high =
            pulse_widths(tile, vdd / 2, lock, widths.opening + 1.5 * before_period).shortest_high;
        const double cycles = (widths.opening - lock) / before_period;
        tally.slowest_opening = std::max(tally.slowest_opening, cycles);
        table << run << "," << gate.name << "," << lock * 1e9 << "," << phase << "," << offset * 1e12 << "," << peak
              << "," << widths.opening * 1e9 << "," << cycles << "," << first_high * 1e12 << ","
              << widths.shortest_high * 1e12 << "," << widths.shortest_low * 1e12 << "," << widths.shortest_at * 1e9
              << "\n";
        progress(run + " " + gate.name + ": lock at " + std::to_string(phase) +
                 " % of the clk period after a rising edge, open " + std::to_string(cycles) +
                 " periods later, first high " + std::to_string(first_high * 1e12) + " ps, shortest high " +
                 std::to_string(widths.shortest_high * 1e12) + " ps, low " +
                 std::to_string(widths.shortest_low * 1e12) + " ps");
        tally.least_high = std::min(tally.least_high, widths.shortest_high);
        tally.least_low = std::min(tally.least_low, widths.shortest_low);
        tally.least = std::min(tally.least, widths.shortest);
        if (first_high < tally.least_first) {
            tally.least_first = first_high;
            tally.worst_phase = phase;
        }
    }
}

// Put the edge gates' lock beside a falling and the next rising clk edge
void place_edge_gates(const std::vector<Trace>& traces, double vdd, double before_period, double driver_delay,
                      std::vector<Gate>& gates) {
    const Trace& clock = find_trace(traces, "v(clk)");
    const auto falling = crossings(clock, vdd / 2, 0.1 * vdd, Edge::falling);
    const auto rising = crossings(clock, vdd / 2, 0.1 * vdd, Edge::rising);
    const double fall = first_after(falling, gates[phases - 1].source_time + before_period, "falling clk edge");
    const double rise = first_after(rising, fall, "rising clk edge");
    for (Gate& gate : gates) {
        if (gate.edge_offset == 0) continue;
        gate.source_time = (gate.falling ? fall : rise) + gate.edge_offset - driver_delay;
    }
}

// Gate bench: lock at every phase of clk, then an N step from 12 to 14
int gate_bench(const Setting& setting) {
    const double before_target = ratio_before * reference_frequency;
    const double after_target = ratio_after * reference_frequency;
    const double before_period = 1 / before_target;
    const double new_period = 1 / after_target;
    progress("open loop: the pump is off and vctrl is held on the loop filter at its N = 12 lock value");
    progress("high and low times between vdd/2 crossings of every tile, from its first rise to the end");

    // Take the bound code of the 4 GHz band's speed class, as pll_ctrl keeps it
    const Codes highest = band_holding(setting, 4e9);
    const BoundCode bound = weakest_bound_code(read_bound_table(), highest.band);
    progress("bound table: class " + std::to_string(bound.speed_class) + ", gain " + std::to_string(bound.gain));

    // Find the codes of both ratios
    const Preset before = preset_for(setting, band_and_offset(setting, before_target), bound, before_target);
    const Preset after = preset_for(setting, band_and_offset(setting, after_target), bound, after_target);
    for (const auto& [tag, preset] : {std::pair{"n12", &before}, std::pair{"n14", &after}}) {
        progress(std::string(tag) + ": band " + std::to_string(preset->codes.band) + ", offset " +
                 std::to_string(preset->codes.offset) + ", gain " + std::to_string(preset->codes.gain) +
                 ", vctrl " + std::to_string(preset->control) + " V for lock");
        figure((std::string("band_") + tag).c_str(), preset->codes.band);
        figure((std::string("offset_") + tag).c_str(), preset->codes.offset);
    }
    figure("gain", bound.gain);
    figure("vctrl_v", before.control);

    // Place the phase gates, the edge gates to follow
    std::vector<Gate> gates;
    for (int k = 0; k < phases; ++k)
        gates.push_back({"phase" + std::to_string(k), phase_start + before_period * k / phases});
    for (std::size_t k = 0; k < falling_offsets.size(); ++k)
        gates.push_back({"fall" + std::to_string(k), 0, falling_offsets[k], true});
    for (std::size_t k = 0; k < rising_offsets.size(); ++k)
        gates.push_back({"rise" + std::to_string(k), 0, rising_offsets[k], false});

    const double vdd = setting.vdd;
    const double max_step = 1 / (after_target * steps_per_cycle);
    const double corrector_start = corrector_guess * vdd;
    progress("largest step " + std::to_string(max_step * 1e12) + " ps");
    std::ofstream table(setting.dir + "/gates.csv");
    table << "run,gate,lock_ns,lock_phase_pct,edge_offset_ps,held_peak_pct,opening_ns,cycles_to_open,first_high_ps,"
             "shortest_high_ps,shortest_low_ps,shortest_at_ns\n";
    Tally tally;

    // Carry the N step through the first phase gate, the others standing in as clk load
    const std::vector<Gate> step_gates = {gates.front()};
    const int closed_loads = static_cast<int>(gates.size() - step_gates.size());
    progress("step run: gate " + step_gates.front().name + " with the clk load of " + std::to_string(closed_loads) +
             " closed gates, N step at " + std::to_string(step_time * 1e9) + " ns with fast_settle for " +
             std::to_string(fast_settle_length * 1e9) + " ns, to " + std::to_string(run_stop * 1e9) + " ns");
    const RunSettings with_step{&before, &after, corrector_start, closed_loads};
    GateRun step_run;
    try {
        step_run = run_gates(setting, "gate_step", with_step, step_gates, run_stop, max_step, 0);
    } catch (const std::runtime_error& error) {
        // Run the whole tile instead: the other eight gates held closed in
        // place of their stand-in load. At ff every attempt with the stand-in
        // stalled within 0.11 ns (run gx-ff), where the nine-gate deck had run.
        progress(std::string(error.what()) + "; running the step again with the eight other gates held closed");
        std::vector<Gate> whole_tile = {gates.front()};
        for (std::size_t k = 1; k < gates.size(); ++k) whole_tile.push_back({gates[k].name, 0});
        const RunSettings held_closed{&before, &after, corrector_start, 0};
        step_run = run_gates(setting, "gate_step_whole", held_closed, whole_tile, run_stop, max_step, 0);
    }
    const auto& stepped = step_run.traces;

    // Check both frequencies
    const Trace& clock = find_trace(stepped, "v(clk)");
    checked_period(clock, vdd, 1e-9, step_time, before_target, "before the step");
    const double end_period = checked_period(clock, vdd, run_stop - period_window, run_stop, after_target, "end");
    const double earlier_period =
        checked_period(clock, vdd, run_stop - 2 * period_window, run_stop - period_window, after_target, "5 ns earlier");
    figure("period_end_ps", end_period * 1e12);
    const double drift = earlier_period / end_period - 1;
    figure("period_drift_pct", drift * 100);
    if (std::fabs(drift) > drift_tolerance)
        throw std::runtime_error("the ring is still moving " + std::to_string(drift * 100) + " % a 10 ns window at the end");
    double largest_move = corrector_move(stepped, "step run");
    measure_tiles(stepped, step_gates, "step", vdd, before_period, run_stop, table, tally);

    // Place the edge gates on the step run's clk
    const double driver_delay = lock_time(stepped, gates.front(), vdd) - gates.front().source_time;
    progress("lock driver delay " + std::to_string(driver_delay * 1e12) + " ps");
    place_edge_gates(stepped, vdd, before_period, driver_delay, gates);

    // Open all nine gates on the same deck without the step. The ring's phase
    // at the first lock depends on the operating point, so the opening run
    // starts with the step run's aids. If it needs others, its clk edges
    // differ from the step run's (21 ps at tt with doubled wires, run
    // gg2-tt), and it runs again with the edge gates placed on its own clk.
    const auto opening_stop = [&gates, before_period] {
        double last_lock = 0;
        for (const Gate& gate : gates) last_lock = std::max(last_lock, gate.source_time);
        return std::ceil((last_lock + opening_periods * before_period) / 0.1e-9) * 0.1e-9;
    };
    const RunSettings lock_only{&before, &before, corrector_start, 0};
    progress("opening run: " + std::to_string(gates.size()) + " gates to " + std::to_string(opening_stop() * 1e9) +
             " ns");
    GateRun opening = run_gates(setting, "gate_opening", lock_only, gates, opening_stop(), max_step, step_run.attempt);
    if (opening.attempt != step_run.attempt) {
        progress("the opening run needed other aids than the step run; placing the edge gates on its own clk");
        place_edge_gates(opening.traces, vdd, before_period, driver_delay, gates);
        const int needed = opening.attempt;
        opening = run_gates(setting, "gate_reopening", lock_only, gates, opening_stop(), max_step, needed);
        if (opening.attempt != needed)
            throw std::runtime_error("the opening run needed other aids again; its edge gates are not placed");
    }
    const auto& opened = opening.traces;
    checked_period(find_trace(opened, "v(clk)"), vdd, 1e-9, phase_start, before_target, "opening run");
    const double opening_move = corrector_move(opened, "opening run");
    if (std::fabs(opening_move) > std::fabs(largest_move)) largest_move = opening_move;
    measure_tiles(opened, gates, "opening", vdd, before_period, opening_stop(), table, tally);

    // A pulse before lock fails the row through a figure of zero
    figure("corrector_move_mv", largest_move * 1e3);
    figure("held_peak_pct", tally.held_peak);
    figure("min_high_pct", tally.least_high / new_period * 100);
    figure("min_low_pct", tally.least_low / new_period * 100);
    figure("first_high_min_pct", tally.least_first / before_period * 100);
    figure("worst_phase_pct", tally.worst_phase);
    figure("open_periods_max", tally.slowest_opening);
    figure("min_pulse_pct", tally.early ? 0 : tally.least / new_period * 100);
    figure("cpu_s", cpu_seconds());
    return 0;
}

const Registration registration("gate", gate_bench);

}  // namespace

}  // namespace pll
