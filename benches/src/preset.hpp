// Preset codes and control voltage
#pragma once

#include "bench.hpp"
#include "bound_codes.hpp"

namespace pll {

// Codes and control voltage that give a target frequency, found with vctrl at vref
struct Preset {
    Codes codes;
    double frequency = 0;  // Hz, with vctrl at vref
    double vref = 0;
    double kvco = 0;       // Hz/V
    double control = 0;    // V, vctrl for the target
};

// Reads the bound table from rtl/pll_bounds.svh. Throws when it cannot be
// read or parsed.
model::BoundTable read_bound_table();

// The band that holds `target` with vctrl at vref, walked from the middle
// band, and the largest offset below `target` in it. Throws when no band
// reaches the target.
Codes band_and_offset(const Setting& setting, double target);

// The band of band_and_offset without its offset search, for a bench that
// needs only the band
Codes band_holding(const Setting& setting, double target);

// The codes with the pump, gain and damping codes of `bound`, and the
// control voltage for `target` from the oscillator gain measured 20 mV
// above vref.
Preset preset_for(const Setting& setting, const Codes& found, const BoundCode& bound, double target);

}  // namespace pll
