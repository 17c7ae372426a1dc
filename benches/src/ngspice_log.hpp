// ngspice log readings
#pragma once

#include <map>
#include <string>

namespace pll {

// True when the run's log shows that ngspice found no DC operating point
// (gmin and source stepping failed) and started the run from its transient
// operating point, whose end need not be a DC solution. ngspice 45 notes it
// only as "Note: Transient op started". Throws when the log cannot be read
// or holds no "Circuit:" line, so is no ngspice log.
bool started_from_transient_operating_point(const std::string& log_path);

// Node voltages of the run's "Initial Transient Solution" table, by node
// name, with branch currents left out. Throws when the log cannot be read,
// holds no such table, or holds a line in it that is not a name and a
// finite number.
std::map<std::string, double> initial_transient_solution(const std::string& log_path);

}  // namespace pll
