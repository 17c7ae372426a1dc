// V-to-I converter measurements
#include "converter_measure.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace pll {

namespace {

void require_finite(const std::vector<double>& values, const char* what) {
    for (const double value : values)
        if (!std::isfinite(value)) throw std::runtime_error(std::string(what) + " holds a value that is not finite");
}

}  // namespace

DacLinearity dac_linearity(const std::vector<double>& values) {
    if (values.size() < 3) throw std::runtime_error("a DAC transfer needs at least three codes");
    require_finite(values, "the DAC transfer");

    DacLinearity result;
    result.lsb = (values.back() - values.front()) / static_cast<double>(values.size() - 1);
    if (!(result.lsb > 0)) throw std::runtime_error("the DAC transfer does not rise from its first to its last code");

    // Walk the steps
    result.largest_step_lsb = -INFINITY;
    result.smallest_step_lsb = INFINITY;
    result.worst_dnl_lsb = -1;
    for (std::size_t code = 0; code + 1 < values.size(); ++code) {
        const double step = (values[code + 1] - values[code]) / result.lsb;
        if (step > result.largest_step_lsb) result.largest_step_lsb = step;
        if (step < result.smallest_step_lsb) result.smallest_step_lsb = step;
        if (std::fabs(step - 1) > result.worst_dnl_lsb) {
            result.worst_dnl_lsb = std::fabs(step - 1);
            result.worst_code = code;
        }
    }
    return result;
}

SampledSteps sampled_steps(const std::vector<int>& codes, const std::vector<double>& values) {
    if (codes.size() != values.size()) throw std::runtime_error("sampled DAC: codes and values differ in length");
    require_finite(values, "the sampled DAC transfer");
    for (std::size_t index = 0; index + 1 < codes.size(); ++index)
        if (codes[index + 1] <= codes[index]) throw std::runtime_error("sampled DAC: the codes do not rise");
    if (codes.size() < 3) throw std::runtime_error("sampled DAC: fewer than three samples");

    SampledSteps result;
    auto& linearity = result.linearity;
    linearity.lsb = (values.back() - values.front()) / static_cast<double>(codes.back() - codes.front());
    if (!(linearity.lsb > 0)) throw std::runtime_error("sampled DAC: the transfer does not rise from its first to its last code");

    // Judge each pair of samples on adjacent codes
    linearity.largest_step_lsb = -INFINITY;
    linearity.smallest_step_lsb = INFINITY;
    linearity.worst_dnl_lsb = -1;
    result.largest_relative_step = -INFINITY;
    int pairs = 0;
    for (std::size_t index = 0; index + 1 < codes.size(); ++index) {
        if (codes[index + 1] != codes[index] + 1) continue;
        ++pairs;
        const double step = (values[index + 1] - values[index]) / linearity.lsb;
        linearity.largest_step_lsb = std::fmax(linearity.largest_step_lsb, step);
        linearity.smallest_step_lsb = std::fmin(linearity.smallest_step_lsb, step);
        if (std::fabs(step - 1) > linearity.worst_dnl_lsb) {
            linearity.worst_dnl_lsb = std::fabs(step - 1);
            linearity.worst_code = static_cast<std::size_t>(codes[index]);
        }
        if (!(values[index] > 0)) throw std::runtime_error("sampled DAC: a relative step needs positive values");
        result.largest_relative_step =
            std::fmax(result.largest_relative_step, (values[index + 1] - values[index]) / values[index]);
    }
    if (pairs < 2) throw std::runtime_error("sampled DAC: fewer than two pairs of adjacent codes");
    return result;
}

bool sweeps_agree(const std::vector<double>& first, const std::vector<double>& second, double tolerance) {
    if (first.size() != second.size()) throw std::runtime_error("the two sweeps differ in length");
    require_finite(first, "a sweep");
    require_finite(second, "a sweep");
    if (!(tolerance > 0)) throw std::runtime_error("the sweep tolerance must be positive");
    for (std::size_t point = 0; point < first.size(); ++point)
        if (std::fabs(first[point] - second[point]) > tolerance) return false;
    return true;
}

std::vector<double> settled_sweep(const std::vector<double>& up, const std::vector<double>& down,
                                  const std::vector<double>& third, double tolerance) {
    if (third.size() != up.size()) throw std::runtime_error("the third sweep differs in length");
    sweeps_agree(up, down, tolerance);
    require_finite(third, "the third sweep");
    std::vector<double> result = up;
    for (std::size_t point = 0; point < up.size(); ++point) {
        if (std::fabs(up[point] - down[point]) <= tolerance) continue;
        if (std::fabs(third[point] - up[point]) <= tolerance) continue;
        if (std::fabs(third[point] - down[point]) <= tolerance) {
            result[point] = down[point];
            continue;
        }
        char text[128];
        std::snprintf(text, sizeof text, "three sweeps disagree at point %zu (%.4g, %.4g, %.4g)", point, up[point],
                      down[point], third[point]);
        throw std::runtime_error(text);
    }
    return result;
}

SineFit fit_sine(const std::vector<double>& times, const std::vector<double>& values, double frequency) {
    if (times.size() != values.size()) throw std::runtime_error("sine fit: times and values differ in length");
    if (times.size() < 8) throw std::runtime_error("sine fit: fewer than eight points");
    require_finite(times, "sine fit times");
    require_finite(values, "sine fit values");
    if (!(frequency > 0) || !std::isfinite(frequency)) throw std::runtime_error("sine fit: bad frequency");
    if (!(times.back() - times.front() >= 0.5 / frequency))
        throw std::runtime_error("sine fit: the samples span less than half a period");

    // Solve the 3x3 normal equations for mean, sine and cosine
    const double omega = 2 * M_PI * frequency;
    double matrix[3][4] = {};
    for (std::size_t point = 0; point < times.size(); ++point) {
        const double basis[3] = {1, std::sin(omega * times[point]), std::cos(omega * times[point])};
        for (int row = 0; row < 3; ++row) {
            for (int column = 0; column < 3; ++column) matrix[row][column] += basis[row] * basis[column];
            matrix[row][3] += basis[row] * values[point];
        }
    }
    for (int pivot = 0; pivot < 3; ++pivot) {
        int best = pivot;
        for (int row = pivot + 1; row < 3; ++row)
            if (std::fabs(matrix[row][pivot]) > std::fabs(matrix[best][pivot])) best = row;
        for (int column = 0; column < 4; ++column) std::swap(matrix[pivot][column], matrix[best][column]);
        if (std::fabs(matrix[pivot][pivot]) < 1e-12 * times.size())
            throw std::runtime_error("sine fit: the samples cannot separate sine from cosine");
        for (int row = 0; row < 3; ++row) {
            if (row == pivot) continue;
            const double factor = matrix[row][pivot] / matrix[pivot][pivot];
            for (int column = pivot; column < 4; ++column) matrix[row][column] -= factor * matrix[pivot][column];
        }
    }
    SineFit fit;
    fit.mean = matrix[0][3] / matrix[0][0];
    fit.amplitude = std::hypot(matrix[1][3] / matrix[1][1], matrix[2][3] / matrix[2][2]);
    return fit;
}

CycleFrequencies cycle_frequencies(const std::vector<double>& edges) {
    if (edges.size() < 2) throw std::runtime_error("cycle frequencies need at least two edges");
    require_finite(edges, "the edge list");
    CycleFrequencies result;
    for (std::size_t edge = 0; edge + 1 < edges.size(); ++edge) {
        const double period = edges[edge + 1] - edges[edge];
        if (!(period > 0)) throw std::runtime_error("edges do not rise in time");
        result.time.push_back(0.5 * (edges[edge] + edges[edge + 1]));
        result.frequency.push_back(1 / period);
    }
    return result;
}

ShareRange share_range(const std::vector<double>& lowest, const std::vector<double>& highest) {
    if (lowest.empty() || lowest.size() != highest.size())
        throw std::runtime_error("share range needs one lowest and one highest share a chain");
    ShareRange range{lowest.front(), highest.front()};
    for (std::size_t chain = 0; chain < lowest.size(); ++chain) {
        // Refuse a chain that no seed reached, or a garbled share
        if (!(std::isfinite(lowest[chain]) && std::isfinite(highest[chain]) && lowest[chain] > 0 &&
              lowest[chain] <= highest[chain]))
            throw std::runtime_error("chain " + std::to_string(chain) + " has no valid share range");
        range.low = std::min(range.low, lowest[chain]);
        range.high = std::max(range.high, highest[chain]);
    }
    return range;
}

}  // namespace pll
