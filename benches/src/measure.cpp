// Waveform measurements
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>
#include <utility>

namespace pll {

namespace {

// Interpolate a trace linearly at a time inside it
double interpolate(const Trace& trace, double time) {
    const auto upper = std::lower_bound(trace.time.begin(), trace.time.end(), time);
    const std::size_t i = static_cast<std::size_t>(upper - trace.time.begin());
    if (i == 0) return trace.value.front();
    const double t0 = trace.time[i - 1], t1 = trace.time[i];
    if (t1 == t0) return trace.value[i];
    return trace.value[i - 1] + (time - t0) / (t1 - t0) * (trace.value[i] - trace.value[i - 1]);
}

}  // namespace

std::vector<double> crossings(const Trace& trace, double level, double hysteresis, Edge edge) {
    if (trace.time.size() != trace.value.size() || trace.time.size() < 2)
        throw std::runtime_error("trace '" + trace.name + "' has too few points");
    const double sense = edge == Edge::rising ? 1.0 : -1.0;

    // Arm on the far side, fire on the crossing
    for (const double value : trace.value)
        if (!std::isfinite(value)) throw std::runtime_error("trace '" + trace.name + "' holds a value that is not finite");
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

PhaseRecord phase_errors(const std::vector<double>& reference_edges, const std::vector<double>& feedback_edges,
                         double start, double stop) {
    if (reference_edges.size() < 2) throw std::runtime_error("fewer than two reference edges");
    if (!(stop > start)) throw std::runtime_error("the run is empty");
    PhaseRecord record;

    // Centre a window of one reference period on each reference edge
    for (std::size_t k = 0; k < reference_edges.size(); ++k) {
        const double time = reference_edges[k];
        const double before = k > 0 ? time - reference_edges[k - 1] : reference_edges[1] - reference_edges[0];
        const double after = k + 1 < reference_edges.size() ? reference_edges[k + 1] - time : before;
        const double window_start = time - before / 2, window_stop = time + after / 2;
        if (window_start < start || window_stop > stop) continue;
        ++record.windows;

        // Count its feedback edges, and pair the one edge
        const auto first = std::lower_bound(feedback_edges.begin(), feedback_edges.end(), window_start);
        const auto last = std::lower_bound(feedback_edges.begin(), feedback_edges.end(), window_stop);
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

Settling judge_settling(const PhaseRecord& record, double lead, std::size_t cycles, double tolerance, double limit) {
    if (lead == 0 || !std::isfinite(lead)) throw std::runtime_error("a settling lead of zero");
    if (record.error.empty()) throw std::runtime_error("the settling run has no phase error");
    Settling verdict;
    verdict.lock = assess_lock(record, cycles, tolerance);
    verdict.first_error = record.error.front();
    const bool started_at_lead = std::fabs(verdict.first_error - lead) <= std::fabs(lead) / 2;
    verdict.pulled_in = started_at_lead && std::fabs(verdict.lock.mean_error) <= limit;
    verdict.locked = verdict.lock.locked && verdict.pulled_in;
    return verdict;
}

double mean_over(const Trace& trace, double start, double stop) {
    if (!(stop > start)) throw std::runtime_error("empty averaging window");
    if (trace.time.empty() || start < trace.time.front() || stop > trace.time.back())
        throw std::runtime_error("averaging window reaches outside trace '" + trace.name + "'");

    // Integrate by trapezoids between the window's ends
    double area = 0;
    double last_time = start;
    double last_value = interpolate(trace, start);
    for (std::size_t i = 0; i < trace.time.size(); ++i) {
        if (trace.time[i] <= start) continue;
        if (trace.time[i] >= stop) break;
        area += 0.5 * (last_value + trace.value[i]) * (trace.time[i] - last_time);
        last_time = trace.time[i];
        last_value = trace.value[i];
    }
    area += 0.5 * (last_value + interpolate(trace, stop)) * (stop - last_time);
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

BandEnds band_ends(const std::vector<double>& low, const std::vector<double>& high) {
    if (low.empty() || low.size() != high.size()) throw std::runtime_error("band ends need both ends of every band");
    BandEnds ends{INFINITY, -INFINITY};
    for (std::size_t k = 0; k < low.size(); ++k) {
        if (!std::isfinite(low[k]) || !std::isfinite(high[k]))
            throw std::runtime_error("band " + std::to_string(k) + " has an end that is not finite");
        ends.low = std::min(ends.low, low[k]);
        ends.high = std::max(ends.high, high[k]);
    }
    return ends;
}

double largest_magnitude(const std::vector<double>& values) {
    if (values.empty()) throw std::runtime_error("no value to take the largest of");
    double largest = 0;
    for (const double value : values) {
        if (!std::isfinite(value)) throw std::runtime_error("a value that is not finite");
        largest = std::max(largest, std::fabs(value));
    }
    return largest;
}

double oscillator_gain(double frequency_1, double control_1, double frequency_2, double control_2) {
    const double gain = (frequency_2 - frequency_1) / (control_2 - control_1);
    if (!std::isfinite(gain) || gain <= 0)
        throw std::runtime_error("the oscillator gain is not a finite positive number");
    return gain;
}

double supply_power(const Trace& source_current, double vdd, double start, double stop) {
    const double power = -vdd * mean_over(source_current, start, stop);
    if (!std::isfinite(power)) throw std::runtime_error("supply power is not finite");
    return power;
}

double edge_delay(const std::vector<double>& source_edges, const std::vector<double>& output_edges) {
    if (source_edges.empty()) throw std::runtime_error("no source edge");
    const auto after = std::lower_bound(output_edges.begin(), output_edges.end(), source_edges.front());
    if (after == output_edges.end()) throw std::runtime_error("no output edge after the source edge");
    return *after - source_edges.front();
}

InLock judge_in_lock(const PhaseRecord& record, const std::vector<double>& feedback_edges, double from,
                     double static_error, double tolerance, std::size_t cycles, double ratio, double target,
                     double frequency_tolerance) {
    InLock verdict;
    verdict.slips = record.slips;

    // Judge every error from the edge at `from` on
    for (std::size_t k = 0; k < record.error.size(); ++k) {
        if (record.reference_time[k] < from) continue;
        ++verdict.judged;
        verdict.largest_departure = std::max(verdict.largest_departure, std::fabs(record.error[k] - static_error));
    }

    // Take the fed-back frequency over the same stretch
    const auto first = std::lower_bound(feedback_edges.begin(), feedback_edges.end(), from);
    const std::vector<double> stretch(first, feedback_edges.end());
    verdict.frequency = stretch.size() >= 2 ? mean_frequency(stretch) * ratio : NAN;
    verdict.frequency_error = verdict.frequency / target - 1;
    verdict.locked = verdict.slips == 0 && record.windows > 0 && verdict.judged >= cycles &&
                     verdict.largest_departure <= tolerance && std::fabs(verdict.frequency_error) <= frequency_tolerance;
    return verdict;
}

double step_control_floor(double pump_current, double resistance, double step, double period) {
    for (const double value : {pump_current, resistance, std::fabs(step), period})
        if (!std::isfinite(value) || value <= 0) throw std::runtime_error("a control floor from a value that is not positive");
    return pump_current * resistance * std::fabs(step) / (4 * period);
}

StepResponse judge_phase_step(const PhaseRecord& record, const Trace& control, double from, double step_time,
                              double step, double period, std::size_t cycles, double control_floor) {
    if (step == 0) throw std::runtime_error("a phase step of zero");
    if (cycles == 0) throw std::runtime_error("no cycles to close the step in");
    StepResponse response;

    // Take the error before the step as the baseline
    std::size_t before = 0, after = 0;
    for (std::size_t k = 0; k < record.error.size(); ++k) {
        const double error = record.error[k];
        if (record.reference_time[k] >= from && record.reference_time[k] < step_time) {
            response.error_before += error;
            ++before;
        }
    }
    if (before == 0) throw std::runtime_error("no phase error between the loop closing and the step");
    response.error_before /= static_cast<double>(before);

    // Follow the departure after it
    for (std::size_t k = 0; k < record.error.size(); ++k) {
        if (record.reference_time[k] < step_time) continue;
        const double departure = record.error[k] - response.error_before;
        if (std::fabs(departure) > std::fabs(response.error_peak)) response.error_peak = departure;
        response.error_last = departure;
        ++after;
        if (response.cycles_to_half == 0 && after > 1 && std::fabs(departure) < std::fabs(step) / 2)
            response.cycles_to_half = after;
    }
    if (after < 3) throw std::runtime_error("fewer than three phase errors after the step");

    // Find the control's largest excursion, one reference period at a time
    const double baseline = mean_over(control, step_time - period, step_time);
    for (int k = 0; step_time + (k + 1) * period <= control.time.back() + 1e-6 * period; ++k) {
        const double start = step_time + k * period;
        const double move = mean_over(control, start, std::min(start + period, control.time.back())) - baseline;
        if (std::fabs(move) > std::fabs(response.control_move)) response.control_move = move;
    }
    const bool moved_right = (response.control_move > 0) == (step > 0) && response.control_move != 0;
    const bool caught_up = (response.error_peak > 0) == (step > 0) &&
                           std::fabs(response.error_last) < std::fabs(response.error_peak);
    response.right_sign = moved_right && caught_up;
    const bool halved = response.cycles_to_half != 0 && response.cycles_to_half <= cycles;
    response.closed = response.right_sign && halved && std::fabs(response.control_move) >= control_floor;
    return response;
}

PhaseRecord detrend(const PhaseRecord& record, double from, double until) {
    // Fit the line over the window
    double count = 0, sum_time = 0, sum_error = 0, sum_time2 = 0, sum_product = 0;
    for (std::size_t k = 0; k < record.error.size(); ++k) {
        const double time = record.reference_time[k], error = record.error[k];
        if (!std::isfinite(time) || !std::isfinite(error)) throw std::runtime_error("a phase error that is not finite");
        if (time < from || time >= until) continue;
        const double shifted = time - from;
        count += 1;
        sum_time += shifted;
        sum_error += error;
        sum_time2 += shifted * shifted;
        sum_product += shifted * error;
    }
    if (count < 3) throw std::runtime_error("fewer than three errors to fit a drift to");
    const double spread = count * sum_time2 - sum_time * sum_time;
    if (!(spread > 0)) throw std::runtime_error("the errors to fit a drift to share one time");
    const double slope = (count * sum_product - sum_time * sum_error) / spread;
    const double intercept = (sum_error - slope * sum_time) / count;

    // Take the line away from every error from `from` on
    PhaseRecord detrended;
    detrended.windows = record.windows;
    detrended.slips = record.slips;
    for (std::size_t k = 0; k < record.error.size(); ++k) {
        const double time = record.reference_time[k];
        if (time < from) continue;
        detrended.reference_time.push_back(time);
        detrended.error.push_back(record.error[k] - intercept - slope * (time - from));
    }
    return detrended;
}

int code_below(const std::function<double(int)>& frequency, double target, double low, double high) {
    if (!(low < target && target <= high)) throw std::runtime_error("the target lies outside the codes' frequencies");
    int lowest = 0, highest = 255;
    double f_lowest = low, f_highest = high;

    // Narrow the bracket [lowest, highest] with f(lowest) < target <= f(highest)
    auto take = [&](int code, double value) {
        if (!std::isfinite(value) || value <= f_lowest || value > f_highest)
            throw std::runtime_error("the frequency does not rise with the code at code " + std::to_string(code));
        if (value < target)
            lowest = code, f_lowest = value;
        else
            highest = code, f_highest = value;
    };
    while (highest - lowest > 1) {
        const double share = (target - f_lowest) / (f_highest - f_lowest);
        const int guess = std::clamp(lowest + static_cast<int>(std::lround(share * (highest - lowest))), lowest + 1,
                                     highest - 1);
        take(guess, frequency(guess));
        const int neighbour = lowest == guess ? guess + 1 : guess - 1;
        if (neighbour > lowest && neighbour < highest) take(neighbour, frequency(neighbour));
    }
    return lowest;
}

double largest_difference_pct(const std::vector<double>& first, const std::vector<double>& second, double step) {
    if (first.empty() || first.size() != second.size()) throw std::runtime_error("responses of unequal length");
    if (step == 0 || !std::isfinite(step)) throw std::runtime_error("a phase step of zero");
    double largest = 0;
    for (std::size_t k = 0; k < first.size(); ++k) {
        const double difference = std::fabs(first[k] - second[k]);
        if (!std::isfinite(difference)) throw std::runtime_error("a response value that is not finite");
        largest = std::max(largest, difference);
    }
    return 100.0 * largest / std::fabs(step);
}

ReferenceSpur reference_spur(const Trace& control, double start, double stop, double reference_hz,
                             double kvco_hz_per_v) {
    if (!(reference_hz > 0) || !std::isfinite(reference_hz))
        throw std::runtime_error("a reference frequency that is not positive");
    if (!(kvco_hz_per_v > 0) || !std::isfinite(kvco_hz_per_v))
        throw std::runtime_error("an oscillator gain that is not positive");
    if (control.time.size() < 2 || control.time.size() != control.value.size())
        throw std::runtime_error("trace '" + control.name + "' has too few points");
    for (const double value : control.value)
        if (!std::isfinite(value))
            throw std::runtime_error("trace '" + control.name + "' holds a value that is not finite");

    // Take the last whole periods of the window
    ReferenceSpur spur;
    const double span = (stop - start) * reference_hz;
    if (!std::isfinite(span) || span < 1 - 1e-6)
        throw std::runtime_error("the spur window holds less than one whole reference period");
    spur.periods = static_cast<std::size_t>(std::floor(span + 1e-6));
    const double first = stop - static_cast<double>(spur.periods) / reference_hz;
    if (first < control.time.front() || stop > control.time.back())
        throw std::runtime_error("the spur window reaches outside trace '" + control.name + "'");

    // Gather the window's samples, its ends interpolated
    std::vector<double> times{first}, values{interpolate(control, first)};
    for (std::size_t i = 0; i < control.time.size(); ++i) {
        if (control.time[i] <= first || control.time[i] >= stop) continue;
        times.push_back(control.time[i]);
        values.push_back(control.value[i]);
    }
    times.push_back(stop);
    values.push_back(interpolate(control, stop));

    // Fit a mean, a line and the reference component, each sample weighted by the trapezoid rule
    const double pi = 3.14159265358979323846;
    const double periods = static_cast<double>(spur.periods);
    double normal[4][5] = {};
    for (std::size_t i = 0; i < times.size(); ++i) {
        const double left = i > 0 ? times[i] - times[i - 1] : 0;
        const double right = i + 1 < times.size() ? times[i + 1] - times[i] : 0;
        const double weight = 0.5 * (left + right) * reference_hz;
        const double cycles = (times[i] - first) * reference_hz;
        const double basis[4] = {1, cycles / periods - 0.5, std::cos(2 * pi * cycles), std::sin(2 * pi * cycles)};
        for (int row = 0; row < 4; ++row) {
            for (int column = 0; column < 4; ++column) normal[row][column] += weight * basis[row] * basis[column];
            normal[row][4] += weight * basis[row] * values[i];
        }
    }

    // Solve the normal equations by elimination with partial pivoting
    for (int pivot = 0; pivot < 4; ++pivot) {
        int best = pivot;
        for (int row = pivot + 1; row < 4; ++row)
            if (std::fabs(normal[row][pivot]) > std::fabs(normal[best][pivot])) best = row;
        if (!(std::fabs(normal[best][pivot]) > 1e-12 * periods))
            throw std::runtime_error("the spur window's samples cannot separate the reference component");
        for (int column = 0; column < 5; ++column) std::swap(normal[pivot][column], normal[best][column]);
        for (int row = 0; row < 4; ++row) {
            if (row == pivot) continue;
            const double factor = normal[row][pivot] / normal[pivot][pivot];
            for (int column = pivot; column < 5; ++column) normal[row][column] -= factor * normal[pivot][column];
        }
    }
    const double cosine = normal[2][4] / normal[2][2];
    const double sine = normal[3][4] / normal[3][3];

    // Turn the ripple into sidebands
    spur.amplitude_v = std::hypot(cosine, sine);
    if (!(spur.amplitude_v > 0) || !std::isfinite(spur.amplitude_v))
        throw std::runtime_error("no ripple at the reference frequency in trace '" + control.name + "'");
    spur.index = kvco_hz_per_v * spur.amplitude_v / reference_hz;
    spur.dbc = 20 * std::log10(spur.index / 2);
    return spur;
}

PeriodSpread period_spread(const Trace& trace, double level, double hysteresis, double start, double stop,
                           std::size_t least) {
    if (!(stop > start)) throw std::runtime_error("empty period window");
    if (trace.time.empty() || start < trace.time.front() || stop > trace.time.back())
        throw std::runtime_error("period window reaches outside trace '" + trace.name + "'");
    if (least == 0) throw std::runtime_error("a period count of zero");

    // Take the rising edges inside the window
    auto edges = crossings(trace, level, hysteresis, Edge::rising);
    edges.erase(edges.begin(), std::lower_bound(edges.begin(), edges.end(), start));
    edges.erase(std::upper_bound(edges.begin(), edges.end(), stop), edges.end());
    if (edges.size() < least + 1)
        throw std::runtime_error("trace '" + trace.name + "' holds " + std::to_string(edges.size()) +
                                 " rising edges in its window, too few for " + std::to_string(least) + " periods");

    // Take each period and its extremes
    PeriodSpread spread;
    for (std::size_t k = 1; k < edges.size(); ++k) {
        spread.start.push_back(edges[k - 1]);
        spread.period.push_back(edges[k] - edges[k - 1]);
    }
    spread.mean = (edges.back() - edges.front()) / static_cast<double>(spread.period.size());
    spread.shortest = *std::min_element(spread.period.begin(), spread.period.end());
    spread.longest = *std::max_element(spread.period.begin(), spread.period.end());
    spread.peak_to_peak = spread.longest - spread.shortest;

    // Refuse a clock that starts late or stops early
    if (edges.front() - start > 2 * spread.mean || stop - edges.back() > 2 * spread.mean)
        throw std::runtime_error("trace '" + trace.name + "' has no edges near an end of its window");
    return spread;
}

PulseWidths pulse_widths(const Trace& trace, double level, double start, double stop) {
    if (!(stop > start)) throw std::runtime_error("empty pulse window");
    if (trace.time.size() != trace.value.size() || trace.time.size() < 2)
        throw std::runtime_error("trace '" + trace.name + "' has too few points");
    if (start < trace.time.front() || stop > trace.time.back())
        throw std::runtime_error("pulse window reaches outside trace '" + trace.name + "'");
    for (const double value : trace.value)
        if (!std::isfinite(value)) throw std::runtime_error("trace '" + trace.name + "' holds a value that is not finite");

    // Collect every crossing inside the window, each with its direction
    std::vector<double> times;
    std::vector<bool> rising;
    for (std::size_t i = 1; i < trace.time.size(); ++i) {
        const double before = trace.value[i - 1] - level;
        const double after = trace.value[i] - level;
        const bool up = before < 0 && after >= 0;
        const bool down = before >= 0 && after < 0;
        if (!up && !down) continue;
        const double time = trace.time[i - 1] + before / (before - after) * (trace.time[i] - trace.time[i - 1]);
        if (time < start || time > stop) continue;
        times.push_back(time);
        rising.push_back(up);
    }

    // Open at the first rise
    std::size_t first = 0;
    while (first < times.size() && !rising[first]) ++first;
    if (first == times.size()) throw std::runtime_error("trace '" + trace.name + "' never rises in its pulse window");

    // Take each time between neighbouring crossings
    PulseWidths widths;
    widths.opening = times[first];
    widths.shortest_high = widths.shortest_low = std::numeric_limits<double>::infinity();
    for (std::size_t k = first + 1; k < times.size(); ++k) {
        const double width = times[k] - times[k - 1];
        if (rising[k - 1]) {
            ++widths.highs;
            if (width < widths.shortest_high) widths.shortest_high = width;
        } else {
            ++widths.lows;
            if (width < widths.shortest_low) widths.shortest_low = width;
        }
        if (k == first + 1 || width < widths.shortest) {
            widths.shortest = width;
            widths.shortest_is_high = rising[k - 1];
            widths.shortest_at = times[k - 1];
        }
    }
    if (widths.highs == 0 || widths.lows == 0)
        throw std::runtime_error("trace '" + trace.name + "' holds no whole high and low time in its pulse window");
    return widths;
}

double offset_from_nearest_edge(const std::vector<double>& edges, double time) {
    if (edges.empty()) throw std::runtime_error("no edges to take an offset from");
    if (!std::isfinite(time)) throw std::runtime_error("an offset from an edge needs a finite time");
    const auto later = std::lower_bound(edges.begin(), edges.end(), time);
    if (later == edges.begin()) return time - *later;
    if (later == edges.end()) return time - edges.back();
    const double after = time - *(later - 1);
    const double before = time - *later;
    return after <= -before ? after : before;
}

}  // namespace pll

namespace pll {

DutyCycle duty_cycle(const Trace& trace, double level, double hysteresis, double start, double stop,
                     std::size_t least) {
    if (!(stop > start)) throw std::runtime_error("empty duty window");
    if (trace.time.empty() || start < trace.time.front() || stop > trace.time.back())
        throw std::runtime_error("duty window reaches outside trace '" + trace.name + "'");
    if (least == 0) throw std::runtime_error("a period count of zero");

    // Take the edges inside the window
    auto inside = [&](std::vector<double> edges) {
        edges.erase(edges.begin(), std::lower_bound(edges.begin(), edges.end(), start));
        edges.erase(std::upper_bound(edges.begin(), edges.end(), stop), edges.end());
        return edges;
    };
    const auto rising = inside(crossings(trace, level, hysteresis, Edge::rising));
    const auto falling = inside(crossings(trace, level, hysteresis, Edge::falling));

    // Read a clock held on one side of the level over the whole window as 0 or 100 %
    if (rising.empty() && falling.empty()) {
        const auto first = std::lower_bound(trace.time.begin(), trace.time.end(), start) - trace.time.begin();
        const auto last = std::upper_bound(trace.time.begin(), trace.time.end(), stop) - trace.time.begin();
        bool high = false, low = false;
        for (auto i = first; i < last; ++i) {
            if (!std::isfinite(trace.value[i]))
                throw std::runtime_error("trace '" + trace.name + "' holds a value that is not finite");
            (trace.value[i] > level ? high : low) = true;
        }
        if (high != low) {
            DutyCycle held;
            held.mean_pct = held.shortest_pct = held.longest_pct = high ? 100 : 0;
            return held;
        }
    }
    if (rising.size() < least + 1)
        throw std::runtime_error("trace '" + trace.name + "' holds " + std::to_string(rising.size()) +
                                 " rising edges in its duty window, too few for " + std::to_string(least) +
                                 " periods");

    // Pair each period with its falling edge
    DutyCycle duty;
    double high_total = 0;
    duty.shortest_pct = 100;
    duty.longest_pct = 0;
    for (std::size_t k = 1; k < rising.size(); ++k) {
        const auto first = std::upper_bound(falling.begin(), falling.end(), rising[k - 1]);
        const auto last = std::lower_bound(falling.begin(), falling.end(), rising[k]);
        if (last - first != 1)
            throw std::runtime_error("trace '" + trace.name + "' has " + std::to_string(last - first) +
                                     " falling edges in the period from " + std::to_string(rising[k - 1]) + " s");
        const double period = rising[k] - rising[k - 1];
        const double high = *first - rising[k - 1];
        high_total += high;
        duty.shortest_pct = std::min(duty.shortest_pct, 100 * high / period);
        duty.longest_pct = std::max(duty.longest_pct, 100 * high / period);
    }
    duty.periods = rising.size() - 1;
    const double span = rising.back() - rising.front();
    duty.mean_pct = 100 * high_total / span;

    // Refuse a clock that starts late or stops early
    const double mean_period = span / static_cast<double>(duty.periods);
    if (rising.front() - start > 2 * mean_period || stop - rising.back() > 2 * mean_period)
        throw std::runtime_error("trace '" + trace.name + "' has no edges near an end of its duty window");
    return duty;
}

DutyCycle tile_duty(const Trace& trace, double level, double hysteresis, double start, double stop,
                    std::size_t least) {
    if (!(stop > start)) throw std::runtime_error("empty duty window");
    if (trace.time.size() != trace.value.size() || trace.time.size() < 2 || start < trace.time.front() ||
        stop > trace.time.back())
        throw std::runtime_error("duty window reaches outside trace '" + trace.name + "'");
    for (const double value : trace.value)
        if (!std::isfinite(value)) throw std::runtime_error("trace '" + trace.name + "' holds a value that is not finite");

    // Count the whole periods
    auto rising = crossings(trace, level, hysteresis, Edge::rising);
    rising.erase(rising.begin(), std::lower_bound(rising.begin(), rising.end(), start));
    rising.erase(std::upper_bound(rising.begin(), rising.end(), stop), rising.end());
    if (least == 0) throw std::runtime_error("a period count of zero");
    if (rising.size() >= least + 1) return duty_cycle(trace, level, hysteresis, start, stop, least);

    // Weigh the time above the level, each sample interval by its midpoint
    double high = 0;
    for (std::size_t i = 1; i < trace.time.size(); ++i) {
        const double from = std::max(start, trace.time[i - 1]), to = std::min(stop, trace.time[i]);
        if (to <= from) continue;
        if (0.5 * (trace.value[i - 1] + trace.value[i]) > level) high += to - from;
    }
    DutyCycle stuck;
    stuck.mean_pct = stuck.shortest_pct = stuck.longest_pct = high > 0.5 * (stop - start) ? 100 : 0;
    return stuck;
}

Extremes extremes(const std::vector<double>& values) {
    if (values.empty()) throw std::runtime_error("no values to take the extremes of");
    Extremes found{values.front(), values.front()};
    for (const double value : values) {
        if (!std::isfinite(value)) throw std::runtime_error("a value that is not finite");
        found.least = std::min(found.least, value);
        found.greatest = std::max(found.greatest, value);
    }
    return found;
}

std::size_t seed_input(unsigned seed) {
    if (seed == 0) throw std::runtime_error("mismatch seeds start at 1");
    return seed % 2 == 1 ? 0 : 1;
}

}  // namespace pll
