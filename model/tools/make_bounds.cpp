// Bound table generator
#include <fstream>
#include <iostream>
#include <sstream>
#include <vector>

#include "analysis.hpp"

using namespace pll::model;

int main(int argc, char** argv) {
    if (argc < 3) {
        std::cerr << "usage: pll_bounds OUTPUT.svh PARAMETERS.txt...\n";
        return 2;
    }

    // Read the corners
    std::vector<Parameters> corners;
    std::string origin = "build/bin/pll_bounds (model/tools/make_bounds.cpp) from the model bench's parameters at";
    try {
        for (int i = 2; i < argc; ++i) {
            std::ifstream file(argv[i]);
            if (!file) throw std::runtime_error(std::string("cannot read ") + argv[i]);
            std::stringstream text;
            text << file.rdbuf();
            corners.push_back(from_text(text.str()));
            std::cerr << "pll_bounds: " << corners.back().corner << " from " << argv[i] << ", speed class "
                      << speed_class(corners.back()) << "\n";
            origin += " " + corners.back().corner;
        }
    } catch (const std::exception& error) {
        std::cerr << "pll_bounds: " << error.what() << "\n";
        return 1;
    }

    // Build the table over every corner and passive crossing
    const BoundTable table = bound_table(corners, Window{});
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
