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

// Steps of a DAC sampled at some of its codes, judged at every pair of
// samples on adjacent codes. The LSB is the mean step from the first sample
// to the last.
struct SampledSteps {
    DacLinearity linearity;              // over the adjacent pairs only
    double largest_relative_step = 0;    // largest adjacent step over the value below it
};

// Throws on unequal lengths, codes that do not rise, fewer than two adjacent
// pairs, a value that is not finite, a transfer whose last sample is not
// above its first, or a relative step taken from a value that is not positive.
SampledSteps sampled_steps(const std::vector<int>& codes, const std::vector<double>& values);

// Settles each point where the two sweeps part by a third run of the same
// points: the value of whichever sweep the third agrees with. Throws as
// agreed_sweep does, on a third of another length, or where the third agrees
// with neither.
std::vector<double> settled_sweep(const std::vector<double>& up, const std::vector<double>& down,
                                  const std::vector<double>& third, double tolerance);

// Whether two runs of the same DC sweep, one up and one down (given in the
// order of the first), agree at every point within `tolerance`. The
// operating-point search can stop short of a solution at some points, and
// the two directions do not stop alike. Throws on unequal lengths, a value
// that is not finite, or a tolerance that is not positive.
bool sweeps_agree(const std::vector<double>& first, const std::vector<double>& second, double tolerance);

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

// Least and largest share of a current against its value without mismatch.
struct ShareRange {
    double low = 0, high = 0;
};

// The least of `lowest` and the largest of `highest`, one entry a chain.
// Throws on empty or unequal lists, a share that is not a positive finite
// number, or a chain whose lowest lies above its highest.
ShareRange share_range(const std::vector<double>& lowest, const std::vector<double>& highest);

}  // namespace pll
