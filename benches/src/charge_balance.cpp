// Pump charge balance
#include "charge_balance.hpp"

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <stdexcept>
#include <string>

namespace pll {

namespace {

void need_finite(double value, const std::string& what) {
    if (!std::isfinite(value)) throw std::runtime_error(what + " is not a finite number");
}

}  // namespace

double net_charge(const Trace& current, double start, double stop) {
    const auto& time = current.time;
    const auto& value = current.value;
    if (time.size() < 2 || time.size() != value.size())
        throw std::runtime_error("trace " + current.name + " is too short or has unequal columns");
    if (!(stop > start)) throw std::runtime_error("empty charge window on " + current.name);
    if (start < time.front() || stop > time.back())
        throw std::runtime_error("charge window reaches outside trace " + current.name);

    // Integrate, cutting the first and last intervals at the window's ends
    auto at = [&](std::size_t index, double instant) {
        const double span = time[index + 1] - time[index];
        const double weight = span > 0 ? (instant - time[index]) / span : 0;
        return value[index] + weight * (value[index + 1] - value[index]);
    };
    double charge = 0;
    for (std::size_t index = 0; index + 1 < time.size(); ++index) {
        const double left = std::max(time[index], start);
        const double right = std::min(time[index + 1], stop);
        if (right <= left) continue;
        need_finite(value[index], "a sample of " + current.name);
        need_finite(value[index + 1], "a sample of " + current.name);
        charge += 0.5 * (at(index, left) + at(index, right)) * (right - left);
    }
    need_finite(charge, "the charge of " + current.name);
    return charge;
}

std::vector<ChargePoint> cycle_charges(const Trace& current, const std::vector<double>& reference_edges,
                                       const std::vector<double>& feedback_edges, double window, double lead) {
    if (!(window > 0) || !(lead >= 0) || !(lead < window))
        throw std::runtime_error("a charge window needs a positive length and a lead inside it");
    std::vector<ChargePoint> points;
    for (const double reference : reference_edges) {
        need_finite(reference, "a reference edge");
        int found = 0;
        double feedback = 0;
        for (const double edge : feedback_edges) {
            if (std::fabs(edge - reference) < window / 2) {
                ++found;
                feedback = edge;
            }
        }
        if (found != 1)
            throw std::runtime_error(std::to_string(found) + " feedback edges near the reference edge at " +
                                     std::to_string(reference * 1e9) + " ns, where one was expected");
        const double start = reference - lead;
        points.push_back({feedback - reference, net_charge(current, start, start + window)});
    }
    return points;
}

ChargeZero find_charge_zero(const ChargeEvaluation& evaluate, double first, double second, double tolerance,
                            int limit) {
    need_finite(first, "the first phase");
    need_finite(second, "the second phase");
    if (!(tolerance > 0) || limit < 2) throw std::runtime_error("the search needs a positive tolerance and two runs");

    // Two points to start from
    auto points = evaluate({first, second});
    if (points.size() != 2) throw std::runtime_error("the first evaluation did not return two points");
    ChargePoint older = points[0], newer = points[1];
    ChargeZero result;
    result.evaluations = 1;
    bool kept = false;

    // Step to the zero of the line through the pair
    for (;;) {
        need_finite(older.phase, "a phase");
        need_finite(older.charge, "a charge");
        need_finite(newer.phase, "a phase");
        need_finite(newer.charge, "a charge");
        const double slope = (newer.charge - older.charge) / (newer.phase - older.phase);
        if (!std::isfinite(slope) || slope == 0)
            throw std::runtime_error("the net charge does not change with phase, so it has no zero to find");
        const double estimate = newer.phase - newer.charge / slope;
        need_finite(estimate, "the phase estimate");
        if (std::fabs(estimate - newer.phase) <= tolerance) {
            result.phase = estimate;
            return result;
        }
        if (result.evaluations >= limit) {
            // Settle for the bracket's end of larger magnitude, which bounds the zero
            if (older.charge * newer.charge < 0) {
                result.phase = std::fabs(older.phase) > std::fabs(newer.phase) ? older.phase : newer.phase;
                result.bracketed = true;
                return result;
            }
            throw std::runtime_error("no zero of the net charge within " + std::to_string(limit) +
                                     " runs (last step " + std::to_string((estimate - newer.phase) * 1e12) + " ps)");
        }
        const auto next = evaluate({estimate});
        ++result.evaluations;
        if (next.size() != 1) throw std::runtime_error("an evaluation did not return one point");

        // Keep a pair that brackets the zero where there is one, because two
        // close points turn the simulator's charge noise into a wild slope.
        // An end kept twice in a row has its charge halved (Illinois), so
        // that a curved charge does not hold the search at one end.
        if (next[0].charge * newer.charge < 0 || next[0].charge * older.charge >= 0) {
            older = newer;
            kept = false;
        } else {
            if (kept) older.charge /= 2;
            kept = true;
        }
        newer = next[0];
    }
}

double signed_worst(const std::vector<double>& values) {
    if (values.empty()) throw std::runtime_error("no values to pick the largest from");
    double largest = 0;
    for (const double value : values) {
        need_finite(value, "a value");
        if (std::fabs(value) > std::fabs(largest)) largest = value;
    }
    return largest;
}

Spread spread_of(const std::vector<double>& values) {
    if (values.size() < 2) throw std::runtime_error("a spread needs two values or more");
    Spread result;
    for (const double value : values) {
        need_finite(value, "a value");
        result.mean += value;
    }
    result.mean /= values.size();
    double sum = 0;
    for (const double value : values) sum += (value - result.mean) * (value - result.mean);
    result.sigma = std::sqrt(sum / (values.size() - 1));
    return result;
}

}  // namespace pll
