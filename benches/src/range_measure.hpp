// Ring range under mismatch
#pragma once

#include <array>
#include <cstddef>
#include <optional>
#include <vector>

namespace pll {

// Runs of the range bench at each seed, in this order
enum class RangeRun { foot, top, slowest, fastest };
inline constexpr std::size_t range_run_count = 4;

// One seed's frequencies in Hz, by RangeRun. A run whose ring stood still
// holds no value. A seed whose operating point was not found is failed, and
// holds no value at all.
struct SeedRange {
    bool failed = false;
    std::array<std::optional<double>, range_run_count> frequency;
};

// Worst ends of the range over the seeds that ran. A stopped run is
// counted, and never taken as an extreme.
struct RangeFigures {
    double foot_max = 0;     // Hz, largest foot
    double top_min = 0;      // Hz, least top
    double slowest_max = 0;  // Hz, largest slowest state
    double fastest_min = 0;  // Hz, least fastest state
    int stopped_runs = 0;
    int failed_seeds = 0;
    int seeds = 0;           // seeds that ran
};

// Throws on no seeds, a frequency that is not finite and positive, a failed
// seed that holds a frequency, or a run with no value at any seed (every
// seed failed, or that run stopped at each seed that ran).
RangeFigures range_figures(const std::vector<SeedRange>& seeds);

}  // namespace pll
