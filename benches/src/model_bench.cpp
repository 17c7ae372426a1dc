// Model bench
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <future>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "bench.hpp"
#include "report.hpp"
#include "verilated_controller.hpp"

#if __has_include("characterise.hpp")
#include "characterise.hpp"
#define PLL_HAVE_CHARACTERISE 1
#endif

namespace pll {

namespace {

using namespace pll::model;

#ifdef PLL_HAVE_CHARACTERISE
const char* const bounds_path = "rtl/pll_bounds.svh";

BoundTable read_bounds() {
    std::ifstream file(bounds_path);
    if (!file) throw std::runtime_error(std::string("cannot read ") + bounds_path);
    std::stringstream text;
    text << file.rdbuf();
    return parse_bounds_include(text.str());
}

// The corner's tuning at another temperature, for the warming case, from a
// copy of the header with its .temp line changed
Parameters tuning_at(const Setting& setting, double celsius, const std::string& name) {
    Setting shifted = setting;
    shifted.dir = setting.dir + "/" + name;
    std::filesystem::create_directories(shifted.dir);
    std::ifstream input(setting.header);
    if (!input) throw std::runtime_error("cannot read " + setting.header);
    std::stringstream text;
    text << input.rdbuf();
    const std::regex temperature_line(R"(\.temp\s+[-+0-9.eE]+)");
    if (!std::regex_search(text.str(), temperature_line)) throw std::runtime_error("no .temp line in " + setting.header);
    shifted.header = shifted.dir + "/header.spice";
    std::ofstream output(shifted.header);
    output << std::regex_replace(text.str(), temperature_line, ".temp " + std::to_string(celsius));
    output.close();

    CharacteriseOptions options;
    options.poles = options.supply = options.pump = options.filter = options.noise = options.delays = false;
    options.temperature_c = celsius;
    return characterise(shifted, options);
}

// The nominal parameters with the tuning of another temperature
Parameters at_temperature(const Parameters& nominal, const Parameters& tuning, double celsius, const std::string& name) {
    Parameters merged = nominal;
    merged.corner = nominal.corner + "_" + name;
    merged.temperature_c = celsius;
    merged.ring_tuning = tuning.ring_tuning;
    merged.band_current_a = tuning.band_current_a;
    merged.offset_factor = tuning.offset_factor;
    merged.gain_transconductance_a_per_v = tuning.gain_transconductance_a_per_v;
    merged.control_shape = tuning.control_shape;
    merged.control_copy = tuning.control_copy;
    validate(merged);
    return merged;
}
#endif

int model_bench(const Setting& setting) {
#ifndef PLL_HAVE_CHARACTERISE
    (void)setting;
    throw std::runtime_error("the characterisation library (benches/src/characterise.hpp) is not built");
#else
    // Characterise the tuning at -40 and 125 C for the warming case beside
    // the corner's own characterisation
    const bool warming = setting.corner == "tt";
    std::future<Parameters> cold_tuning, hot_tuning;
    if (warming) {
        progress("model: characterising the tuning at -40 and 125 C");
        cold_tuning = std::async(std::launch::async, [&setting] { return tuning_at(setting, -40, "cold"); });
        hot_tuning = std::async(std::launch::async, [&setting] { return tuning_at(setting, 125, "hot"); });
    }

    // Characterise the blocks at this corner
    progress("model: characterising the blocks at " + setting.corner);
    const Parameters parameters = characterise(setting, CharacteriseOptions{});
    {
        std::ofstream file(setting.dir + "/parameters.txt");
        file << to_text(parameters);
        if (!file) throw std::runtime_error("cannot write parameters.txt");
    }
    validate(parameters);
    const BoundTable table = read_bounds();
    VerilatedController controller;
    report_corner(
        parameters, table, controller, [](const std::string& name, double value) { figure(name.c_str(), value); },
        [](const std::string& text) { progress("model: " + text); });

    // Warm from -40 to 125 C on the typical transistors
    if (warming) {
        try {
            const Parameters cold = at_temperature(parameters, cold_tuning.get(), -40, "cold");
            const Parameters hot = at_temperature(parameters, hot_tuning.get(), 125, "hot");
            report_warming(
                cold, hot, table, controller, [](const std::string& name, double value) { figure(name.c_str(), value); },
                [](const std::string& text) { progress("model: " + text); });
            figure("case_warm_failed", 0);
        } catch (const std::exception& error) {
            progress(std::string("model: warming case not run: ") + error.what());
            figure("case_warm_failed", 1);
        }
    }
    figure("cpu_s", cpu_seconds());
    return 0;
#endif
}

const Registration registration("model", model_bench);

}  // namespace

}  // namespace pll
