// Comparator offset bench
#include <sys/stat.h>

#include <algorithm>
#include <cerrno>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

#include "bench.hpp"
#include "comparator_trim.hpp"
#include "variation.hpp"

namespace pll {

namespace {

constexpr unsigned first_seed = 1;
constexpr unsigned last_seed = 20;

// Brackets and bisection counts, inputs as vctrl - vref in volts
constexpr double offset_bracket = 0.15;
constexpr int offset_bisections = 7;
constexpr double residual_low = -0.01;
constexpr double residual_high = 0.0005;
constexpr int residual_bisections = 6;

// One decision: the clock rises at 0.3 ns and the decision is read 1 ns
// later. A 2 mV input takes about 0.65 ns at ss, and a later one is refused
// by latched_decision rather than misread.
constexpr double decision_stop = 1.3e-9;

// A decision that has not reached the output by then runs again to just
// before the clock falls at 2.3 ns. The set-reset latch holds vc_high from
// there to the logic's next reference edge, so that is the time that counts.
constexpr double late_decision_stop = 2.2e-9;

// One comparator decision from reset, clocked by a kit inverter, with vctrl
// on the filter capacitance and vref from the bias divider, and the trim
// code through the logic's source resistance.
std::string decision_circuit(int code, double input, const std::string& guess) {
    std::ostringstream text;
    text.precision(10);
    text << guess << "Vdd vdd 0 {vdd}\n"
         << "Vclk clksrc 0 pulse({vdd} 0 0.3n 25p 25p 1.975n 4n)\n"
         << "Nmdrvn clk clksrc 0 0 nmos_lvt l=20n nfin=4\n"
         << "Nmdrvp clk clksrc vdd vdd pmos_lvt l=20n nfin=4\n"
         << "Cwclk clk 0 {0.15f*wire_scale}\n"
         << "Vset vset 0 {vdd/2+" << input << "}\n"
         << "Rset vset vctrl 10\n"
         << "Cfilt vctrl 0 18.5p\n"
         << "Rtop vdd vref {100k*res_scale}\n"
         << "Rbot vref 0 {100k*res_scale}\n"
         << "Cdec vref 0 {2p*cap_scale}\n"
         << code_word("trim", 5, code)
         << "Xcmp vdd 0 clk vctrl vref trim0 trim1 trim2 trim3 trim4 vc_high vc_comparator\n"
         << "Nmldn load vc_high 0 0 nmos_lvt l=20n nfin=2\n"
         << "Nmldp load vc_high vdd vdd pmos_lvt l=20n nfin=2\n"
         << "Cwload load 0 {0.15f*wire_scale}\n"
         << "Cwhigh vc_high 0 {0.15f*wire_scale}\n";
    return text.str();
}

// One seed's comparator, with a folder and a netlist of its own
class Sample {
public:
    Sample(const Setting& setting, unsigned seed, const std::string& drawn) : setting_(setting) {
        char name[16];
        std::snprintf(name, sizeof name, "seed%02u", seed);
        setting_.dir = setting.dir + "/" + name;
        if (mkdir(setting_.dir.c_str(), 0755) != 0 && errno != EEXIST)
            throw std::runtime_error("cannot make folder " + setting_.dir);
        setting_.netlist = setting_.dir + "/netlist.sp";
        {
            std::ofstream file(setting_.netlist);
            file << drawn;
            if (!file) throw std::runtime_error("cannot write " + setting_.netlist);
        }

        // Start every run's operating point from this one. Without a guess
        // each one took gmin stepping, most of a decision's time.
        for (const auto& [node, voltage] :
             run_operating_point(setting_, "operating_point", decision_circuit(trim_middle, 0.0, "")))
            guess_ += ".nodeset v(" + node + ")=" + std::to_string(voltage) + "\n";
    }

    bool decide(int code, double input) {
        try {
            return decide_by(code, input, decision_stop);
        } catch (const std::runtime_error& early) {
            progress("decision at trim " + std::to_string(code) + ", " + std::to_string(input * 1e3) +
                     " mV not settled at 1 ns (" + early.what() + "), run to the clock's fall");
            return decide_by(code, input, late_decision_stop);
        }
    }

    bool decide_by(int code, double input, double stop) {
        Transient run;
        run.stop = stop;
        run.max_step = 3e-12;
        const auto traces = run_transient(setting_, "run" + std::to_string(runs_++),
                                          decision_circuit(code, input, guess_), run,
                                          {"v(vc_high)", "v(xcmp.op)", "v(xcmp.on)"});
        return latched_decision(find_trace(traces, "v(vc_high)").value.back(),
                                find_trace(traces, "v(xcmp.op)").value.back(),
                                find_trace(traces, "v(xcmp.on)").value.back(), setting_.vdd);
    }

    int runs() const { return runs_; }

private:
    Setting setting_;
    std::string guess_;
    int runs_ = 0;
};

// Comparator bench: offset before and after the start-up trim search, over fixed seeds
int comparator_bench(const Setting& setting) {
    const double sigma = corner_parameter("vth_sigma");
    const std::string netlist = read_file(setting.netlist);
    std::ofstream table(setting.dir + "/comparator.csv");
    table << "seed,offset_mv,trim_code,compares,saturated,residual_mv\n";

    std::vector<double> offsets, residuals;
    int code_min = trim_codes, code_max = -1, saturated = 0;
    for (unsigned seed = first_seed; seed <= last_seed; ++seed) {
        Sample sample(setting, seed, with_mismatch(netlist, {"vc_comparator"}, seed, sigma));

        // Measure the untrimmed offset
        const double offset = trip_point([&](double input) { return sample.decide(trim_middle, input); },
                                         -offset_bracket, offset_bracket, offset_bisections);

        // Search the trim code with vctrl at vref
        const TrimSearch search = search_trim([&](int code) { return sample.decide(code, 0.0); });

        // Measure what is left at that code. A residual outside the narrow
        // bracket is measured again over the whole one, so it is reported
        // rather than lost.
        auto at_code = [&](double input) { return sample.decide(search.code, input); };
        double residual = 0;
        try {
            residual = trip_point(at_code, residual_low, residual_high, residual_bisections);
        } catch (const std::runtime_error& error) {
            progress(std::string("seed ") + std::to_string(seed) + ": " + error.what() + "; widening the bracket");
            residual = trip_point(at_code, -offset_bracket, offset_bracket, offset_bisections + 3);
        }

        offsets.push_back(offset);
        residuals.push_back(residual);
        code_min = std::min(code_min, search.code);
        code_max = std::max(code_max, search.code);
        saturated += search.saturated;
        table << seed << "," << offset * 1e3 << "," << search.code << "," << search.compares << ","
              << search.saturated << "," << residual * 1e3 << std::endl;
        progress("seed " + std::to_string(seed) + ": offset " + std::to_string(offset * 1e3) + " mV, code " +
                 std::to_string(search.code) + ", residual " + std::to_string(residual * 1e3) + " mV, " +
                 std::to_string(sample.runs()) + " runs");
    }

    double mean = 0;
    for (const double offset : offsets) mean += offset;
    mean /= offsets.size();
    figure("offset_sigma_mv", offset_sigma(offsets) * 1e3);
    figure("offset_mean_mv", mean * 1e3);
    figure("offset_max_mv", worst_magnitude(offsets) * 1e3);
    figure("residual_max_mv", worst_magnitude(residuals) * 1e3);
    figure("search_step_move_pct", search_step_move_pct(worst_magnitude(residuals)));
    figure("trim_codes_used_min", code_min);
    figure("trim_codes_used_max", code_max);
    figure("trim_saturated", saturated);
    figure("cpu_s", cpu_seconds());
    return 0;
}

const Registration registration("comparator", comparator_bench);

}  // namespace

}  // namespace pll
