// Codes of the bound table that a bench runs at
#include "bound_codes.hpp"

#include <algorithm>
#include <stdexcept>
#include <string>

namespace pll {

BoundCode weakest_bound_code(const model::BoundTable& table, int band) {
    if (band < 0 || band > 15) throw std::runtime_error("band " + std::to_string(band) + " is outside 0 to 15");
    BoundCode code;
    code.speed_class = band / 4;

    // Take the set with the least pump current
    bool found = false;
    for (int zeta = 0; zeta < model::damping_codes; ++zeta) {
        const model::Bound& bound = table[static_cast<std::size_t>(zeta)][static_cast<std::size_t>(code.speed_class)];
        if (bound.empty()) continue;
        if (!found || bound.icp16_min < code.icp16) {
            code.zeta = zeta;
            code.icp16 = bound.icp16_min;
            code.gain = bound.gain_min;
            found = true;
        }
    }
    if (!found)
        throw std::runtime_error("every bound set of speed class " + std::to_string(code.speed_class) + " is empty");
    return code;
}

int largest_bound_gain(const model::BoundTable& table) {
    int largest = -1;
    for (const auto& row : table.sets)
        for (const auto& bound : row)
            if (!bound.empty()) largest = std::max(largest, bound.gain_max);
    if (largest < 0) throw std::runtime_error("every bound set is empty");
    return largest;
}

}  // namespace pll
