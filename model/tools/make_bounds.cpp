// Bound table generator
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "analysis.hpp"

using namespace pll::model;

namespace {

// A parameter file and the run folder it names, from the project root
struct Source {
    Parameters parameters;
    std::string line;
};

Source read_source(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    Source source{from_text(text.str()), ""};

    // Name each run's folder from the project root, so the include holds no machine path
    std::string run = source.parameters.run;
    const std::string root = std::filesystem::current_path().string() + "/";
    for (auto at = run.find(root); at != std::string::npos; at = run.find(root)) run.erase(at, root.size());
    source.line = path + " (" + run + ")";
    return source;
}

std::string fixed(double value, int digits) {
    char text[32];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

}  // namespace

int main(int argc, char** argv) {
    // Options: --as-given takes the files as they stand when their crossings
    // were characterised; --guard A B names two runs of one corner that
    // differ only in simulator accuracy, and may be given more than once
    bool derive = true;
    std::vector<std::pair<std::string, std::string>> guard_pairs;
    std::vector<std::string> arguments;
    for (int i = 1; i < argc; ++i) {
        const std::string word = argv[i];
        if (word == "--as-given") {
            derive = false;
        } else if (word == "--guard") {
            if (i + 2 >= argc) {
                std::cerr << "pll_bounds: --guard needs two parameter files\n";
                return 2;
            }
            guard_pairs.emplace_back(argv[i + 1], argv[i + 2]);
            i += 2;
        } else {
            arguments.push_back(word);
        }
    }
    if (arguments.size() < 2) {
        std::cerr << "usage: pll_bounds [--as-given] [--guard A.txt B.txt]... OUTPUT.svh PARAMETERS.txt...\n"
                     "  without --as-given, each file is crossed with R and C at 0.8, 1 and 1.2 of nominal\n"
                     "  each --guard pair is one corner characterised twice, differing only in simulator accuracy\n";
        return 2;
    }

    // Read the corners and the guard pairs
    std::vector<Parameters> corners;
    std::vector<std::pair<Source, Source>> pairs;
    std::string origin = std::string("build/bin/pll_bounds (model/tools/make_bounds.cpp) from these parameter files") +
                         (derive ? ", each crossed with R and C at 0.8, 1 and 1.2 of nominal:" : ", as they stand:");
    try {
        for (std::size_t i = 1; i < arguments.size(); ++i) {
            const Source source = read_source(arguments[i]);
            corners.push_back(source.parameters);
            std::cerr << "pll_bounds: " << source.parameters.corner << " from " << arguments[i] << ", speed class "
                      << speed_class(source.parameters) << "\n";
            origin += "\n  " + source.line;
        }
        for (const auto& [first, second] : guard_pairs) {
            pairs.emplace_back(read_source(first), read_source(second));
            if (pairs.back().first.parameters.corner != pairs.back().second.parameters.corner)
                throw std::runtime_error("the guard pair " + first + " and " + second + " holds two corners");
        }
    } catch (const std::exception& error) {
        std::cerr << "pll_bounds: " << error.what() << "\n";
        return 1;
    }

    // Build the table inside the guard band, and widen the band until it is
    // at least twice the spread that the pairs show over the table's codes
    const Window limits;
    GuardBand guard;
    BoundTable table;
    std::vector<GuardBand> spreads;
    try {
        for (int pass = 1;; ++pass) {
            table = bound_table(corners, guarded(limits, guard), derive);
            spreads.clear();
            for (const auto& [first, second] : pairs)
                spreads.push_back(figure_spread(first.parameters, second.parameters, table));
            const GuardBand needed = guard_from_spread(spreads, guard);
            std::cerr << "pll_bounds: pass " << pass << ": guard " << fixed(guard.margin_deg, 2) << " deg, "
                      << fixed(guard.bandwidth_fraction * 100, 2) << " % of fc\n";
            if (needed.margin_deg <= guard.margin_deg && needed.bandwidth_fraction <= guard.bandwidth_fraction) break;
            if (pass == 5) throw std::runtime_error("the guard band did not settle in five passes");
            guard = needed;
        }
    } catch (const std::exception& error) {
        std::cerr << "pll_bounds: " << error.what() << "\n";
        return 1;
    }

    // Record the guard band and where it came from
    origin += "\nGuard band: " + fixed(guard.margin_deg, 2) + " deg of phase margin and " +
              fixed(guard.bandwidth_fraction * 100, 2) + " % of fc inside 45 deg and 5 to 12 MHz";
    if (pairs.empty()) {
        origin += ", the least allowed, with no accuracy runs to size it from";
    } else {
        origin += ", at least twice the largest difference over the bound codes between the runs of each pair:";
        for (std::size_t i = 0; i < pairs.size(); ++i)
            origin += "\n  " + pairs[i].first.line + "\n    against " + pairs[i].second.line + ": " +
                      fixed(spreads[i].margin_deg, 3) + " deg, " + fixed(spreads[i].bandwidth_fraction * 100, 3) +
                      " % of fc";
    }

    // Size the first search step of each axis from the corners as given
    try {
        const SearchSteps steps = search_steps(corners, table);
        table.icp16_step = steps.icp16;
        table.gain_step = steps.gain;
    } catch (const std::exception& error) {
        std::cerr << "pll_bounds: " << error.what() << "\n";
        return 1;
    }
    std::cerr << "pll_bounds: first search step " << table.icp16_step << " icp16 codes, " << table.gain_step
              << " gain codes\n";
    for (int ratio = 8; ratio <= 14; ratio += 2)
        std::cerr << "pll_bounds: pump scale at N = " << ratio << ": " << table.pump_scale[(ratio - 8) / 2] << "/128\n";

    // Print each set with its pump current and oscillator gain at N = 16 on the corners of its class
    for (int zeta = 0; zeta < damping_codes; ++zeta)
        for (int speed = 0; speed < 4; ++speed) {
            const Bound& bound = table[zeta][speed];
            std::cerr << "pll_bounds: zeta " << zeta << " class " << speed << ": icp16 " << bound.icp16_min << ".."
                      << bound.icp16_max << ", gain " << bound.gain_min << ".." << bound.gain_max;
            if (bound.empty()) {
                std::cerr << " (empty)\n";
                continue;
            }
            for (const Parameters& corner : corners) {
                if (speed_class(corner) != speed) continue;
                const LinearLoop low = linearise(corner, LoopCodes{16, 0, 0, bound.gain_min, bound.icp16_min, zeta});
                const LinearLoop high = linearise(corner, LoopCodes{16, 0, 0, bound.gain_max, bound.icp16_max, zeta});
                std::cerr << "; " << corner.corner << " " << fixed(low.icp_a * 1e6, 0) << " to "
                          << fixed(high.icp_a * 1e6, 0) << " uA, " << fixed(low.kvco_hz_per_v * 1e-9, 2) << " to "
                          << fixed(high.kvco_hz_per_v * 1e-9, 2) << " GHz/V, " << fixed(low.bandwidth_hz * 1e-6, 2)
                          << " to " << fixed(high.bandwidth_hz * 1e-6, 2) << " MHz";
            }
            std::cerr << "\n";
        }
    std::ofstream output(arguments[0]);
    output << bounds_include(table, origin);
    if (!output) {
        std::cerr << "pll_bounds: cannot write " << arguments[0] << "\n";
        return 1;
    }
    return 0;
}
