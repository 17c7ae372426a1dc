// Range mismatch bench
#include <array>
#include <atomic>
#include <cmath>
#include <fstream>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include "bench.hpp"
#include "bound_codes.hpp"
#include "preset.hpp"
#include "range_measure.hpp"
#include "spice.hpp"
#include "variation.hpp"

namespace pll {

namespace {

const std::vector<std::string> drawn_blocks = {"bias", "vi_converter", "ring", "restore_buffer", "output_buffer"};
constexpr unsigned last_seed = 20;
constexpr int highest_band = 15;
constexpr int highest_offset = 255;
constexpr int search_gain = 128;
constexpr double rail_margin = 0.15;  // V, the control window's distance from each rail

const char* const run_names[range_run_count] = {"foot", "top", "slowest", "fastest"};

// Codes of each run, by RangeRun
Codes run_codes(RangeRun run, int largest_gain) {
    Codes codes;
    const bool high = run == RangeRun::top || run == RangeRun::fastest;
    codes.band = high ? highest_band : 0;
    codes.offset = high ? highest_offset : 0;
    codes.gain = run == RangeRun::foot || run == RangeRun::top ? search_gain : largest_gain;
    return codes;
}

// The four runs of one seed in turn (seed 0: no mismatch). The foot's run
// gives vref for the two runs at the control window's ends, and each run
// takes its node sets from the converged runs of its own seed. Some drawn
// seeds fail their transient operating point as well as the DC one, so such
// a run takes the bench aids too. A seed stops at the first run that finds
// no operating point, and is then failed.
SeedRange run_seed(const Setting& setting, const std::string& netlist, unsigned seed, double sigma, int largest_gain,
                   const std::array<double, range_run_count>& expected) {
    Setting drawn = setting;
    if (seed > 0) {
        drawn.netlist = setting.dir + "/netlist_seed" + std::to_string(seed) + ".spice";
        std::ofstream file(drawn.netlist);
        file << with_mismatch(netlist, drawn_blocks, seed, sigma);
        if (!file) throw std::runtime_error("cannot write " + drawn.netlist);
    }

    const std::string tag = "_seed" + std::to_string(seed);
    SeedRange result;
    double vref = 0;
    try {
        for (std::size_t index = 0; index < range_run_count; ++index) {
            const auto run = static_cast<RangeRun>(index);
            double control = 0;
            std::string suffix;
            if (run == RangeRun::slowest) {
                control = rail_margin - vref;
                suffix = "_slowest";
            } else if (run == RangeRun::fastest) {
                control = setting.vdd - rail_margin - vref;
                suffix = "_fastest";
            }
            try {
                const auto oscillation =
                    oscillate(drawn, run_codes(run, largest_gain), control, tag + suffix, expected[index], true);
                result.frequency[index] = oscillation.frequency;
                if (run == RangeRun::foot) vref = oscillation.vref;
            } catch (const NoOscillation& stopped) {
                progress("seed " + std::to_string(seed) + ", " + run_names[index] + ": " + stopped.what());
                if (run == RangeRun::foot) vref = stopped.vref();
            }
        }
    } catch (const NoOperatingPoint& error) {
        progress("seed " + std::to_string(seed) + " failed: " + error.what());
        result = SeedRange{};
        result.failed = true;
    }
    return result;
}

std::string ghz_text(const SeedRange& seed, std::size_t run) {
    if (seed.failed) return "failed";
    if (!seed.frequency[run]) return "stopped";
    std::ostringstream text;
    text.precision(6);
    text << *seed.frequency[run] * 1e-9;
    return text.str();
}

// Range bench under mismatch: the band search's ends and the loop's slowest
// and fastest states, without mismatch and at seeds 1 to 20
int range_mismatch_bench(const Setting& setting) {
    const double sigma = corner_parameter("vth_sigma");
    const std::string netlist = read_file(setting.netlist);
    const int largest_gain = largest_bound_gain(read_bound_table());
    progress("largest gain code of the bound table: " + std::to_string(largest_gain));

    // Seed 0 first, whose band 15 frequencies time the drawn seeds' runs there
    const SeedRange nominal = run_seed(setting, netlist, 0, sigma, largest_gain, {0, 0, 0, 0});
    std::array<double, range_run_count> expected = {0, 0, 0, 0};
    for (const RangeRun run : {RangeRun::top, RangeRun::fastest}) {
        const auto& frequency = nominal.frequency[static_cast<std::size_t>(run)];
        if (frequency) expected[static_cast<std::size_t>(run)] = *frequency;
    }

    // Run the drawn seeds side by side, each one's runs in turn
    std::vector<SeedRange> drawn(last_seed);
    std::vector<std::string> errors(last_seed);
    std::atomic<unsigned> next{1};
    std::atomic<unsigned> done{0};
    auto worker = [&] {
        for (unsigned seed = next++; seed <= last_seed; seed = next++) {
            try {
                drawn[seed - 1] = run_seed(setting, netlist, seed, sigma, largest_gain, expected);
            } catch (const std::exception& error) {
                errors[seed - 1] = "seed " + std::to_string(seed) + ": " + error.what();
                continue;
            }
            std::string line = "seed " + std::to_string(seed) + " done (" + std::to_string(++done) + " of " +
                               std::to_string(last_seed) + "), GHz:";
            for (std::size_t run = 0; run < range_run_count; ++run)
                line += std::string(" ") + run_names[run] + " " + ghz_text(drawn[seed - 1], run);
            progress(line);
        }
    };
    std::vector<std::thread> threads;
    const int workers = std::min(ngspice_jobs(), static_cast<int>(last_seed));
    for (int slot = 0; slot < workers; ++slot) threads.emplace_back(worker);
    for (auto& thread : threads) thread.join();
    for (const auto& error : errors)
        if (!error.empty()) throw std::runtime_error(error);

    // Write every seed's runs
    const std::string path = setting.dir + "/range_mismatch.csv";
    {
        std::ofstream table(path);
        table << "seed,run,frequency_ghz\n";
        for (unsigned seed = 0; seed <= last_seed; ++seed) {
            const SeedRange& range = seed == 0 ? nominal : drawn[seed - 1];
            for (std::size_t run = 0; run < range_run_count; ++run)
                table << seed << "," << run_names[run] << "," << ghz_text(range, run) << "\n";
        }
        if (!table) throw std::runtime_error("cannot write " + path);
    }

    const RangeFigures figures = range_figures(drawn);
    figure("f_low_max_ghz", figures.foot_max * 1e-9);
    figure("f_high_min_ghz", figures.top_min * 1e-9);
    figure("slowest_max_ghz", figures.slowest_max * 1e-9);
    figure("fastest_min_ghz", figures.fastest_min * 1e-9);
    figure("stopped_runs", figures.stopped_runs);
    figure("failed_seeds", figures.failed_seeds);

    // Print the values without mismatch that were measured
    const char* nominal_names[range_run_count] = {"f_low_nominal_ghz", "f_high_nominal_ghz", "slowest_nominal_ghz",
                                                  "fastest_nominal_ghz"};
    for (std::size_t run = 0; run < range_run_count; ++run) {
        if (nominal.frequency[run])
            figure(nominal_names[run], *nominal.frequency[run] * 1e-9);
        else
            progress(std::string("no ") + nominal_names[run] + ": the run without mismatch " +
                     (nominal.failed ? "found no operating point" : "stood still"));
    }
    figure("gain_code", largest_gain);
    figure("seeds", figures.seeds);
    figure("cpu_s", cpu_seconds());
    return 0;
}

const Registration registration("range_mismatch", range_mismatch_bench);

}  // namespace

}  // namespace pll
