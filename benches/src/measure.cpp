// Waveform measurements
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace pll {

std::vector<double> crossings(const Trace& trace, double level, double hysteresis, Edge edge) {
    if (trace.time.size() != trace.value.size() || trace.time.size() < 2)
        throw std::runtime_error("trace '" + trace.name + "' has too few points");
    const double sense = edge == Edge::rising ? 1.0 : -1.0;

    // Arm on the far side, fire on the crossing
    std::vector<double> times;
    bool armed = sense * (trace.value[0] - level) < -hysteresis;
    for (std::size_t i = 1; i < trace.time.size(); ++i) {
        const double before = sense * (trace.value[i - 1] - level);
        const double after = sense * (trace.value[i] - level);
        if (after < -hysteresis) armed = true;
        if (armed && before < 0 && after >= 0) {
            const double fraction = -before / (after - before);
            times.push_back(trace.time[i - 1] + fraction * (trace.time[i] - trace.time[i - 1]));
            armed = false;
        }
    }
    return times;
}

double mean_frequency(const std::vector<double>& edges) {
    if (edges.size() < 2) throw std::runtime_error("fewer than two edges: no frequency");
    const double span = edges.back() - edges.front();
    if (span <= 0) throw std::runtime_error("edges do not advance in time");
    return static_cast<double>(edges.size() - 1) / span;
}

PhaseRecord phase_errors(const std::vector<double>& reference_edges, const std::vector<double>& feedback_edges) {
    if (reference_edges.size() < 2) throw std::runtime_error("fewer than two reference edges");
    PhaseRecord record;
    if (feedback_edges.empty()) {
        record.slips = reference_edges.size() - 1;
        return record;
    }

    // Centre a window of one reference period on each reference edge
    for (std::size_t k = 0; k < reference_edges.size(); ++k) {
        const double time = reference_edges[k];
        const double before = k > 0 ? time - reference_edges[k - 1] : reference_edges[1] - reference_edges[0];
        const double after = k + 1 < reference_edges.size() ? reference_edges[k + 1] - time : before;
        const double start = time - before / 2, stop = time + after / 2;
        if (stop <= feedback_edges.front()) continue;
        if (start > feedback_edges.back()) break;

        // Count its feedback edges, and pair the nearest one
        const auto first = std::lower_bound(feedback_edges.begin(), feedback_edges.end(), start);
        const auto last = std::lower_bound(feedback_edges.begin(), feedback_edges.end(), stop);
        if (last - first != 1) {
            ++record.slips;
            continue;
        }
        record.reference_time.push_back(time);
        record.error.push_back(*first - time);
    }
    return record;
}

LockResult assess_lock(const PhaseRecord& record, std::size_t cycles, double tolerance) {
    if (cycles == 0 || record.error.size() < cycles)
        throw std::runtime_error("fewer paired cycles than the lock window needs");
    LockResult result;
    result.slips = record.slips;

    // Take the mean of the last cycles
    const auto begin = record.error.end() - static_cast<long>(cycles);
    double sum = 0;
    for (auto it = begin; it != record.error.end(); ++it) sum += *it;
    result.mean_error = sum / static_cast<double>(cycles);

    // Find the largest spread about it
    for (auto it = begin; it != record.error.end(); ++it)
        result.largest_spread = std::max(result.largest_spread, std::fabs(*it - result.mean_error));
    result.locked = result.slips == 0 && result.largest_spread <= tolerance;
    return result;
}

double mean_over(const Trace& trace, double start, double stop) {
    if (!(stop > start)) throw std::runtime_error("empty averaging window");
    if (trace.time.empty() || start < trace.time.front() || stop > trace.time.back())
        throw std::runtime_error("averaging window reaches outside trace '" + trace.name + "'");

    // Interpolate the trace at a time
    auto value_at = [&](double time) {
        const auto upper = std::lower_bound(trace.time.begin(), trace.time.end(), time);
        const std::size_t i = static_cast<std::size_t>(upper - trace.time.begin());
        if (i == 0) return trace.value.front();
        const double t0 = trace.time[i - 1], t1 = trace.time[i];
        if (t1 == t0) return trace.value[i];
        return trace.value[i - 1] + (time - t0) / (t1 - t0) * (trace.value[i] - trace.value[i - 1]);
    };

    // Integrate by trapezoids between the window's ends
    double area = 0;
    double last_time = start;
    double last_value = value_at(start);
    for (std::size_t i = 0; i < trace.time.size(); ++i) {
        if (trace.time[i] <= start) continue;
        if (trace.time[i] >= stop) break;
        area += 0.5 * (last_value + trace.value[i]) * (trace.time[i] - last_time);
        last_time = trace.time[i];
        last_value = trace.value[i];
    }
    area += 0.5 * (last_value + value_at(stop)) * (stop - last_time);
    return area / (stop - start);
}

double least_band_overlap_pct(const std::vector<double>& low, const std::vector<double>& high) {
    if (low.size() != high.size() || low.size() < 2)
        throw std::runtime_error("band overlap needs two or more bands with both ends");
    for (std::size_t k = 0; k < low.size(); ++k)
        if (!(high[k] > low[k])) throw std::runtime_error("band " + std::to_string(k) + " has no width");

    double least = INFINITY;
    for (std::size_t k = 0; k + 1 < low.size(); ++k) {
        const double overlap = std::min(high[k], high[k + 1]) - std::max(low[k], low[k + 1]);
        const double narrower = std::min(high[k] - low[k], high[k + 1] - low[k + 1]);
        least = std::min(least, 100.0 * overlap / narrower);
    }
    return least;
}

}  // namespace pll
