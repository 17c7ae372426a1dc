// Bench command parts
#include "bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <mutex>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "measure.hpp"
#include "ngspice_log.hpp"

namespace pll {

void figure(const char* name, double value) {
    std::printf("%s = %.6g\n", name, value);
    std::fflush(stdout);
}

void progress(const std::string& text) {
    std::fprintf(stderr, "pllbench: %s\n", text.c_str());
    std::fflush(stderr);
}

std::map<std::string, BenchFunction>& benches() {
    static std::map<std::string, BenchFunction> all;
    return all;
}

std::vector<Trace> run_oscillator(const Setting& setting, const std::string& name, const std::string& generated,
                                  const Transient& transient, const std::vector<std::string>& vectors,
                                  std::string* run_folder) {
    // Find the deck from the project's root, where the bench starts
    const auto deck = std::filesystem::absolute("benches/oscillator.sp");
    if (!std::filesystem::is_regular_file(deck)) throw std::runtime_error("cannot find " + deck.string());

    // Write the generated setting beside the run folders
    const std::string include = setting.dir + "/" + name + "_setting.sp";
    {
        std::ofstream file(include);
        file << generated;
        if (!file) throw std::runtime_error("cannot write " + include);
    }
    return run_transient(setting, name, ".include " + include + "\n.include " + deck.string() + "\n", transient,
                         vectors, {}, run_folder);
}

namespace {

// Oscillator runs that found their DC operating point, by netlist and
// codes, with the log of each. A drawn mismatch seed has a netlist of its
// own, so it never takes a result or a node set from another seed.
using CodeKey = std::tuple<std::string, int, int, int, double>;
std::map<CodeKey, std::string> converged_logs;
std::mutex converged_lock;

// Logs of up to `count` converged runs of the same netlist nearest the
// codes, the band counting most, then the offset and gain, then the control
// voltage
std::vector<std::string> nearest_converged(const CodeKey& key, std::size_t count) {
    std::vector<std::pair<double, std::string>> ranked;
    {
        const std::lock_guard<std::mutex> hold(converged_lock);
        for (const auto& [codes, log] : converged_logs) {
            if (std::get<0>(codes) != std::get<0>(key)) continue;
            const double distance = std::abs(std::get<1>(codes) - std::get<1>(key)) +
                                    std::abs(std::get<2>(codes) - std::get<2>(key)) / 256.0 +
                                    std::abs(std::get<3>(codes) - std::get<3>(key)) / 256.0 +
                                    (std::get<4>(codes) == std::get<4>(key) ? 0 : 1);
            ranked.emplace_back(distance, log);
        }
    }
    std::sort(ranked.begin(), ranked.end());
    std::vector<std::string> logs;
    for (std::size_t k = 0; k < ranked.size() && k < count; ++k) logs.push_back(ranked[k].second);
    return logs;
}

// Node sets from a converged run's initial solution. The code-word nodes
// are left out, because their sources set them at these codes.
std::string node_sets(const std::string& log_path) {
    static const std::regex code_node("(gain|offset|band|fast_settle)[0-9]+(_drive)?");
    std::ostringstream text;
    text.precision(10);
    text << "* Node sets from the operating point in " << log_path << "\n";
    for (const auto& [node, voltage] : initial_transient_solution(log_path))
        if (!std::regex_match(node, code_node)) text << ".nodeset v(" << node << ")=" << voltage << "\n";
    return text.str();
}

// Runs one stop time of the oscillator from its DC operating point. A run
// that started from the transient operating point reads a frequency off
// nodes that never settled (the V-to-I's band reference filter among them),
// so it is run again, each time in a folder of its own: with node sets from
// the two nearest converged codes, then with node shunts of 30 and 3 GOhm,
// which add under 0.25 nA to any node. The aids belong to the bench alone.
std::vector<Trace> run_from_operating_point(const Setting& setting, const std::string& folder, const CodeKey& key,
                                            const std::string& fixture, Transient run,
                                            const std::vector<std::string>& vectors) {
    run.refuse_transient_operating_point = true;
    std::string run_folder;
    std::vector<Trace> traces;
    bool converged = false;
    try {
        traces = run_oscillator(setting, folder, fixture, run, vectors, &run_folder);
        converged = true;
    } catch (const OperatingPointFallback& fallback) {
        progress(std::string(fallback.what()) + "; running it again with bench aids");
    }

    // Seed the operating point from the nearest converged codes
    int retry = 0;
    for (const auto& log : nearest_converged(key, 2)) {
        if (converged) break;
        const std::string retry_folder = folder + "_nodeset" + std::to_string(++retry);
        try {
            traces = run_oscillator(setting, retry_folder, fixture + node_sets(log), run, vectors, &run_folder);
            converged = true;
        } catch (const OperatingPointFallback& fallback) {
            progress(fallback.what());
        }
    }

    // Try other node shunts
    retry = 0;
    for (const char* shunt : {"option rshunt=3e10", "option rshunt=3e9"}) {
        if (converged) break;
        Transient shunted = run;
        shunted.before += (shunted.before.empty() ? "" : "\n") + std::string(shunt);
        const std::string retry_folder = folder + "_shunt" + std::to_string(++retry);
        try {
            traces = run_oscillator(setting, retry_folder, fixture, shunted, vectors, &run_folder);
            converged = true;
        } catch (const OperatingPointFallback& fallback) {
            progress(fallback.what());
        }
    }
    if (!converged)
        throw NoOperatingPoint("the oscillator run " + folder +
                               " found no DC operating point, with node sets or at other node shunts; "
                               "it gives no frequency");

    // Keep the run as a seed for its neighbours
    {
        const std::lock_guard<std::mutex> hold(converged_lock);
        converged_logs[key] = run_folder + "/run.log";
    }
    return traces;
}

}  // namespace

Oscillation oscillate(const Setting& setting, const Codes& codes, double control_offset, const std::string& tag,
                      double expected_frequency, bool aid_failed_operating_point) {
    // Reuse a run already made at the same codes. Runs go side by side, so
    // the table is locked while it is read or written.
    static std::map<CodeKey, Oscillation> made;
    static std::mutex made_lock;
    const CodeKey key{setting.netlist, codes.band, codes.offset, codes.gain, control_offset};
    {
        const std::lock_guard<std::mutex> hold(made_lock);
        if (const auto found = made.find(key); found != made.end()) return found->second;
    }

    const std::string name = "osc_b" + std::to_string(codes.band) + "_o" + std::to_string(codes.offset) + "_g" +
                              std::to_string(codes.gain) + tag;
    // Stop after about six expected periods past the settling time. Run the
    // whole 6 ns when that held too few edges, and once more 0.25 ns longer
    // when a run stalls, because a stall moves with the smallest change of the
    // deck and the retries inside run_transient do not always clear it.
    const double settle = 1.5e-9, longest = 6e-9;
    std::vector<double> stops = {longest, longest + 0.25e-9};
    if (expected_frequency > 0) stops.insert(stops.begin(), std::clamp(settle + 6 / expected_frequency, 3e-9, longest));
    Transient run;
    run.max_step = 2e-12;
    run.refuse_failed_operating_point = aid_failed_operating_point;
    std::vector<double> edges;
    std::vector<Trace> traces;
    for (std::size_t attempt = 0; attempt < stops.size(); ++attempt) {
        run.stop = stops[attempt];
        const std::string folder = name + (run.stop < longest ? "_short" : run.stop > longest ? "_longer" : "");
        try {
            traces = run_from_operating_point(setting, folder, key, oscillator_fixture(codes, control_offset), run,
                                              {"v(p0)", "v(vref)"});
        } catch (const NoOperatingPoint&) {
            throw;
        } catch (const std::runtime_error& error) {
            if (attempt + 1 == stops.size()) throw;
            progress(std::string(error.what()) + "; running it with another stop time");
            continue;
        }
        edges = crossings(find_trace(traces, "v(p0)"), setting.vdd / 2, 0.1 * setting.vdd, Edge::rising);
        edges.erase(edges.begin(), std::lower_bound(edges.begin(), edges.end(), settle));
        if (edges.size() >= 4) break;
    }
    const auto& reference = find_trace(traces, "v(vref)");
    const double vref = mean_over(reference, settle, reference.time.back());
    if (edges.size() < 4)
        throw NoOscillation("no steady oscillation in " + name + " (" + std::to_string(edges.size()) +
                                " edges after 1.5 ns)",
                            vref);
    Oscillation result;
    result.frequency = mean_frequency(edges);
    result.vref = vref;
    progress(name + ": " + std::to_string(result.frequency * 1e-9) + " GHz");
    {
        const std::lock_guard<std::mutex> hold(made_lock);
        made[key] = result;
    }
    return result;
}

}  // namespace pll
