// Ring range under mismatch
#include "range_measure.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace pll {

RangeFigures range_figures(const std::vector<SeedRange>& seeds) {
    if (seeds.empty()) throw std::runtime_error("the range has no seeds to judge");
    RangeFigures figures;
    std::array<std::optional<double>, range_run_count> worst;
    const auto keep = [&worst](RangeRun run, double frequency, bool largest) {
        auto& held = worst[static_cast<std::size_t>(run)];
        held = !held ? frequency : largest ? std::max(*held, frequency) : std::min(*held, frequency);
    };

    for (std::size_t index = 0; index < seeds.size(); ++index) {
        const auto& seed = seeds[index];
        if (seed.failed) {
            for (const auto& frequency : seed.frequency)
                if (frequency)
                    throw std::runtime_error("seed entry " + std::to_string(index) + " failed but holds a frequency");
            ++figures.failed_seeds;
            continue;
        }
        ++figures.seeds;
        for (std::size_t run = 0; run < range_run_count; ++run) {
            const auto& frequency = seed.frequency[run];
            if (!frequency) {
                ++figures.stopped_runs;
                continue;
            }
            if (!std::isfinite(*frequency) || *frequency <= 0)
                throw std::runtime_error("seed entry " + std::to_string(index) + ", run " + std::to_string(run + 1) +
                                         ": frequency " + std::to_string(*frequency) + " is not finite and positive");
            const auto kind = static_cast<RangeRun>(run);
            keep(kind, *frequency, kind == RangeRun::foot || kind == RangeRun::slowest);
        }
    }

    // Refuse a figure that no seed gave a value
    const char* names[] = {"foot", "top", "slowest", "fastest"};
    for (std::size_t run = 0; run < range_run_count; ++run)
        if (!worst[run])
            throw std::runtime_error(std::string("the ") + names[run] + " run has no frequency at any seed: " +
                                     std::to_string(figures.failed_seeds) + " failed, " +
                                     std::to_string(figures.stopped_runs) + " stopped runs");
    figures.foot_max = *worst[static_cast<std::size_t>(RangeRun::foot)];
    figures.top_min = *worst[static_cast<std::size_t>(RangeRun::top)];
    figures.slowest_max = *worst[static_cast<std::size_t>(RangeRun::slowest)];
    figures.fastest_min = *worst[static_cast<std::size_t>(RangeRun::fastest)];
    return figures;
}

}  // namespace pll
