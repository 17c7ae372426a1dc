// Bench command parts
#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "fixture.hpp"
#include "spice.hpp"

namespace pll {

inline constexpr double target_frequency = 4e9;
inline constexpr int feedback_ratio = 16;
inline constexpr double reference_period = 4e-9;

// Prints one figure as "name = value" for the sign-off command.
void figure(const char* name, double value);

// Prints a progress line on standard error.
void progress(const std::string& text);

// Benches by name. A bench file registers itself with a static Registration.
using BenchFunction = std::function<int(const Setting&)>;
std::map<std::string, BenchFunction>& benches();

struct Registration {
    Registration(const std::string& name, BenchFunction function) { benches()[name] = std::move(function); }
};

// Oscillator frequency and vref at one set of codes
struct Oscillation {
    double frequency = 0;
    double vref = 0;
};

// Runs a transient of benches/oscillator.sp with `generated` (from
// oscillator_fixture) included ahead of it. The folder of the run that
// succeeded goes to `run_folder` when it is given.
std::vector<Trace> run_oscillator(const Setting& setting, const std::string& name, const std::string& generated,
                                  const Transient& transient, const std::vector<std::string>& vectors,
                                  std::string* run_folder = nullptr);

// Thrown when a run's ring holds fewer than four rising edges after
// settling. It carries the vref that the run measured.
class NoOscillation : public std::runtime_error {
public:
    NoOscillation(const std::string& what, double vref) : std::runtime_error(what), vref_(vref) {}
    double vref() const { return vref_; }

private:
    double vref_;
};

// Thrown when a run found no DC operating point, even with the bench aids
class NoOperatingPoint : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Runs the oscillator at the codes with vctrl `control_offset` volts above
// vref, and reuses a run already made at the same codes and netlist. A run
// lasts 6 ns, or about six periods past settling when `expected_frequency`
// (Hz) is given. A run that starts from ngspice's transient operating point
// is refused and run again with bench aids (node sets from the nearest
// converged codes of the same netlist, then other node shunts). With
// `aid_failed_operating_point`, a run whose transient operating point failed
// as well takes the same aids, where it would otherwise be run again with a
// shorter step. Throws NoOperatingPoint when every retry falls back too,
// and NoOscillation when the ring stands still.
Oscillation oscillate(const Setting& setting, const Codes& codes, double control_offset, const std::string& tag,
                      double expected_frequency = 0, bool aid_failed_operating_point = false);

}  // namespace pll
