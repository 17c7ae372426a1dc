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

#include "analysis.hpp"
#include "bench.hpp"
#include "charge_balance.hpp"
#include "measure.hpp"
#include "variation.hpp"

namespace pll {

namespace {

const char* const deck_path = "benches/mismatch.sp";
const char* const bounds_path = "rtl/pll_bounds.svh";
const std::vector<std::string> drawn_blocks = {"bias", "pfd", "charge_pump", "loop_filter"};
constexpr unsigned first_seed = 1;
constexpr unsigned last_seed = 20;

// Stimulus timing. The sine starts 8 deg before its falling midpoint, so
// the reference edge reaches the PFD about 120 ps into the run, and the run
// stops 150 ps after it. At 4 deg the sine already sat below the first
// inverter's threshold at ss. The charge window holds the pump's whole
// activity around that edge; the rest of the cycle carries only the
// off-state leakage, which is measured on its own (a few nA over 4 ns is
// under 0.02 fC). The buffers took 28 ps at tt, so 100 ps leaves room at ss.
constexpr double source_delay = 0;
constexpr double source_phase = 172;  // deg
constexpr double window_lead = 0.05e-9;
constexpr double window_span = 0.2e-9;
constexpr double buffer_allowance = 0.1e-9;

// A largest step of 5 ps left about 0.1 fC of charge noise a run. At 2 ps
// the charge lies within 0.01 fC of a 0.5 ps run.
constexpr double largest_step = 2e-12;

// Phase search
constexpr double phase_tolerance = 0.25e-12;
constexpr double first_step_least = 2e-12;
constexpr double first_step_limit = 40e-12;
constexpr int run_limit = 10;

// A weaker pump turns the same charge noise into more phase: at 32 uA and a
// 2 ps step the zero wandered by about 0.6 ps and the search did not settle
// in 8 runs. Below 64 uA the runs take half the step, and the search stops at
// the charge that 0.25 ps holds at 64 uA.
double largest_step_at(int code) { return code < 64 ? largest_step / 2 : largest_step; }
double phase_tolerance_at(int code) { return phase_tolerance * std::max(1.0, 64.0 / std::max(code, 1)); }
constexpr double slope_per_code = 2e-6;  // C/s a code, the net charge's slope at tt for a first guess

std::string first_word(const std::string& line) {
    std::string word;
    std::istringstream(line) >> word;
    for (auto& letter : word) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return word;
}

double source_start(double vdd) { return vdd / 2 * (1 + std::sin(source_phase * M_PI / 180)); }

// The deck without its title line and .end, in two forms. The operating
// point holds sources that keep up and dn low in place of the PFD, because
// the PFD's dynamic state has no operating point of its own. The charge run
// leaves the filter out: with vctrl held, it only leaks, and the leakage is
// measured in the operating points.
struct DeckText {
    std::string transient;
    std::string operating_point;
};

DeckText deck_text(double vdd) {
    std::istringstream deck(read_file(deck_path));
    std::string line;
    DeckText text;
    std::getline(deck, line);
    bool pfd = false, filter = false;
    while (std::getline(deck, line)) {
        const std::string word = first_word(line);
        if (word == ".end") break;
        if (word == "xpfd") {
            text.operating_point +=
                "Vstub_up stub_up 0 0\nRstub_up stub_up up 1k\nVstub_dn stub_dn 0 0\nRstub_dn stub_dn dn 1k\n"
                "Vstub_upb stub_upb 0 {vdd}\nRstub_upb stub_upb upb 1k\n"
                "Vstub_dnb stub_dnb 0 {vdd}\nRstub_dnb stub_dnb dnb 1k\n";
            text.transient += line + "\n";
            pfd = true;
        } else if (word == "xfilter") {
            text.operating_point += line + "\n";
            filter = true;
        } else {
            text.transient += line + "\n";
            text.operating_point += line + "\n";
        }
    }
    std::ostringstream sources;
    sources.precision(12);
    sources << "Vref_source ref_source 0 " << source_start(vdd) << "\nVfb_source fb_source 0 " << source_start(vdd)
            << "\n";
    text.operating_point += sources.str();
    if (!pfd || !filter || text.transient.find("Vhold") == std::string::npos ||
        text.transient.find("leak_sense") == std::string::npos)
        throw std::runtime_error(std::string(deck_path) + " lacks the PFD, the filter, Vhold or the leakage sense");
    return text;
}

// The reference sine after `delay`, whose falling midpoint, and the rising
// edge after the buffer, come 8 deg later. A sine has no corners, where a
// PWL source stalled these models.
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
// balance before the first edge.
std::string initial_conditions(const std::map<std::string, double>& voltages) {
    std::ostringstream text;
    text.precision(12);
    const auto supply = voltages.find("vdd");
    if (supply == voltages.end()) throw std::runtime_error("the operating point has no vdd");
    text << ".ic v(xpfd.yup)=" << supply->second << " v(xpfd.ydn)=" << supply->second << "\n";
    for (const auto& [node, voltage] : voltages) {
        if (node.rfind("xpfd.", 0) == 0 || node.rfind("xfilter.", 0) == 0 || node.rfind("stub_", 0) == 0 ||
            node == "up" || node == "upb" || node == "dn" || node == "dnb" || node == "leak_sense")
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

// The first operating point that converges, trying each set of guesses in
// turn. With the pump on, a point also has to be balanced: the amplifier
// must hold the dummy node within `balance_limit` of vctrl. At ss seed 13's
// guesses from the nominal point and from none ended in a second DC
// solution, with the bias core at several times its current and the
// amplifier at its rail 190 mV off balance. Starting the dummy node at vctrl
// and the source bias at vdd/2 found the balanced one.
constexpr double balance_limit = 0.05;

std::map<std::string, double> first_operating_point(const Setting& setting, const std::string& name,
                                                    const std::string& circuit,
                                                    const std::vector<std::string>& guess_sets,
                                                    double control = -1) {
    for (std::size_t attempt = 0;; ++attempt) {
        const std::string folder = attempt == 0 ? name : name + "_try" + std::to_string(attempt + 1);
        try {
            auto voltages = run_operating_point(setting, folder, circuit + guess_sets[attempt]);
            if (control >= 0) {
                const auto dummy = voltages.find("xpump.dummy");
                if (dummy == voltages.end()) throw std::runtime_error("no dummy node in " + folder);
                if (std::fabs(dummy->second - control) > balance_limit)
                    throw std::runtime_error("the operating point in " + folder + " holds the dummy node " +
                                             std::to_string((dummy->second - control) * 1e3) + " mV off vctrl");
            }
            return voltages;
        } catch (const std::runtime_error& error) {
            if (attempt + 1 == guess_sets.size()) throw;
            progress(std::string(error.what()) + "; trying other starting guesses");
        }
    }
}

// Net charge a cycle at each requested phase, one transient each
class ChargeRun {
public:
    ChargeRun(const Setting& drawn, const std::string& body, const Point& point, const std::string& start)
        : drawn_(drawn), body_(body), point_(point), start_(start) {}

    std::vector<ChargePoint> operator()(const std::vector<double>& phases) {
        std::vector<ChargePoint> points;
        for (const double phase : phases) points.push_back(cycle(phase));
        return points;
    }

    int runs() const { return runs_; }

private:
    // One reference cycle in a run of its own, so that every point starts alike
    ChargePoint cycle(double phase) {
        const std::string name = point_.tag() + "_run" + std::to_string(++runs_);

        // Shift fb by the drivers' skew seen in the last run, about 0.5 ps
        const double shift = phase + skew_;
        const double lead = std::max(0.0, -shift);
        const std::string stimulus = static_lines(point_, true) + sine_source("ref_source", source_delay + lead) +
                                     sine_source("fb_source", source_delay + lead + shift) + start_;
        Transient run;
        const double crossing = source_delay + lead + reference_period * (180 - source_phase) / 360;
        run.stop = crossing + window_span - window_lead + buffer_allowance;
        run.max_step = largest_step_at(point_.code);
        run.before = "option noopiter";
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

    const Setting& drawn_;
    const std::string& body_;
    Point point_;
    std::string start_;
    int runs_ = 0;
    double skew_ = 0;
};

// Static phase error over the seeds, control voltages and the pump codes at
// the bound table's edges
int mismatch_bench(const Setting& setting) {
    const double sigma = corner_parameter("vth_sigma");
    const std::string netlist = read_file(setting.netlist);
    const DeckText deck = deck_text(setting.vdd);
    const std::vector<double> controls = {0.15, setting.vdd / 2, setting.vdd - 0.15};

    // Codes the loop reaches
    const std::vector<int> codes = bound_pump_codes(model::parse_bounds_include(read_file(bounds_path)));
    std::string listed;
    for (const int code : codes) listed += " " + std::to_string(code);
    progress("pump codes at the bounds of " + std::string(bounds_path) + ":" + listed);

    // Leakage has its row only at wire_scale 1
    const bool leakage_runs = std::fabs(setting.wire_scale - 2) > 1e-9;

    // Each point without mismatch: its operating points as starting guesses
    // for the drawn ones, and its zero and slope as the search's start
    struct Nominal {
        std::map<std::string, double> on, off;
        ChargeZero zero;
    };
    std::map<std::pair<double, int>, Nominal> nominal;
    std::vector<double> nominal_errors;
    for (const double control : controls) {
        for (const int code : codes) {
            const Point point{0, code, control};
            Nominal& entry = nominal[{control, code}];
            entry.on = first_operating_point(setting, point.tag() + "_nominal_on",
                                             deck.operating_point + static_lines(point, true), {""}, control);
            if (leakage_runs)
                entry.off = first_operating_point(setting, point.tag() + "_nominal_off",
                                                  deck.operating_point + static_lines(point, false),
                                                  {guesses(entry.on), ""});
            ChargeRun run(setting, deck.transient, point, initial_conditions(entry.on));
            entry.zero = find_charge_zero(std::ref(run), 0, slope_per_code * code, phase_tolerance_at(code), run_limit,
                                          first_step_least, first_step_limit);
            nominal_errors.push_back(entry.zero.phase);
            progress(point.tag() + ": static phase error without mismatch " + std::to_string(entry.zero.phase * 1e12) +
                     " ps after " + std::to_string(run.runs()) + " runs");
        }
    }

    std::vector<double> errors, leakages;
    std::vector<Point> points;
    int runs = 0;
    std::ofstream table(setting.dir + "/static_phase_error.csv");
    table << "seed,icp,vctrl_v,spe_ps,slope_ua,runs,leak_na\n";
    for (unsigned seed = first_seed; seed <= last_seed; ++seed) {
        // Draw this seed's netlist
        Setting drawn = setting;
        drawn.netlist = setting.dir + "/netlist_seed" + std::to_string(seed) + ".spice";
        {
            std::ofstream file(drawn.netlist);
            file << with_mismatch(netlist, drawn_blocks, seed, sigma);
            if (!file) throw std::runtime_error("cannot write " + drawn.netlist);
        }

        for (const double control : controls) {
            // The codes in turn, each starting from the last one's charge
            // offset, because the offset is mostly a fixed charge
            std::map<std::string, double> last_on;
            const Nominal* previous = nullptr;
            ChargeZero previous_zero;
            for (const int code : codes) {
                const Point point{seed, code, control};
                const Nominal& reference = nominal.at({control, code});

                // Each operating point starts from a guess, because alone they
                // did not converge for every seed and control voltage
                auto balanced = reference.on;
                balanced["xpump.dummy"] = control;
                balanced["xpump.vbp"] = setting.vdd / 2;
                std::vector<std::string> guess_sets = {guesses(reference.on)};
                if (!last_on.empty()) guess_sets.push_back(guesses(last_on));
                guess_sets.push_back(guesses(balanced));
                guess_sets.push_back("");
                const auto on = first_operating_point(drawn, point.tag() + "_on",
                                                      deck.operating_point + static_lines(point, true), guess_sets,
                                                      control);
                last_on = on;
                double leakage = 0;
                if (leakage_runs) {
                    const auto off = first_operating_point(drawn, point.tag() + "_off",
                                                           deck.operating_point + static_lines(point, false),
                                                           {guesses(on), guesses(reference.off), ""});
                    const auto found = off.find("leak_sense");
                    if (found == off.end()) throw std::runtime_error("no leakage sense in " + point.tag() + "_off");
                    leakage = found->second * 1e-6;
                    leakages.push_back(leakage);
                }

                // Search the phase of zero net charge
                double start = reference.zero.phase, slope = reference.zero.slope;
                if (previous) {
                    slope = reference.zero.slope * previous_zero.slope / previous->zero.slope;
                    start += (previous_zero.phase - previous->zero.phase) * previous_zero.slope / slope;
                }
                ChargeRun run(drawn, deck.transient, point, initial_conditions(on));
                const ChargeZero zero =
                    find_charge_zero(std::ref(run), start, slope, phase_tolerance_at(code), run_limit, first_step_least,
                                     first_step_limit);
                previous = &reference;
                previous_zero = zero;
                runs += run.runs();

                errors.push_back(zero.phase);
                points.push_back(point);
                table << seed << "," << code << "," << control << "," << zero.phase * 1e12 << "," << zero.slope * 1e6
                      << "," << run.runs() << "," << leakage * 1e9 << "\n";
                table.flush();
                progress(point.tag() + ": static phase error " + std::to_string(zero.phase * 1e12) + " ps after " +
                         std::to_string(run.runs()) + " runs" +
                         (leakage_runs ? ", leakage " + std::to_string(leakage * 1e9) + " nA" : "") + ", " +
                         std::to_string(cpu_seconds()) + " CPU s so far");
            }
        }
    }

    // The worst point, with its sign
    std::size_t worst = 0;
    for (std::size_t index = 0; index < errors.size(); ++index)
        if (std::fabs(errors[index]) > std::fabs(errors[worst])) worst = index;
    if (signed_worst(errors) != errors[worst]) throw std::runtime_error("the worst point was not found");
    const Spread spread = spread_of(errors);
    figure("spe_max_ps", std::fabs(errors[worst]) * 1e12);
    figure("spe_worst_code", points[worst].code);
    figure("spe_worst_seed", points[worst].seed);
    figure("spe_worst_vctrl_v", points[worst].control);
    figure("spe_mean_ps", spread.mean * 1e12);
    figure("spe_sigma_ps", spread.sigma * 1e12);
    figure("spe_nominal_max_ps", std::fabs(signed_worst(nominal_errors)) * 1e12);
    figure("pump_codes", codes.size());
    figure("charge_runs", runs);
    if (leakage_runs) figure("leak_max_na", std::fabs(signed_worst(leakages)) * 1e9);
    figure("cpu_s", cpu_seconds());
    return 0;
}

const Registration registration("mismatch", mismatch_bench);

}  // namespace

}  // namespace pll
