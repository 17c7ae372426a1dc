// Bench command parts
#include "bench.hpp"

#include <algorithm>
#include <cstdio>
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

Oscillation oscillate(const Setting& setting, const Codes& codes, double control_offset, const std::string& tag) {
    // Reuse a run already made at the same codes
    static std::map<std::tuple<int, int, int, double>, Oscillation> made;
    const auto key = std::make_tuple(codes.band, codes.offset, codes.gain, control_offset);
    if (const auto found = made.find(key); found != made.end()) return found->second;

    const std::string name = "osc_b" + std::to_string(codes.band) + "_o" + std::to_string(codes.offset) + "_g" +
                              std::to_string(codes.gain) + tag;
    Transient run;
    run.stop = 6e-9;
    run.max_step = 2e-12;
    const auto traces = run_transient(setting, name, oscillator_fixture(codes, control_offset), run,
                                      {"v(p0)", "v(vref)"});
    const auto& phase = find_trace(traces, "v(p0)");
    auto edges = crossings(phase, setting.vdd / 2, 0.1 * setting.vdd, Edge::rising);
    edges.erase(edges.begin(), std::lower_bound(edges.begin(), edges.end(), 1.5e-9));
    if (edges.size() < 4)
        throw std::runtime_error("no steady oscillation in " + name + " (" + std::to_string(edges.size()) +
                                 " edges after 1.5 ns)");
    Oscillation result;
    result.frequency = mean_frequency(edges);
    result.vref = mean_over(find_trace(traces, "v(vref)"), 1.5e-9, 6e-9);
    progress(name + ": " + std::to_string(result.frequency * 1e-9) + " GHz");
    made[key] = result;
    return result;
}

}  // namespace pll
