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
// The edge gates wait a period after the last phase gate, and the phase run ends after them
const double phase_run_stop = 32e-9;
// Offsets of the edge gates' lock from a falling and a rising clk edge. The
// first synchroniser stage samples at the falling edge through two clock
// inverters, so the falling side gets a third point after the edge.
const std::vector<double> falling_offsets = {-2e-12, 2e-12, 8e-12};
const std::vector<double> rising_offsets = {-2e-12, 2e-12};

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

// Codes before and after the step, and the duty corrector's start
struct RunSettings {
    const Preset* before = nullptr;
    const Preset* after = nullptr;
    double corrector_start = 0;  // V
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

// Runs the deck, and runs a failed run again up to twice: first with 1 GOhm
// node shunts and a charge tolerance of 1e-16, then also at half the largest
// step. At tt the first run found no operating point with the gates' supply
// at 0 V, and with the stronger shunts it stalled on a code bit until the
// charge tolerance was tightened (folder gate-optest). Unlike run_transient
// it keeps node shunts, because this deck finds no operating point at ss and
// ff with weaker ones.
std::vector<Trace> run_gates(const Setting& setting, const std::string& name, const RunSettings& settings,
                             const std::vector<Gate>& gates, double stop, double max_step, std::string* folder) {
    const auto vectors = saved_vectors(gates);
    std::string saves = "set num_threads=1\nsave";
    for (const auto& vector : vectors) saves += " " + vector;
    const RunFiles files = {{"settings.inc", settings_text(settings, gates)}};
    const std::string circuit = deck_circuit("benches/gate.sp");
    const std::string shunt = "rshunt=1e10", stronger_shunt = "rshunt=1e9";
    const auto shunt_at = circuit.find(shunt);
    if (shunt_at == std::string::npos) throw std::runtime_error("benches/gate.sp sets no " + shunt);
    std::string retry_circuit = circuit;
    retry_circuit.replace(shunt_at, shunt.size(), stronger_shunt);
    for (int attempt = 0;; ++attempt) {
        std::ostringstream analysis;
        analysis.precision(10);
        analysis << saves << (attempt > 0 ? "\noption chgtol=1e-16" : "") << "\ntran 1p " << stop << " 0 " << max_step
                 << "\nrusage all";
        const std::string run_name = attempt == 0 ? name : name + "_retry" + std::to_string(attempt);
        try {
            auto traces = run_job(setting, run_name, attempt > 0 ? retry_circuit : circuit, analysis.str(), vectors, stop,
                                  files);
            const std::string path = setting.dir + "/" + run_name;
            if (started_from_transient_operating_point(path + "/run.log")) throw OperatingPointFallback(path);
            if (folder) *folder = path;
            return traces;
        } catch (const OperatingPointFallback&) {
            throw;
        } catch (const std::runtime_error& error) {
            if (attempt == 2) throw;
            if (attempt == 1) max_step /= 2;
            progress(std::string(error.what()) + "; running it again with 1 GOhm node shunts, chgtol 1e-16 and a " +
                     "largest step of " + std::to_string(max_step * 1e12) + " ps");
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
double checked_period(const Trace& clock, double vdd, double start, double stop, double target, const char* tag) {
    const auto least = static_cast<std::size_t>(0.8 * (stop - start) * target);
    const double period = period_spread(clock, vdd / 2, 0.1 * vdd, start, stop, least).mean;
    const double error = 1 / (period * target) - 1;
    progress(std::string(tag) + ": clk period " + std::to_string(period * 1e12) + " ps, " +
             std::to_string(error * 100) + " % from " + std::to_string(target * 1e-9) + " GHz");
    if (std::fabs(error) > frequency_tolerance)
        throw std::runtime_error(std::string(tag) + ": the ring is " + std::to_string(error * 100) +
                                 " % off its target");
    return period;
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
    const Codes highest = band_and_offset(setting, 4e9);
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

    // Place the phase gates and hold the edge gates low
    std::vector<Gate> gates;
    for (int k = 0; k < phases; ++k)
        gates.push_back({"phase" + std::to_string(k), phase_start + before_period * k / phases});
    for (std::size_t k = 0; k < falling_offsets.size(); ++k) gates.push_back({"fall" + std::to_string(k), 0});
    for (std::size_t k = 0; k < rising_offsets.size(); ++k) gates.push_back({"rise" + std::to_string(k), 0});

    const double vdd = setting.vdd;
    double max_step = 1 / (after_target * steps_per_cycle);
    const double corrector_start = corrector_guess * vdd;

    // Find clk's edges and the lock driver's delay in a short run
    progress("phase run: " + std::to_string(gates.size()) + " gates to " + std::to_string(phase_run_stop * 1e9) +
             " ns");
    std::string phase_folder;
    const RunSettings lock_only{&before, &before, corrector_start};
    const auto first = run_gates(setting, "gate_phase", lock_only, gates, phase_run_stop, max_step, &phase_folder);

    // Start the long run at the step that the phase run needed. Both decks
    // are the same up to the edge gates, so a stall in the one recurs in the other.
    const auto retried = [&phase_folder](const std::string& suffix) {
        return phase_folder.size() > suffix.size() &&
               phase_folder.compare(phase_folder.size() - suffix.size(), suffix.size(), suffix) == 0;
    };
    if (retried("_retry2")) max_step /= 2;
    progress("largest step " + std::to_string(max_step * 1e12) + " ps");
    const Trace& first_clock = find_trace(first, "v(clk)");
    checked_period(first_clock, vdd, 1e-9, phase_start, before_target, "phase run");

    // Check that the duty corrector has settled before the first lock
    const Trace& integrator = find_trace(first, "v(xduty.vc)");
    const double corrector_move = mean_over(integrator, phase_start - 1e-9, phase_start) -
                                  mean_over(integrator, phase_start - corrector_window - 1e-9,
                                            phase_start - corrector_window);
    progress("duty corrector: vc " + std::to_string(mean_over(integrator, phase_start - 1e-9, phase_start)) +
             " V before the first lock, moved " + std::to_string(corrector_move * 1e3) + " mV in 5 ns");
    figure("corrector_move_mv", corrector_move * 1e3);
    if (std::fabs(corrector_move) > corrector_tolerance)
        throw std::runtime_error("the duty corrector has not settled before the first lock");
    double driver_delay = 0;
    for (int k = 0; k < phases; ++k) {
        const auto lock = crossings(find_trace(first, "v(en_phase" + std::to_string(k) + ")"), vdd / 2, 0.1 * vdd,
                                    Edge::rising);
        driver_delay = std::max(driver_delay, first_after(lock, 0, "lock edge") - gates[k].source_time);
    }
    progress("lock driver delay " + std::to_string(driver_delay * 1e12) + " ps");

    // Put the edge gates' lock beside a falling and the next rising clk edge
    const auto falling = crossings(first_clock, vdd / 2, 0.1 * vdd, Edge::falling);
    const auto rising = crossings(first_clock, vdd / 2, 0.1 * vdd, Edge::rising);
    const double fall = first_after(falling, gates[phases - 1].source_time + before_period, "falling clk edge");
    const double rise = first_after(rising, fall, "rising clk edge");
    if (rise + rising_offsets.back() + before_period > phase_run_stop)
        throw std::runtime_error("the phase run ends too soon after the edge gates");
    std::size_t index = phases;
    for (const double offset : falling_offsets) gates[index++].source_time = fall + offset - driver_delay;
    for (const double offset : rising_offsets) gates[index++].source_time = rise + offset - driver_delay;

    // Run lock and the N step
    progress("gate run: " + std::to_string(gates.size()) + " gates, N step at " + std::to_string(step_time * 1e9) +
             " ns with fast_settle for " + std::to_string(fast_settle_length * 1e9) + " ns, to " +
             std::to_string(run_stop * 1e9) + " ns");
    const double started = cpu_seconds();
    const RunSettings with_step{&before, &after, corrector_start};
    const auto traces = run_gates(setting, "gate_step", with_step, gates, run_stop, max_step, nullptr);
    progress("gate run took " + std::to_string(cpu_seconds() - started) + " CPU s");

    // Check both frequencies
    const Trace& clock = find_trace(traces, "v(clk)");
    checked_period(clock, vdd, 1e-9, step_time, before_target, "before the step");
    const double end_period = checked_period(clock, vdd, run_stop - period_window, run_stop, after_target, "end");
    const double earlier_period =
        checked_period(clock, vdd, run_stop - 2 * period_window, run_stop - period_window, after_target, "5 ns earlier");
    figure("period_end_ps", end_period * 1e12);
    const double drift = earlier_period / end_period - 1;
    figure("period_drift_pct", drift * 100);
    if (std::fabs(drift) > drift_tolerance)
        throw std::runtime_error("the ring is still moving " + std::to_string(drift * 100) + " % a 10 ns window at the end");

    // Measure every tile
    const auto clock_rising = crossings(clock, vdd / 2, 0.1 * vdd, Edge::rising);
    std::ofstream table(setting.dir + "/gates.csv");
    table << "gate,lock_ns,lock_phase_pct,held_peak_pct,opening_ns,cycles_to_open,first_high_ps,shortest_high_ps,"
             "shortest_low_ps,shortest_at_ns\n";
    double least = 1e9, least_high = 1e9, least_low = 1e9, least_first = 1e9, held_peak = 0, worst_phase = 0;
    double slowest_opening = 0;
    bool early = false;
    for (const Gate& gate : gates) {
        const Trace& tile = find_trace(traces, "v(tile_" + gate.name + ")");
        const double lock = first_after(
            crossings(find_trace(traces, "v(en_" + gate.name + ")"), vdd / 2, 0.1 * vdd, Edge::rising), 0, "lock edge");
        const double clock_edge = last_before(clock_rising, lock, "rising clk edge");
        const double phase = (lock - clock_edge) / before_period * 100;

        // The tile must stay low before its lock
        double peak = 0;
        for (std::size_t i = 0; i < tile.time.size() && tile.time[i] <= lock; ++i) peak = std::max(peak, tile.value[i]);
        peak = peak / vdd * 100;
        held_peak = std::max(held_peak, peak);
        if (peak > held_low_limit * 100) {
            early = true;
            progress(gate.name + ": the tile reached " + std::to_string(peak) + " % of vdd before lock");
        }

        // Take the first high time alone, then every time to the end
        const auto widths = pulse_widths(tile, vdd / 2, lock, run_stop);
        const double first_high =
            pulse_widths(tile, vdd / 2, lock, widths.opening + 1.5 * before_period).shortest_high;
        const double cycles = (widths.opening - lock) / before_period;
        slowest_opening = std::max(slowest_opening, cycles);
        table << gate.name << "," << lock * 1e9 << "," << phase << "," << peak << "," << widths.opening * 1e9 << ","
              << cycles << "," << first_high * 1e12 << "," << widths.shortest_high * 1e12 << ","
              << widths.shortest_low * 1e12 << "," << widths.shortest_at * 1e9 << "\n";
        progress(gate.name + ": lock at " + std::to_string(phase) + " % of the clk period after a rising edge, open " +
                 std::to_string(cycles) + " periods later, first high " + std::to_string(first_high * 1e12) +
                 " ps, shortest high " + std::to_string(widths.shortest_high * 1e12) + " ps, low " +
                 std::to_string(widths.shortest_low * 1e12) + " ps");
        least_high = std::min(least_high, widths.shortest_high);
        least_low = std::min(least_low, widths.shortest_low);
        least = std::min(least, widths.shortest);
        if (first_high < least_first) {
            least_first = first_high;
            worst_phase = phase;
        }
    }

    // A pulse before lock fails the row through a figure of zero
    figure("held_peak_pct", held_peak);
    figure("min_high_pct", least_high / new_period * 100);
    figure("min_low_pct", least_low / new_period * 100);
    figure("first_high_min_pct", least_first / before_period * 100);
    figure("worst_phase_pct", worst_phase);
    figure("open_periods_max", slowest_opening);
    figure("min_pulse_pct", early ? 0 : least / new_period * 100);
    figure("cpu_s", cpu_seconds());
    return 0;
}

const Registration registration("gate", gate_bench);

}  // namespace

}  // namespace pll
