// V-to-I converter measurements
#pragma once

#include <cstddef>
#include <vector>

namespace pll {

// Steps of a DAC's transfer, from the values at codes 0, 1, 2 and up.
struct DacLinearity {
    double lsb = 0;                 // mean step, (last - first) / (count - 1)
    double largest_step_lsb = 0;    // largest step, in LSB
    double smallest_step_lsb = 0;   // smallest step, in LSB (below 0: not monotonic)
    double worst_dnl_lsb = 0;       // largest |step / lsb - 1|
    std::size_t worst_code = 0;     // code below the step with the worst DNL
};

// Throws on fewer than three values, a value that is not finite, or a
// transfer whose last value is not above its first.
DacLinearity dac_linearity(const std::vector<double>& values);

// The whole transfer of a binary DAC from its value at code 0 and its value
// with each bit alone set (bit 0 first), by superposition of the bit
// weights. Throws on no bits, more than 16, or a value that is not finite.
std::vector<double> transfer_from_bits(double zero, const std::vector<double>& single_bits);

// Largest step between adjacent codes as a share of the value below it,
// (values[k+1] - values[k]) / values[k]. Throws on fewer than two values, a
// value that is not finite, or a value that is not positive.
double largest_relative_step(const std::vector<double>& values);

// Least-squares fit of mean + a sin(2 pi f t) + b cos(2 pi f t) at a known
// frequency f.
struct SineFit {
    double mean = 0;
    double amplitude = 0;  // sqrt(a^2 + b^2)
};

// Throws on unequal lengths, fewer than eight points, a value that is not
// finite, or samples that span less than half a period.
SineFit fit_sine(const std::vector<double>& times, const std::vector<double>& values, double frequency);

// Frequency of each cycle between rising edges, placed at the cycle's middle.
struct CycleFrequencies {
    std::vector<double> time;
    std::vector<double> frequency;
};

// Throws on fewer than two edges or edges that do not rise in time.
CycleFrequencies cycle_frequencies(const std::vector<double>& edges);

}  // namespace pll
