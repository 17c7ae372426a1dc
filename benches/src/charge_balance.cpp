// Pump charge balance
#include "charge_balance.hpp"

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <set>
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

ChargeZero find_charge_zero(const ChargeEvaluation& evaluate, double start, double slope_guess, double tolerance,
                            int limit, double least_step, double largest_step) {
    need_finite(start, "the first phase");
    if (!std::isfinite(slope_guess) || slope_guess == 0) throw std::runtime_error("the search needs a slope to start from");
    if (!(tolerance > 0) || !(least_step > 0) || !(largest_step >= least_step) || limit < 2)
        throw std::runtime_error("the search needs a positive tolerance, a first step range and two runs");
    ChargeZero result;
    auto run = [&](double phase) {
        const auto points = evaluate({phase});
        ++result.evaluations;
        if (points.size() != 1) throw std::runtime_error("an evaluation did not return one point");
        need_finite(points[0].phase, "a phase");
        need_finite(points[0].charge, "a charge");
        return points[0];
    };

    // First run, then one step along the guessed slope
    ChargePoint older = run(start);
    const double guess = -older.charge / slope_guess;
    const double step = std::copysign(std::clamp(std::fabs(guess), least_step, largest_step), guess);
    ChargePoint newer = run(older.phase + step);
    bool kept = false;

    // Step to the zero of the line through the pair
    for (;;) {
        const double slope = (newer.charge - older.charge) / (newer.phase - older.phase);
        if (!std::isfinite(slope) || slope == 0)
            throw std::runtime_error("the net charge does not change with phase, so it has no zero to find");
        const double estimate = newer.phase - newer.charge / slope;
        need_finite(estimate, "the phase estimate");
        if (std::fabs(estimate - newer.phase) <= tolerance || std::fabs(estimate - older.phase) <= tolerance) {
            result.phase = estimate;
            result.slope = slope;
            return result;
        }
        if (result.evaluations >= limit)
            throw std::runtime_error("the search did not converge to " + std::to_string(tolerance * 1e12) +
                                     " ps within " + std::to_string(limit) + " runs (last step " +
                                     std::to_string((estimate - newer.phase) * 1e12) + " ps)");
        const ChargePoint next = run(estimate);

        // Keep a pair that brackets the zero where there is one, because two
        // close points turn the simulator's charge noise into a wild slope.
        // An end kept twice in a row has its charge halved (Illinois), so
        // that a curved charge does not hold the search at one end.
        if (next.charge * newer.charge < 0 || next.charge * older.charge >= 0) {
            older = newer;
            kept = false;
        } else {
            if (kept) older.charge /= 2;
            kept = true;
        }
        newer = next;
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

std::vector<int> bound_pump_codes(const model::BoundTable& table) {
    std::set<int> codes;
    for (int zeta = 0; zeta < model::damping_codes; ++zeta)
        for (const model::Bound& bound : table.at(zeta)) {
            if (bound.empty()) continue;
            codes.insert(model::pump_code(bound.icp16_min, 16, table.pump_scale));
            codes.insert(model::pump_code(bound.icp16_max, 16, table.pump_scale));
            codes.insert(model::pump_code(bound.icp16_min, 8, table.pump_scale));
        }
    if (codes.empty()) throw std::runtime_error("the bound table has no non-empty set, so the loop reaches no pump code");
    return {codes.begin(), codes.end()};
}

}  // namespace pll
