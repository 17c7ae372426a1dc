// Comparator offset and trim search
#include "comparator_trim.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace pll {

namespace {

void need_finite(const std::vector<double>& values, std::size_t least, const char* what) {
    if (values.size() < least)
        throw std::runtime_error(std::string(what) + " needs at least " + std::to_string(least) + " values");
    for (const double value : values)
        if (!std::isfinite(value)) throw std::runtime_error(std::string(what) + " got a value that is not finite");
}

}  // namespace

bool comparator_level(double value, double vdd) {
    if (!std::isfinite(value) || !std::isfinite(vdd) || vdd <= 0)
        throw std::runtime_error("comparator output or supply is not a finite number");
    if (value > 0.8 * vdd) return true;
    if (value < 0.2 * vdd) return false;
    throw std::runtime_error("comparator output " + std::to_string(value) + " V is unresolved");
}

bool latched_decision(double output, double op, double on, double vdd) {
    if (!std::isfinite(op) || !std::isfinite(on))
        throw std::runtime_error("comparator latch nodes are not finite numbers");
    const bool high = comparator_level(output, vdd);
    if (!(std::fabs(op - on) > 0.5 * vdd)) throw std::runtime_error("comparator latch has not resolved");
    if (high != (op < on)) throw std::runtime_error("comparator output disagrees with its latch");
    return high;
}

double trip_point(const std::function<bool(double)>& decide, double low, double high, int count) {
    if (!std::isfinite(low) || !std::isfinite(high) || !(low < high) || count < 1)
        throw std::runtime_error("trip point needs a finite bracket low < high and at least one bisection");

    // Check the bracket
    if (decide(low)) throw std::runtime_error("decision is high at the low end " + std::to_string(low) + " V");
    if (!decide(high)) throw std::runtime_error("decision is low at the high end " + std::to_string(high) + " V");

    // Halve it by count
    for (int step = 0; step < count; ++step) {
        const double middle = 0.5 * (low + high);
        if (decide(middle))
            high = middle;
        else
            low = middle;
    }
    return 0.5 * (low + high);
}

TrimSearch search_trim(const std::function<bool(int)>& high_at_code) {
    TrimSearch search;
    auto compare = [&](int code) {
        ++search.compares;
        return high_at_code(code);
    };

    // Walk down while high, up while low
    if (compare(trim_middle)) {
        for (int code = trim_middle - 1; code >= 0; --code) {
            if (!compare(code)) {
                search.code = code + 1;
                return search;
            }
        }
        search.code = 0;
    } else {
        for (int code = trim_middle + 1; code < trim_codes; ++code) {
            if (compare(code)) {
                search.code = code;
                return search;
            }
        }
        search.code = trim_codes - 1;
    }
    search.saturated = true;
    return search;
}

double offset_sigma(const std::vector<double>& values) {
    need_finite(values, 2, "sample sigma");
    double mean = 0;
    for (const double value : values) mean += value;
    mean /= values.size();
    double sum = 0;
    for (const double value : values) sum += (value - mean) * (value - mean);
    return std::sqrt(sum / (values.size() - 1));
}

double worst_magnitude(const std::vector<double>& values) {
    need_finite(values, 1, "largest magnitude");
    double largest = 0;
    for (const double value : values) largest = std::fmax(largest, std::fabs(value));
    return largest;
}

double search_step_move_pct(double residual) {
    if (!std::isfinite(residual)) throw std::runtime_error("residual offset is not finite");
    return 0.06 * 5e9 * std::fabs(residual) / 4e9 * 100;
}

}  // namespace pll
