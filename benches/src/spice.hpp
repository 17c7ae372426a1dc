// ngspice runs
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "trace.hpp"

namespace pll {

// What the sign-off command hands a command bench: its folder, the corner's
// header (models, temperature, parameters) and the netlist of the cells.
struct Setting {
    std::string dir;
    std::string header;
    std::string netlist;
    std::string corner;
    std::string osdi;
    double vdd = 0;
    double wire_scale = 1;
};

// Reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER,
// SIGNOFF_VDD, SIGNOFF_WIRE_SCALE and PDK_ROOT. Throws when one is missing.
Setting setting_from_environment();

// Runs one ngspice job in a folder of its own below the bench's folder: the
// deck is the header, the netlist, the circuit text, and a control block that
// runs `analysis` and writes `vectors` to a table. The shell's `times` after
// the run goes to cpu.txt in the folder, so that the run's CPU time can be
// read back (children_seconds). Throws when ngspice fails, its log reports
// an error, or the table ends before `stop` (for a transient; pass 0 for
// other analyses).
// Files to write into the run folder beside the deck, by name
using RunFiles = std::map<std::string, std::string>;

std::vector<Trace> run_job(const Setting& setting, const std::string& name, const std::string& circuit,
                           const std::string& analysis, const std::vector<std::string>& vectors, double stop,
                           const RunFiles& files = {});

// The circuit of a plain deck file: every line after the title, without its
// control block and .end, for run_job and the runs below. Throws when the
// file cannot be read or holds no circuit.
// Whole text of a file; throws when it cannot be read
std::string read_file(const std::string& path);

std::string deck_circuit(const std::string& path);

// One transient: its end, its largest step, whether it skips the operating
// point, lines to run before it (save) and after it (rusage), whether a
// run that started from ngspice's transient operating point is refused, and
// whether one whose transient operating point failed as well is refused
// the same way rather than run again with a shorter step.
struct Transient {
    double stop = 0;
    double max_step = 0;
    bool use_initial_conditions = false;
    std::string before;
    std::string after;
    bool refuse_transient_operating_point = false;
    bool refuse_failed_operating_point = false;
};

// Thrown for a run that found no DC operating point and started from
// ngspice's transient operating point. It names the run's folder.
class OperatingPointFallback : public std::runtime_error {
public:
    explicit OperatingPointFallback(const std::string& folder)
        : std::runtime_error("the run in " + folder +
                             " found no DC operating point and started from ngspice's transient operating point"),
          folder_(folder) {}
    const std::string& folder() const { return folder_; }

private:
    std::string folder_;
};

// Runs a transient with run_job. These models sometimes stall a run at a
// step of 1e-23 s, at a time that moves with the smallest change of the
// deck, so a run that stalls is run again with half the largest step, up to
// twice, each attempt in a folder of its own; the third stall throws. Only
// the attempts made leave a cpu.txt in their folders. With
// refuse_transient_operating_point, an attempt that started from the
// transient operating point throws OperatingPointFallback at once, and with
// refuse_failed_operating_point so does an attempt that failed after
// starting one. The folder
// of the attempt that succeeded goes to `run_folder` when it is given.
std::vector<Trace> run_transient(const Setting& setting, const std::string& name, const std::string& circuit,
                                 const Transient& transient, const std::vector<std::string>& vectors,
                                 const RunFiles& files = {}, std::string* run_folder = nullptr);

// Runs one operating point in a folder of its own and returns every node
// voltage by name (device-internal nodes left out). Throws when ngspice fails,
// reports an error, or gives a value that is not a number.
std::map<std::string, double> run_operating_point(const Setting& setting, const std::string& name,
                                                  const std::string& circuit, const RunFiles& files = {});

// Lines for a static code word: one source per bit, each through 1 kOhm.
std::string code_word(const std::string& name, int bits, int value);

// Side-by-side ngspice runs allowed to this process: PLLBENCH_JOBS, 1 when
// unset. Under the sign-off, which runs several benches at once, a bench
// runs its ngspice jobs one at a time; make targets run alone set more.
// Throws on a value that is not a whole number from 1 to 64.
int ngspice_jobs();

// Runs a shell command that starts one ngspice, after waiting for one of
// the ngspice_jobs() slots, and returns its exit status.
int run_ngspice(const std::string& command);

// Writes the folder's .spiceinit: one thread, the kit's OSDI model, and
// control-script numbers of twelve digits, so that a deck's $&stop is not
// cut to six. Throws when it cannot be written.
void write_spiceinit(const std::string& folder, const std::string& osdi);

// CPU seconds used so far by this process and the jobs it waited for.
double cpu_seconds();

// CPU seconds used so far by the calling thread alone, for timing work in
// one thread while other threads wait on ngspice.
double thread_cpu_seconds();

}  // namespace pll
