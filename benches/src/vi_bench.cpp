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
#include "trace.hpp"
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

// Offset codes of the DC sweep: both ends and both sides of every carry. The
// converter is not linear in its bit weights (the offset copy runs from weak
// into moderate inversion), so the bench simulates each code it judges.
const std::vector<int> sweep_codes = {0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 254, 255};

// Drivers of the offset word, one a bit, that set sweep_codes[index] while
// Vword sits at index
std::string offset_drivers() {
    std::ostringstream text;
    for (int bit = 0; bit < offset_bits; ++bit) {
        text << "Boffset" << bit << " offset" << bit << "_drive 0 V={vdd}*(0";
        for (std::size_t index = 0; index < sweep_codes.size(); ++index)
            if ((sweep_codes[index] >> bit) & 1) text << "+u(0.5-abs(v(word)-" << index << "))";
        text << ")\n";
    }
    return text.str();
}

// Probe currents of the three chains at every code of sweep_codes, at one
// mismatch seed (0: none)
std::vector<std::vector<double>> offset_sweep(const Setting& setting, unsigned seed) {
    const auto deck = std::filesystem::absolute("benches/vi_sweep.sp");
    if (!std::filesystem::is_regular_file(deck)) throw std::runtime_error("cannot find " + deck.string());
    const std::string name = "sweep_seed" + std::to_string(seed);

    // Draw the converter's mismatch into a netlist of its own
    Setting drawn = setting;
    if (seed > 0) {
        drawn.netlist = setting.dir + "/" + name + "_netlist.spice";
        std::ofstream file(drawn.netlist);
        file << with_mismatch(read_file(setting.netlist), {"vi_converter"}, seed, corner_parameter("vth_sigma"));
        if (!file) throw std::runtime_error("cannot write " + drawn.netlist);
    }

    // Write the chains' static codes and the offset drivers
    const std::string include = setting.dir + "/" + name + "_setting.sp";
    {
        std::ofstream file(include);
        for (const auto& chain : chains) file << code_word(std::string(chain.name) + "_band", 4, chain.band);
        file << code_word("gain", 8, 128) << code_word("fast_settle", 1, 0) << offset_drivers();
        if (!file) throw std::runtime_error("cannot write " + include);
    }

    std::vector<std::string> vectors;
    for (const auto& chain : chains) vectors.push_back(std::string("i(vprobe_") + chain.name + ")");
    const std::string circuit = ".include " + include + "\n.include " + deck.string() + "\n";
    const std::string last = std::to_string(sweep_codes.size() - 1);

    // Run one sweep, and give each chain's probe current in code order, or nothing if the run fails
    const auto sweep = [&](const std::string& suffix, const std::string& analysis, bool downward) {
        std::vector<std::vector<double>> currents;
        std::vector<Trace> traces;
        try {
            traces = run_job(drawn, name + suffix, circuit, analysis, vectors, 0);
        } catch (const std::runtime_error& error) {
            progress(name + suffix + " failed: " + error.what());
            return currents;
        }
        for (const auto& vector : vectors) {
            const auto& trace = find_trace(traces, vector);
            if (trace.value.size() != sweep_codes.size())
                throw std::runtime_error(name + suffix + ": " + vector + " holds " + std::to_string(trace.value.size()) +
                                         " points, not " + std::to_string(sweep_codes.size()));
            for (std::size_t point = 0; point < trace.time.size(); ++point)
                if (std::fabs(trace.time[point] - static_cast<double>(point)) > 1e-6)
                    throw std::runtime_error(name + suffix + ": the sweep skipped point " + std::to_string(point));

            // Take the current out of the probe source's positive node, which the probe device sinks
            std::vector<double> sunk(trace.value.size());
            for (std::size_t point = 0; point < sunk.size(); ++point)
                sunk[downward ? sunk.size() - 1 - point : point] = -trace.value[point];
            currents.push_back(sunk);
        }
        return currents;
    };

    // Sweep up, then down, and run a third sweep at a tighter tolerance only where those two part or fail
    const auto up = sweep("", "dc Vup 0 " + last + " 1", false);
    const auto down = sweep("_down", "alter Vup dc=" + last + "\ndc Vdown 0 " + last + " 1", true);
    std::vector<std::vector<double>> third;
    bool third_run = false;
    std::vector<std::vector<double>> currents;
    for (std::size_t index = 0; index < vectors.size(); ++index) {
        // Allow a quarter of an LSB between two sweeps. At reltol 1e-4 the directions parted by
        // up to 0.17 LSB without mismatch, and by microamperes where a point was wrong.
        const auto tolerance = [](const std::vector<double>& values) {
            return (values.back() - values.front()) / (codes_per_word - 1) / 4;
        };
        std::vector<double> agreed;
        try {
            if (!up.empty() && !down.empty() && sweeps_agree(up[index], down[index], tolerance(up[index]))) {
                agreed = up[index];
            } else {
                if (!third_run) {
                    progress(name + ": the sweeps part or failed, so a third one runs");
                    third = sweep("_third", "option reltol=2e-5\ndc Vup 0 " + last + " 1", false);
                    third_run = true;
                }
                std::vector<const std::vector<double>*> ran;
                const std::vector<std::vector<double>>* results[] = {&up, &down, &third};
                for (const auto* result : results)
                    if (!result->empty()) ran.push_back(&(*result)[index]);
                if (ran.size() < 2) throw std::runtime_error("fewer than two sweeps ran");
                if (ran.size() == 3)
                    agreed = settled_sweep(up[index], down[index], third[index], tolerance(third[index]));
                else if (sweeps_agree(*ran[0], *ran[1], tolerance(*ran[0])))
                    agreed = *ran[0];
                else
                    throw std::runtime_error("the two sweeps that ran part");
            }
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(name + ": " + vectors[index] + ": " + error.what());
        }
        if (!(agreed.back() > agreed.front()))
            throw std::runtime_error(name + ": " + vectors[index] + " does not rise with the offset");
        currents.push_back(agreed);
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
    progress("offset sweep without mismatch");
    const auto nominal = offset_sweep(setting, 0);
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

    // Largest step, worst DNL and the spread of the code-0 current over the seeds
    std::vector<double> largest_step(std::size(chains), 0), worst_dnl(std::size(chains), 0);
    std::vector<double> lowest_current(std::size(chains), INFINITY), highest_current(std::size(chains), 0);
    double smallest_step = INFINITY;
    for (unsigned seed = 1; seed <= seeds; ++seed) {
        progress("offset sweep, seed " + std::to_string(seed));

        // Stop at a seed whose operating points fail. The bench then fails as
        // a whole and no row gets a value, so the seeds, ripple and
        // temperature runs after it would only spend the sign-off's time.
        std::vector<std::vector<double>> currents;
        try {
            currents = offset_sweep(setting, seed);
        } catch (const std::runtime_error& error) {
            progress(std::string("seed ") + std::to_string(seed) + " failed: " + error.what());
            progress("a mismatch seed failed, so the bench fails and stops here");
            return 1;
        }
        for (std::size_t index = 0; index < std::size(chains); ++index) {
            const auto steps = sampled_steps(sweep_codes, currents[index]);
            largest_step[index] = std::max(largest_step[index], 100 * sensitivity[index] * steps.largest_relative_step);
            worst_dnl[index] = std::max(worst_dnl[index], steps.linearity.worst_dnl_lsb);
            smallest_step = std::min(smallest_step, steps.linearity.smallest_step_lsb);
            const double share = currents[index].front() / nominal[index].front();
            lowest_current[index] = std::min(lowest_current[index], share);
            highest_current[index] = std::max(highest_current[index], share);
        }
    }
    for (std::size_t index = 0; index < std::size(chains); ++index) {
        const std::string label = chains[index].label;
        figure(("offset_step_max_pct_" + label).c_str(), largest_step[index]);
        figure(("offset_dnl_lsb_" + label).c_str(), worst_dnl[index]);
        figure(("current_low_share_" + label).c_str(), lowest_current[index]);
        figure(("current_high_share_" + label).c_str(), highest_current[index]);
    }
    figure("offset_step_max_pct", *std::max_element(largest_step.begin(), largest_step.end()));
    // Give the code-0 current's least and largest share of its value without mismatch over every chain
    const ShareRange shares = share_range(lowest_current, highest_current);
    figure("current_low_share", shares.low);
    figure("current_high_share", shares.high);
    figure("offset_dnl_max_lsb", *std::max_element(worst_dnl.begin(), worst_dnl.end()));
    figure("offset_step_min_lsb", smallest_step);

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
    return 0;
}

const Registration registration("vi", vi_bench);

}  // namespace

}  // namespace pll
