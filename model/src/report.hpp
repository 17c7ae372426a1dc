// Model rows and cases at one corner
#pragma once

#include <functional>
#include <string>

#include "rows.hpp"

namespace pll::model {

using FigureSink = std::function<void(const std::string& name, double value)>;
using ProgressSink = std::function<void(const std::string& text)>;

// Prints every row and case figure of one corner: the linearised rows over
// the bound table, the jitter estimate, the passive crossings, and the
// event-driven cases run with `controller`. Throws when a case cannot run.
void report_corner(const Parameters& parameters, const BoundTable& table, Controller& controller,
                   const FigureSink& figure, const ProgressSink& progress);

// Start-up from reset on the whole table, and the time it takes to lock
void report_startup(const Parameters& parameters, const BoundTable& table, Controller& controller,
                    const FigureSink& figure, const ProgressSink& progress);

// The warming case: lock with the cold tuning, ramp to the hot tuning
void report_warming(const Parameters& cold, const Parameters& hot, const BoundTable& table, Controller& controller,
                    const FigureSink& figure, const ProgressSink& progress);

}  // namespace pll::model
