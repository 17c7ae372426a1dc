// Bench command parts
#include "bench.hpp"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <mutex>
#include <stdexcept>
#include <tuple>

#include "measure.hpp"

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
                                  const Transient& transient, const std::vector<std::string>& vectors) {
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
                         vectors);
}

Oscillation oscillate(const Setting& setting, const Codes& codes, double control_offset, const std::string& tag,
                      double expected_frequency) {
    // Reuse a run already made at the same codes. Runs go side by side, so
    // the table is locked while it is read or written.
    static std::map<std::tuple<int, int, int, double>, Oscillation> made;
    static std::mutex made_lock;
    const auto key = std::make_tuple(codes.band, codes.offset, codes.gain, control_offset);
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
    std::vector<double> edges;
    std::vector<Trace> traces;
    for (std::size_t attempt = 0; attempt < stops.size(); ++attempt) {
        run.stop = stops[attempt];
        const std::string folder = name + (run.stop < longest ? "_short" : run.stop > longest ? "_longer" : "");
        try {
            traces = run_oscillator(setting, folder, oscillator_fixture(codes, control_offset), run, {"v(p0)", "v(vref)"});
        } catch (const std::runtime_error& error) {
            if (attempt + 1 == stops.size()) throw;
            progress(std::string(error.what()) + "; running it with another stop time");
            continue;
        }
        edges = crossings(find_trace(traces, "v(p0)"), setting.vdd / 2, 0.1 * setting.vdd, Edge::rising);
        edges.erase(edges.begin(), std::lower_bound(edges.begin(), edges.end(), settle));
        if (edges.size() >= 4) break;
    }
    if (edges.size() < 4)
        throw std::runtime_error("no steady oscillation in " + name + " (" + std::to_string(edges.size()) +
                                 " edges after 1.5 ns)");
    Oscillation result;
    result.frequency = mean_frequency(edges);
    const auto& reference = find_trace(traces, "v(vref)");
    result.vref = mean_over(reference, settle, reference.time.back());
    progress(name + ": " + std::to_string(result.frequency * 1e-9) + " GHz");
    {
        const std::lock_guard<std::mutex> hold(made_lock);
        made[key] = result;
    }
    return result;
}

}  // namespace pll
