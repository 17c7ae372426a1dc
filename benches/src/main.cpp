// Bench command
#include <cstdio>
#include <exception>
#include <string>

#include "bench.hpp"

int main(int argc, char** argv) {
    const auto& all = pll::benches();
    const auto found = argc == 2 ? all.find(argv[1]) : all.end();
    if (found == all.end()) {
        std::string names;
        for (const auto& [name, function] : all) names += (names.empty() ? "" : "|") + name;
        std::fprintf(stderr, "usage: pllbench %s (run by signoff, which sets SIGNOFF_*)\n", names.c_str());
        return 2;
    }
    try {
        return found->second(pll::setting_from_environment());
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pllbench: %s\n", error.what());
        return 1;
    }
}
