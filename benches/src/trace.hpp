// Simulated traces
#pragma once

#include <string>
#include <vector>

namespace pll {

// One simulated signal on its own time axis.
struct Trace {
    std::string name;
    std::vector<double> time;
    std::vector<double> value;
};

// Reads a table written by ngspice's wrdata with wr_singlescale and
// wr_vecnames: a header line of names, then one row of numbers per time
// point, time first. Throws std::runtime_error on a missing file, an empty
// table, a short or garbled row, or time that runs backwards.
std::vector<Trace> read_table(const std::string& path);

// Returns the trace of that name, or throws when it is absent.
const Trace& find_trace(const std::vector<Trace>& traces, const std::string& name);

}  // namespace pll
