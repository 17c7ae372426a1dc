// Mismatch bench
#include <cctype>
#include <cmath>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench.hpp"
#include "charge_balance.hpp"
#include "measure.hpp"
#include "variation.hpp"

namespace pll {

namespace {

const char* const deck_path = "benches/mismatch.sp";
const std::vector<std::string> drawn_blocks = {"bias", "pfd", "charge_pump", "loop_filter"};
const std::vector<int> pump_codes = {100};
constexpr unsigned first_seed = 1;
constexpr unsigned last_seed = 20;

// Stimulus timing. The charge window holds the pump's whole activity around
// the edges; the rest of the cycle carries only the off-state leakage, which
// is measured on its own (a few nA over 2 ns is under 0.01 fC).
constexpr double source_delay = 0.2e-9;
constexpr double source_phase = 135;  // deg, first falling midpoint 0.5 ns after the delay
constexpr double window_lead = 0.4e-9;
constexpr double window_span = 2e-9;
constexpr double buffer_allowance = 0.15e-9;
constexpr double largest_step = 5e-12;

// Secant search
constexpr double probe_phase = 3e-12;
constexpr double phase_tolerance = 1e-12;
constexpr int run_limit = 6;

std::string read_text(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string first_word(const std::string& line) {
    std::string word;
    std::istringstream(line) >> word;
    for (auto& letter : word) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return word;
}

// The deck without its title line and .end, and its copy for the
// operating point, where sources hold up and dn low in place of the PFD
struct DeckText {
    std::string transient;
    std::string operating_point;
};

DeckText deck_text() {
    std::istringstream deck(read_text(deck_path));
    std::string line;
    DeckText text;
    std::getline(deck, line);
    bool replaced = false;
    while (std::getline(deck, line)) {
        const std::string word = first_word(line);
        if (word == ".end") break;
        text.transient += line + "\n";
        if (word == "xpfd") {
            text.operating_point +=
                "Vstub_up stub_up 0 0\nRstub_up stub_up up 1k\nVstub_dn stub_dn 0 0\nRstub_dn stub_dn dn 1k\n"
                "Vstub_upb stub_upb 0 {vdd}\nRstub_upb stub_upb upb 1k\n"
                "Vstub_dnb stub_dnb 0 {vdd}\nRstub_dnb stub_dnb dnb 1k\n";
            replaced = true;
        } else {
            text.operating_point += line + "\n";
        }
    }
    text.operating_point += "Vref_source ref_source 0 {vdd*0.853553}\nVfb_source fb_source 0 {vdd*0.853553}\n";
    if (!replaced || text.transient.find("Vhold") == std::string::npos ||
        text.transient.find("leak_sense") == std::string::npos)
        throw std::runtime_error(std::string(deck_path) + " lacks the PFD, Vhold or the leakage sense");
    return text;
}

// The reference sine after `delay`, whose first falling midpoint, and the
// rising edge after the buffer, come 0.5 ns later. A sine has no corners,
// where a PWL source stalled these models, and each run holds one edge.
std::string sine_source(const std::string& name, double delay) {
    if (delay < 0) throw std::runtime_error("phase " + std::to_string(delay * 1e12) + " ps is out of reach");
    std::ostringstream text;
    text.precision(12);
    text << "V" << name << " " << name << " 0 SIN({vdd/2} {vdd/2} " << 1 / reference_period << " " << delay
         << " 0 " << source_phase << ")\n";
    return text.str();
}

struct Point {
    unsigned seed;
    int code;
    double control;
    std::string tag() const {
        std::ostringstream name;
        name << "seed" << seed << "_icp" << code << "_vc" << std::lround(control * 1000);
        return name.str();
    }
};

std::string static_lines(const Point& point, bool pump_on) {
    std::ostringstream text;
    text.precision(12);
    text << ".param vcontrol=" << point.control << "\n"
         << code_word("icp", 8, point.code) << "Vpump_en pump_en_source 0 " << (pump_on ? "{vdd}" : "0") << "\n";
    return text.str();
}

// Initial conditions from the operating point with up and dn low and both
// sines at their starting value, with both PFD flops idle. The transient
// solves its own operating point under these conditions, without uic. Under
// uic the models' internal nodes, which the operating point does not list,
// started at 0 V, and the kick pulled the dummy node 10 to 15 mV off its
// balance before the first edge (8.1 ps in place of 2.1 ps at ss and
// vdd - 0.15 V without mismatch).
std::string initial_conditions(const std::map<std::string, double>& voltages) {
    std::ostringstream text;
    text.precision(12);
    const auto supply = voltages.find("vdd");
    if (supply == voltages.end()) throw std::runtime_error("the operating point has no vdd");
    text << ".ic v(xpfd.yup)=" << supply->second << " v(xpfd.ydn)=" << supply->second << "\n";
    for (const auto& [node, voltage] : voltages) {
        if (node.rfind("xpfd.", 0) == 0 || node.rfind("stub_", 0) == 0 || node == "up" || node == "upb" ||
            node == "dn" || node == "dnb" || node == "leak_sense")
            continue;
        text << ".ic v(" << node << ")=" << voltage << "\n";
    }
    return text.str();
}

// Starting guesses for an operating point
std::string guesses(const std::map<std::string, double>& voltages) {
    std::ostringstream text;
    text.precision(12);
    for (const auto& [node, voltage] : voltages) text << ".nodeset v(" << node << ")=" << voltage << "\n";
    return text.str();
}

// The first operating point that converges, trying each set of guesses in turn
std::map<std::string, double> first_operating_point(const Setting& setting, const std::string& name,
                                                    const std::string& circuit,
                                                    const std::vector<std::string>& guess_sets) {
    for (std::size_t attempt = 0;; ++attempt) {
        const std::string folder = attempt == 0 ? name : name + "_try" + std::to_string(attempt + 1);
        try {
            return run_operating_point(setting, folder, circuit + guess_sets[attempt]);
        } catch (const std::runtime_error& error) {
            if (attempt + 1 == guess_sets.size()) throw;
            progress(std::string(error.what()) + "; trying other starting guesses");
        }
    }
}

// Net charge a cycle at each requested phase, from one transient
class ChargeRun {
public:
    ChargeRun(const Setting& drawn, const std::string& body, const Point& point, const std::string& start)
        : drawn_(drawn), body_(body), point_(point), start_(start) {}

    std::vector<ChargePoint> operator()(const std::vector<double>& phases) {
        std::vector<ChargePoint> points;
        for (const double phase : phases) points.push_back(cycle(phase));
        return points;
    }

private:
    // One reference cycle in a run of its own, so that every point starts alike
    ChargePoint cycle(double phase) {
        const std::string name = point_.tag() + "_run" + std::to_string(++runs_);

        // Shift fb by the drivers' skew seen in the last run, about 0.5 ps
        const double shift = phase + skew_;
        const std::string stimulus = static_lines(point_, true) + sine_source("ref_source", source_delay) +
                                     sine_source("fb_source", source_delay + shift) + start_;
        Transient run;
        const double edge = source_delay + reference_period * (180 - source_phase) / 360;
        run.stop = edge + window_span - window_lead + buffer_allowance;
        run.max_step = largest_step;
        const auto traces = run_transient(drawn_, name, body_ + stimulus, run, {"i(Vhold)", "v(ref)", "v(fb)"});

        const double level = drawn_.vdd / 2, hysteresis = 0.2 * drawn_.vdd;
        const auto reference = crossings(find_trace(traces, "v(ref)"), level, hysteresis, Edge::rising);
        const auto feedback = crossings(find_trace(traces, "v(fb)"), level, hysteresis, Edge::rising);
        if (reference.size() != 1)
            throw std::runtime_error(name + ": " + std::to_string(reference.size()) + " reference edges, one expected");
        const auto points =
            cycle_charges(find_trace(traces, "i(Vhold)"), reference, feedback, window_span, window_lead);
        skew_ = shift - points[0].phase;
        progress(name + ": phase " + std::to_string(points[0].phase * 1e12) + " ps, net charge " +
                 std::to_string(points[0].charge * 1e15) + " fC");
        return points[0];
    }

public:
    int runs() const { return runs_; }

private:
    const Setting& drawn_;
    const std::string& body_;
    Point point_;
    std::string start_;
    int runs_ = 0;
    double skew_ = 0;
};

// Static phase error over the seeds, control voltages and pump codes
int mismatch_bench(const Setting& setting) {
    const double sigma = corner_parameter("vth_sigma");
    const std::string netlist = read_text(setting.netlist);
    const DeckText deck = deck_text();
    const std::vector<double> controls = {0.15, setting.vdd / 2, setting.vdd - 0.15};

    // Operating points without mismatch, as starting guesses for the drawn ones
    std::map<double, std::map<std::string, double>> nominal_on, nominal_off;
    for (const double control : controls) {
        const Point point{0, pump_codes.front(), control};
        nominal_on[control] = run_operating_point(setting, point.tag() + "_nominal_on",
                                                  deck.operating_point + static_lines(point, true));
        nominal_off[control] = first_operating_point(setting, point.tag() + "_nominal_off",
                                                     deck.operating_point + static_lines(point, false),
                                                     {guesses(nominal_on[control])});
    }

    // The last operating point found at each control voltage, another guess
    // for the next seed
    std::map<double, std::map<std::string, double>> last_on = nominal_on;

    std::vector<double> errors, leakages;
    int bracketed = 0;
    std::ofstream table(setting.dir + "/static_phase_error.csv");
    table << "seed,icp,vctrl_v,spe_ps,runs,bracketed,leak_na\n";
    for (unsigned seed = first_seed; seed <= last_seed; ++seed) {
        // Draw this seed's netlist
        Setting drawn = setting;
        drawn.netlist = setting.dir + "/netlist_seed" + std::to_string(seed) + ".spice";
        {
            std::ofstream file(drawn.netlist);
            file << with_mismatch(netlist, drawn_blocks, seed, sigma);
            if (!file) throw std::runtime_error("cannot write " + drawn.netlist);
        }

        for (const int code : pump_codes) {
            for (const double control : controls) {
                const Point point{seed, code, control};

                // Start with the pump on, then the leakage with it off. Each
                // operating point starts from a guess, because alone they did
                // not converge for every seed and control voltage (seed 14 at
                // ff and vctrl = vdd/2 failed from the nominal guess and from
                // none).
                const auto on = first_operating_point(
                    drawn, point.tag() + "_on", deck.operating_point + static_lines(point, true),
                    {guesses(nominal_on.at(control)), "", guesses(last_on.at(control)),
                     guesses(nominal_off.at(control))});
                last_on[control] = on;
                const auto off = first_operating_point(
                    drawn, point.tag() + "_off", deck.operating_point + static_lines(point, false),
                    {guesses(on), guesses(nominal_off.at(control)), ""});
                const auto found = off.find("leak_sense");
                if (found == off.end()) throw std::runtime_error("no leakage sense in " + point.tag() + "_off");
                const double leakage = found->second * 1e-6;
                leakages.push_back(leakage);

                // Search the phase of zero net charge
                ChargeRun run(drawn, deck.transient, point, initial_conditions(on));
                const auto zero =
                    find_charge_zero(std::ref(run), -probe_phase, probe_phase, phase_tolerance, run_limit);
                errors.push_back(zero.phase);
                if (zero.bracketed) ++bracketed;
                table << seed << "," << code << "," << control << "," << zero.phase * 1e12 << "," << run.runs() << ","
                      << zero.bracketed << "," << leakage * 1e9 << "\n";
                table.flush();
                progress(point.tag() + ": static phase error " + std::to_string(zero.phase * 1e12) + " ps after " +
                         std::to_string(run.runs()) + " runs" + (zero.bracketed ? " (bracket end)" : "") + ", leakage " + std::to_string(leakage * 1e9) +
                         " nA, " + std::to_string(cpu_seconds()) + " CPU s so far");
            }
        }
    }

    const Spread spread = spread_of(errors);
    figure("spe_max_ps", std::fabs(signed_worst(errors)) * 1e12);
    figure("spe_mean_ps", spread.mean * 1e12);
    figure("spe_sigma_ps", spread.sigma * 1e12);
    figure("spe_bracketed", bracketed);
    figure("leak_max_na", std::fabs(signed_worst(leakages)) * 1e9);
    figure("cpu_s", cpu_seconds());
    return 0;
}

const Registration registration("mismatch", mismatch_bench);

}  // namespace

}  // namespace pll
