// Preset codes and control voltage
#include "preset.hpp"

#include <fstream>
#include <future>
#include <sstream>
#include <stdexcept>
#include <string>

#include "measure.hpp"

namespace pll {

namespace {

const int highest_band = 15;

}  // namespace

model::BoundTable read_bound_table() {
    const char* path = "rtl/pll_bounds.svh";
    std::ifstream file(path);
    if (!file) throw std::runtime_error(std::string("cannot read the bound table ") + path);
    std::stringstream text;
    text << file.rdbuf();
    return model::parse_bounds_include(text.str());
}

namespace {

// A band that holds the target, and the ends measured on the way
struct BandWalk {
    Codes codes;
    double low = 0;   // Hz, at offset 0
    double high = 0;  // Hz, at offset 255
};

double frequency_at(const Setting& setting, const Codes& codes, int band, int offset) {
    Codes at = codes;
    at.band = band;
    at.offset = offset;
    return oscillate(setting, at, 0, "").frequency;
}

BandWalk walk_bands(const Setting& setting, double target) {
    BandWalk walk;
    Codes& codes = walk.codes;

    // Walk the bands from the middle until the target lies inside one. Adjacent
    // bands overlap, so a walk upward stops at the first band whose top
    // reaches the target and needs only the top ends, and a walk down the bottoms.
    codes.band = (highest_band + 1) / 2;
    auto upper = std::async(std::launch::async, [&] { return frequency_at(setting, codes, codes.band, 255); });
    double low = frequency_at(setting, codes, codes.band, 0);
    double high = upper.get();
    while (target > high && codes.band < highest_band) {
        ++codes.band;
        high = frequency_at(setting, codes, codes.band, 255);
        low = 0;
    }
    while (target <= low && codes.band > 0) {
        --codes.band;
        low = frequency_at(setting, codes, codes.band, 0);
        high = 0;
    }
    if (low == 0) low = frequency_at(setting, codes, codes.band, 0);
    if (high == 0) high = frequency_at(setting, codes, codes.band, 255);
    if (!(low < target && target <= high))
        throw std::runtime_error("no band reaches " + std::to_string(target * 1e-9) + " GHz with vctrl at vref");
    walk.low = low;
    walk.high = high;
    return walk;
}

}  // namespace

Codes band_holding(const Setting& setting, double target) { return walk_bands(setting, target).codes; }

Codes band_and_offset(const Setting& setting, double target) {
    const BandWalk walk = walk_bands(setting, target);
    Codes codes = walk.codes;

    // Find the offset below the target
    codes.offset = code_below([&](int offset) { return frequency_at(setting, codes, codes.band, offset); }, target,
                              walk.low, walk.high);
    return codes;
}

Preset preset_for(const Setting& setting, const Codes& found, const BoundCode& bound, double target) {
    Preset preset;
    Codes& codes = preset.codes;
    codes = found;
    codes.zeta = bound.zeta;
    codes.icp = bound.icp16;
    codes.gain = bound.gain;

    // Measure the oscillator gain at the codes
    const double nudge = 0.02;
    auto nudged = std::async(std::launch::async, [&setting, codes, nudge] { return oscillate(setting, codes, nudge, "_kvco"); });
    const auto centre = oscillate(setting, codes, 0, "");
    const auto raised = nudged.get();
    preset.frequency = centre.frequency;
    preset.vref = centre.vref;
    preset.kvco = oscillator_gain(centre.frequency, 0, raised.frequency, nudge);
    preset.control = preset.vref + (target - preset.frequency) / preset.kvco;
    return preset;
}

}  // namespace pll
