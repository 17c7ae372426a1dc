// Model cases from parameter files
#include <cstdio>
#include <ctime>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include "report.hpp"
#include "verilated_controller.hpp"

using namespace pll::model;

namespace {

std::string read_text(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

}  // namespace

int main(int argc, char** argv) {
    const bool startup = argc == 4 && std::string(argv[1]) == "--startup";
    if (startup) --argc, ++argv;
    if (argc != 3 && (argc != 4 || startup)) {
        std::cerr << "usage: pll_model [--startup] BOUNDS.svh PARAMETERS.txt [HOT_PARAMETERS.txt]\n"
                     "  with one file, every row and case of that corner; with two, the warming case;\n"
                     "  with --startup, the start-up from reset alone\n";
        return 2;
    }
    try {
        // Read the table and the corners
        const BoundTable table = parse_bounds_include(read_text(argv[1]));
        const Parameters first = from_text(read_text(argv[2]));
        auto figure = [](const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); };
        auto progress = [](const std::string& text) { std::fprintf(stderr, "pll_model: %s\n", text.c_str()); };
        VerilatedController controller;

        // Run the corner, or warm from the first to the second
        if (startup) {
            report_startup(first, table, controller, figure, progress);
        } else if (argc == 3) {
            report_corner(first, table, controller, figure, progress);
        } else {
            const Parameters hot = from_text(read_text(argv[3]));
            report_warming(first, hot, table, controller, figure, progress);
        }
        figure("cpu_s", static_cast<double>(std::clock()) / CLOCKS_PER_SEC);
    } catch (const std::exception& error) {
        std::cerr << "pll_model: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
