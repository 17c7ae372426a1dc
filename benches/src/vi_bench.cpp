// V-to-I bench
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <sstream>
#include <stdexcept>
#include <vector>

#include "bench.hpp"
#include "converter_measure.hpp"
#include "measure.hpp"
#include "variation.hpp"

namespace pll {

namespace {

struct BandChain {
    const char* name;  // prefix of the chain's nets in benches/vi_sweep.sp
    const char* label; // figure suffix
    int band;
};

const BandChain chains[] = {{"low", "low", 0}, {"middle", "mid", 8}, {"high", "high", 15}};
const int seeds = 20;
const int codes_per_word = 256;
const int offset_bits = 8;
const int sweep_points = offset_bits + 2;  // code 0, each bit alone, code 255

std::string read_text(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path);
    return std::string(std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>());
}

// Probe currents of the three chains over every offset code, assembled from
// the bit weights by superposition, at one mismatch seed (0: none). The
// largest gap between the assembled and the simulated code 255 goes to
// `superposition_error`, as a share of the full-scale step.
std::vector<std::vector<double>> offset_sweep(const Setting& setting, unsigned seed, double& superposition_error) {
    const auto deck = std::filesystem::absolute("benches/vi_sweep.sp");
    if (!std::filesystem::is_regular_file(deck)) throw std::runtime_error("cannot find " + deck.string());
    const std::string name = "sweep_seed" + std::to_string(seed);

    // Draw the converter's mismatch into a netlist of its own
    Setting drawn = setting;
    if (seed > 0) {
        drawn.netlist = setting.dir + "/" + name + "_netlist.spice";
        std::ofstream file(drawn.netlist);
        file << with_mismatch(read_text(setting.netlist), {"vi_converter"}, seed, corner_parameter("vth_sigma"));
        if (!file) throw std::runtime_error("cannot write " + drawn.netlist);
    }

    // Write the chains' static codes
    const std::string include = setting.dir + "/" + name + "_setting.sp";
    {
        std::ofstream file(include);
        for (const auto& chain : chains) file << code_word(std::string(chain.name) + "_band", 4, chain.band);
        file << code_word("gain", 8, 128) << code_word("fast_settle", 1, 0);
        if (!file) throw std::runtime_error("cannot write " + include);
    }

    std::vector<std::string> vectors;
    for (const auto& chain : chains) vectors.push_back(std::string("i(vprobe_") + chain.name + ")");
    const auto traces = run_job(drawn, name, ".include " + include + "\n.include " + deck.string() + "\n",
                                "dc Vword 0 " + std::to_string(sweep_points - 1) + " 1", vectors, 0);

    // Check the sweep holds every point once, then assemble each transfer
    std::vector<std::vector<double>> currents;
    for (const auto& vector : vectors) {
        const auto& trace = find_trace(traces, vector);
        if (trace.value.size() != sweep_points)
            throw std::runtime_error(name + ": " + vector + " holds " + std::to_string(trace.value.size()) +
                                     " points, not " + std::to_string(sweep_points));
        for (std::size_t point = 0; point < trace.time.size(); ++point)
            if (std::fabs(trace.time[point] - static_cast<double>(point)) > 1e-6)
                throw std::runtime_error(name + ": the sweep skipped point " + std::to_string(point));
        // Take the current out of the probe source's positive node, which the probe device sinks
        std::vector<double> sunk;
        for (const double value : trace.value) sunk.push_back(-value);
        const std::vector<double> single_bits(sunk.begin() + 1, sunk.begin() + 1 + offset_bits);
        currents.push_back(transfer_from_bits(sunk.front(), single_bits));
        const double full_scale = sunk.back() - sunk.front();
        if (!(full_scale > 0)) throw std::runtime_error(name + ": " + vector + " does not rise with the offset");
        superposition_error = std::max(superposition_error, std::fabs(currents.back().back() - sunk.back()) / full_scale);
    }
    return currents;
}

// Frequency at fixed codes and one temperature (nothing: the corner's own)
double frequency_at(const Setting& setting, const Codes& codes, const std::string& name, const std::string& before) {
    Transient run;
    run.stop = 6e-9;
    run.max_step = 2e-12;
    run.before = before;
    const auto traces = run_oscillator(setting, name, oscillator_fixture(codes, 0), run, {"v(p0)"});
    auto edges = crossings(find_trace(traces, "v(p0)"), setting.vdd / 2, 0.1 * setting.vdd, Edge::rising);
    edges.erase(edges.begin(), std::lower_bound(edges.begin(), edges.end(), 1.5e-9));
    if (edges.size() < 4) throw std::runtime_error("no steady oscillation in " + name);
    const double frequency = mean_frequency(edges);
    progress(name + ": " + std::to_string(frequency * 1e-9) + " GHz");
    return frequency;
}

int vi_bench(const Setting& setting) {
    // Nominal sweep, and the ring's frequency at both ends of each band
    progress("offset bit weights without mismatch");
    double superposition_error = 0;
    const auto nominal = offset_sweep(setting, 0, superposition_error);
    std::vector<double> sensitivity;
    double largest_nominal = 0;
    for (std::size_t index = 0; index < std::size(chains); ++index) {
        const auto& chain = chains[index];
        Codes codes;
        codes.band = chain.band;
        codes.offset = 0;
        const double bottom = oscillate(setting, codes, 0, "", 0).frequency;
        codes.offset = codes_per_word - 1;
        const double top = oscillate(setting, codes, 0, "", 0).frequency;

        // Share of the frequency that one probe-current share moves it by
        const double current_ratio = nominal[index].back() / nominal[index].front();
        if (!(current_ratio > 1)) throw std::runtime_error("the offset does not raise the ring current");
        sensitivity.push_back(std::log(top / bottom) / std::log(current_ratio));
        const double step_pct = 100 * (std::pow(top / bottom, 1.0 / (codes_per_word - 1)) - 1);
        largest_nominal = std::max(largest_nominal, step_pct);
        figure((std::string("offset_step_pct_") + chain.label).c_str(), step_pct);
        figure((std::string("ring_sensitivity_") + chain.label).c_str(), sensitivity.back());
    }
    figure("offset_step_pct", largest_nominal);

    // Largest step and worst DNL over the seeds
    std::vector<double> largest_step(std::size(chains), 0), worst_dnl(std::size(chains), 0);
    double smallest_step = INFINITY;
    int failed_seeds = 0;
    for (unsigned seed = 1; seed <= seeds; ++seed) {
        progress("offset bit weights, seed " + std::to_string(seed));

        // Count a seed whose operating points fail, finish the others, and fail the bench at its end
        std::vector<std::vector<double>> currents;
        try {
            currents = offset_sweep(setting, seed, superposition_error);
        } catch (const std::runtime_error& error) {
            progress(std::string("seed ") + std::to_string(seed) + " failed: " + error.what());
            ++failed_seeds;
            continue;
        }
        for (std::size_t index = 0; index < std::size(chains); ++index) {
            const auto linearity = dac_linearity(currents[index]);
            largest_step[index] =
                std::max(largest_step[index], 100 * sensitivity[index] * largest_relative_step(currents[index]));
            worst_dnl[index] = std::max(worst_dnl[index], linearity.worst_dnl_lsb);
            smallest_step = std::min(smallest_step, linearity.smallest_step_lsb);
        }
    }
    for (std::size_t index = 0; index < std::size(chains); ++index) {
        figure((std::string("offset_step_max_pct_") + chains[index].label).c_str(), largest_step[index]);
        figure((std::string("offset_dnl_lsb_") + chains[index].label).c_str(), worst_dnl[index]);
    }
    figure("offset_step_max_pct", *std::max_element(largest_step.begin(), largest_step.end()));
    figure("offset_dnl_max_lsb", *std::max_element(worst_dnl.begin(), worst_dnl.end()));
    figure("offset_step_min_lsb", smallest_step);
    figure("superposition_error_pct", 100 * superposition_error);
    figure("offset_seeds_failed", failed_seeds);

    // Supply ripple of 10 mV amplitude at 10 MHz over one whole period, middle band
    Codes middle;
    middle.band = 8;
    middle.offset = 128;
    {
        const double settle = 1.5e-9, ripple_frequency = 10e6;
        Transient run;
        run.stop = settle + 1 / ripple_frequency;
        run.max_step = 2e-12;
        progress("supply ripple run, " + std::to_string(run.stop * 1e9) + " ns");
        const auto traces = run_oscillator(setting, "supply_ripple", oscillator_fixture(middle, 0, 0.01, ripple_frequency),
                                           run, {"v(p0)"});
        auto edges = crossings(find_trace(traces, "v(p0)"), setting.vdd / 2, 0.1 * setting.vdd, Edge::rising);
        edges.erase(edges.begin(), std::lower_bound(edges.begin(), edges.end(), settle));
        const auto cycles = cycle_frequencies(edges);
        const auto fit = fit_sine(cycles.time, cycles.frequency, ripple_frequency);
        figure("supply_move_pct", 100 * fit.amplitude / fit.mean);
    }

    // Frequency at fixed codes over temperature
    std::vector<double> over_temperature;
    for (const int temperature : {-40, 25, 125}) {
        const std::string label = temperature < 0 ? "m40" : std::to_string(temperature);
        over_temperature.push_back(
            frequency_at(setting, middle, "temperature_" + label, "option temp=" + std::to_string(temperature)));
        figure(("f_temp_" + label + "_ghz").c_str(), over_temperature.back() * 1e-9);
    }
    const auto [lowest, highest] = std::minmax_element(over_temperature.begin(), over_temperature.end());
    figure("temp_drift_pct", 100 * (*highest - *lowest) / *lowest);

    figure("cpu_s", cpu_seconds());
    if (failed_seeds > 0) {
        progress(std::to_string(failed_seeds) + " mismatch seeds failed, so the bench fails");
        return 1;
    }
    return 0;
}

const Registration registration("vi", vi_bench);

}  // namespace

}  // namespace pll
