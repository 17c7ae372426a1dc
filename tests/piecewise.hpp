// Piecewise-linear test traces
#pragma once

#include <algorithm>
#include <cmath>
#include <string>
#include <utility>
#include <vector>

#include "trace.hpp"

namespace pll::testing {

// Samples the straight lines between (time, value) corners every `step` up to `stop`
inline Trace piecewise_trace(const std::string& name, const std::vector<std::pair<double, double>>& corners,
                             double step, double stop) {
    Trace trace{name, {}, {}};
    std::size_t segment = 0;
    const long samples = std::lround(stop / step);
    for (long i = 0; i <= samples; ++i) {
        const double time = stop * static_cast<double>(i) / static_cast<double>(samples);
        while (segment + 2 < corners.size() && corners[segment + 1].first <= time) ++segment;
        const auto& [t0, v0] = corners[segment];
        const auto& [t1, v1] = corners[segment + 1];
        trace.time.push_back(time);
        trace.value.push_back(t1 > t0 ? v0 + (v1 - v0) * std::min(1.0, std::max(0.0, (time - t0) / (t1 - t0))) : v1);
    }
    return trace;
}

}  // namespace pll::testing
