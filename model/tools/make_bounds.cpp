// Bound table generator
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "analysis.hpp"

using namespace pll::model;

int main(int argc, char** argv) {
    // Take the files as they stand when their crossings were characterised
    bool derive = true;
    if (argc > 1 && std::string(argv[1]) == "--as-given") {
        derive = false;
        --argc;
        ++argv;
    }
    if (argc < 3) {
        std::cerr << "usage: pll_bounds [--as-given] OUTPUT.svh PARAMETERS.txt...\n"
                     "  without --as-given, each file is crossed with R and C at 0.8, 1 and 1.2 of nominal\n";
        return 2;
    }

    // Read the corners
    std::vector<Parameters> corners;
    std::string origin = std::string("build/bin/pll_bounds (model/tools/make_bounds.cpp) from these parameter files") +
                         (derive ? ", each crossed with R and C at 0.8, 1 and 1.2 of nominal:" : ", as they stand:");
    try {
        for (int i = 2; i < argc; ++i) {
            std::ifstream file(argv[i]);
            if (!file) throw std::runtime_error(std::string("cannot read ") + argv[i]);
            std::stringstream text;
            text << file.rdbuf();
            corners.push_back(from_text(text.str()));
            std::cerr << "pll_bounds: " << corners.back().corner << " from " << argv[i] << ", speed class "
                      << speed_class(corners.back()) << "\n";
            // Name each run's folder from the project root, so the include holds no machine path
            std::string run = corners.back().run;
            const std::string root = std::filesystem::current_path().string() + "/";
            for (auto at = run.find(root); at != std::string::npos; at = run.find(root)) run.erase(at, root.size());
            origin += "\n  " + std::string(argv[i]) + " (" + run + ")";
        }
    } catch (const std::exception& error) {
        std::cerr << "pll_bounds: " << error.what() << "\n";
        return 1;
    }

    // Build the table over every corner and passive crossing
    BoundTable table = bound_table(corners, Window{}, derive);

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
    for (int zeta = 0; zeta < damping_codes; ++zeta)
        for (int speed = 0; speed < 4; ++speed) {
            const Bound& bound = table[zeta][speed];
            std::cerr << "pll_bounds: zeta " << zeta << " class " << speed << ": icp16 " << bound.icp16_min << ".."
                      << bound.icp16_max << ", gain " << bound.gain_min << ".." << bound.gain_max
                      << (bound.empty() ? " (empty)" : "") << "\n";
        }
    std::ofstream output(argv[1]);
    output << bounds_include(table, origin);
    if (!output) {
        std::cerr << "pll_bounds: cannot write " << argv[1] << "\n";
        return 1;
    }
    return 0;
}
