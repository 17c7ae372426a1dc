// Duty bench
#include <sys/stat.h>

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench.hpp"
#include "measure.hpp"
#include "variation.hpp"

namespace pll {

namespace {

const char* const deck_path = "benches/duty.sp";
const std::vector<std::string> drawn_blocks = {"output_buffer", "duty_corrector", "tile_gate"};
constexpr unsigned first_seed = 1;
constexpr unsigned last_seed = 20;

// The nominal run starts the loop from vc at 0.4 V of 0.7 and shows it
// settle; each seed then starts its loop from the nominal run's last state,
// so that only the shift that its mismatch asks for is left to settle.
constexpr double start_control_share = 0.4 / 0.7;
constexpr double nominal_stop = 48e-9;
constexpr double seed_stop = 20e-9;

// A path outside this band is a corrector that does not correct, and no
// later seed can bring the extremes back inside the rows, so the bench stops
// there and prints the extremes so far. Each skipped seed saves about two
// CPU minutes.
constexpr double broken_low_pct = 40;
constexpr double broken_high_pct = 60;
constexpr double span = 4e-9;
constexpr std::size_t least_periods = 6;

struct Rate {
    std::string tag;
    double frequency;
    double max_step;  // 50 steps a cycle
};
const std::vector<Rate> rates = {{"4g", 4e9, 5e-12}, {"2g", 2e9, 10e-12}};

struct Path {
    std::string tag;
    double input_pct;
    std::string tile;
    std::string instance;
};
const std::vector<Path> paths = {{"low", 45, "v(tile_low)", "xcorrect_low"},
                                 {"high", 55, "v(tile_high)", "xcorrect_high"}};
const std::vector<std::string> loop_nodes = {"vc", "avg_out", "avg_out1", "avg_c", "avg_c1"};

void make_folder(const std::string& path) {
    if (mkdir(path.c_str(), 0755) != 0 && errno != EEXIST) throw std::runtime_error("cannot make folder " + path);
}

std::string node(const Path& path, const std::string& name) { return "v(" + path.instance + "." + name + ")"; }

// The loop's state at the end of a run, by vector name
using LoopState = std::vector<std::pair<std::string, double>>;

std::string settings_text(const Rate& rate, const LoopState& start) {
    std::ostringstream out;
    out.precision(12);
    out << "* Written by pllbench duty\n.param fclk=" << rate.frequency << "\n.ic";
    for (const auto& [vector, value] : start) out << " " << vector << "=" << value;
    out << "\n";
    return out.str();
}

// Duty of one path over the two last spans of a run
struct PathDuty {
    double first_pct = 0;
    double last_pct = 0;
    double control = 0;
    double change() const { return std::fabs(last_pct - first_pct); }
};

struct RunResult {
    std::vector<PathDuty> paths;
    LoopState end;
    double power_uw = 0;
    double cpu_s = 0;
};

RunResult run_path_pair(const Setting& setting, const std::string& name, const Rate& rate, const LoopState& start,
                        double stop) {
    std::vector<std::string> vectors;
    for (const auto& path : paths) vectors.push_back(path.tile);
    for (const auto& path : paths)
        for (const auto& loop_node : loop_nodes) vectors.push_back(node(path, loop_node));
    vectors.push_back("i(vcorrect)");

    Transient run;
    run.stop = stop;
    run.max_step = rate.max_step;

    // Start from a power-up with the loop's nodes set. With some seeds the
    // tile gates' keepers left ngspice without a DC operating point by any
    // stepping, and the transient operating point stalled too.
    run.use_initial_conditions = true;
    run.before = "set num_threads=1\nsave";
    for (const auto& vector : vectors) run.before += " " + vector;
    run.after = "rusage all";

    const double started = cpu_seconds();
    const auto traces = run_transient(setting, name, deck_circuit(deck_path), run, vectors,
                                      {{"settings.inc", settings_text(rate, start)}});

    // Measure both spans of both paths at the tile
    RunResult result;
    for (const auto& path : paths) {
        const Trace& tile = find_trace(traces, path.tile);
        PathDuty duty;
        duty.first_pct =
            tile_duty(tile, setting.vdd / 2, 0.1 * setting.vdd, stop - 2 * span, stop - span, least_periods).mean_pct;
        duty.last_pct = tile_duty(tile, setting.vdd / 2, 0.1 * setting.vdd, stop - span, stop, least_periods).mean_pct;
        duty.control = find_trace(traces, node(path, "vc")).value.back();
        result.paths.push_back(duty);
        for (const auto& loop_node : loop_nodes)
            result.end.push_back({node(path, loop_node), find_trace(traces, node(path, loop_node)).value.back()});
    }

    // Take the correctors' power over the last span, one path's share
    result.power_uw =
        supply_power(find_trace(traces, "i(vcorrect)"), setting.vdd, stop - span, stop) / paths.size() * 1e6;
    result.cpu_s = cpu_seconds() - started;
    return result;
}

std::string describe(const RunResult& result) {
    std::ostringstream text;
    text.precision(4);
    for (std::size_t k = 0; k < paths.size(); ++k) {
        const auto& duty = result.paths[k];
        text << (k ? ", " : "") << paths[k].input_pct << " % in gives " << std::fixed << duty.first_pct << " then "
             << duty.last_pct << " % (vc " << duty.control << " V)";
        text.unsetf(std::ios::fixed);
    }
    text << ", " << result.cpu_s << " CPU s";
    return text.str();
}

// Duty bench: tile duty after correction over fixed mismatch seeds, at 4 and 2 GHz, fed 45 % and 55 %
int duty_bench(const Setting& setting) {
    const double sigma = corner_parameter("vth_sigma");
    const std::string netlist = read_file(setting.netlist);
    progress("output buffer, duty corrector and tile gate into 20 fF, fed 45 % and 55 % through 1 kOhm with 40 ps "
             "edges; duty at vdd/2 on the tile node");
    progress("each run's duty is the mean over its last " + std::to_string(span * 1e9) +
             " ns, and the span before it shows how far the loop still moves");

    std::ofstream table(setting.dir + "/duty.csv");
    table << "seed,rate,input_pct,first_pct,last_pct,vc_v\n";
    table.precision(8);
    auto record = [&](const std::string& seed, const Rate& rate, const RunResult& result) {
        for (std::size_t k = 0; k < paths.size(); ++k)
            table << seed << "," << rate.tag << "," << paths[k].input_pct << "," << result.paths[k].first_pct << ","
                  << result.paths[k].last_pct << "," << result.paths[k].control << "\n";
        table.flush();
    };

    // Settle each rate without mismatch from the common start
    std::vector<LoopState> nominal_end;
    std::vector<double> nominal_duties;
    double change_max = 0;
    for (const auto& rate : rates) {
        LoopState start;
        for (const auto& path : paths) {
            start.push_back({node(path, "vc"), start_control_share * setting.vdd});
            for (std::size_t k = 1; k < loop_nodes.size(); ++k)
                start.push_back({node(path, loop_nodes[k]), setting.vdd / 2});
        }
        progress(rate.tag + " without mismatch: " + std::to_string(nominal_stop * 1e9) + " ns from vc = " +
                 std::to_string(start_control_share * setting.vdd) + " V");
        const RunResult result = run_path_pair(setting, "nominal_" + rate.tag, rate, start, nominal_stop);
        progress(rate.tag + " without mismatch: " + describe(result));
        record("none", rate, result);
        for (std::size_t k = 0; k < paths.size(); ++k) {
            figure(("duty_nominal_" + rate.tag + "_" + paths[k].tag + "_pct").c_str(), result.paths[k].last_pct);
            change_max = std::max(change_max, result.paths[k].change());
        }
        figure(("corrector_power_" + rate.tag + "_uw").c_str(), result.power_uw);
        nominal_end.push_back(result.end);
        for (const auto& duty : result.paths) nominal_duties.push_back(duty.last_pct);
    }

    // Print the extremes, and stop early when a path is far off 50 %
    auto print = [&](const std::vector<double>& duties) {
        const Extremes range = extremes(duties);
        figure("duty_min_pct", range.least);
        figure("duty_max_pct", range.greatest);
        figure("settle_change_max_pct", change_max);
        figure("cpu_s", cpu_seconds());
    };
    auto broken = [&](const std::vector<double>& duties, const std::string& where) {
        const Extremes range = extremes(duties);
        if (range.least >= broken_low_pct && range.greatest <= broken_high_pct) return false;
        progress(where + " left a path at " + std::to_string(range.least) + " to " + std::to_string(range.greatest) +
                 " %, outside " + std::to_string(broken_low_pct) + " to " + std::to_string(broken_high_pct) +
                 " %, so the corrector does not correct and the bench stops here");
        print(duties);
        return true;
    };
    if (broken(nominal_duties, "the run without mismatch")) return 0;

    // Run every seed at both rates
    std::vector<double> duties;
    for (unsigned seed = first_seed; seed <= last_seed; ++seed) {
        char name[16];
        std::snprintf(name, sizeof name, "seed%02u", seed);
        Setting drawn = setting;
        drawn.dir = setting.dir + "/" + name;
        make_folder(drawn.dir);
        drawn.netlist = drawn.dir + "/netlist.sp";
        {
            std::ofstream file(drawn.netlist);
            file << with_mismatch(netlist, drawn_blocks, seed, sigma);
            if (!file) throw std::runtime_error("cannot write " + drawn.netlist);
        }
        for (std::size_t r = 0; r < rates.size(); ++r) {
            const RunResult result = run_path_pair(drawn, rates[r].tag, rates[r], nominal_end[r], seed_stop);
            progress(std::string(name) + " " + rates[r].tag + ": " + describe(result));
            record(std::to_string(seed), rates[r], result);
            for (const auto& duty : result.paths) {
                duties.push_back(duty.last_pct);
                change_max = std::max(change_max, duty.change());
            }
        }
        if (broken(duties, std::string(name))) return 0;
    }

    print(duties);
    return 0;
}

const Registration registration("duty", duty_bench);

}  // namespace

}  // namespace pll
