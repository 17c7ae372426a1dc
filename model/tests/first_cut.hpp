// Corner parameters from the plan's first cut
#pragma once

#include <cmath>

#include "parameters.hpp"

namespace pll::model::fixtures {

// A smooth corner whose figures follow the plan's first-cut values, for tests
// that need a whole parameter set and no ngspice run
inline Parameters first_cut() {
    Parameters p;
    p.corner = "first_cut";
    p.run = "plan first cut";
    p.vdd_v = 0.70;
    p.temperature_c = 25;
    p.reference_hz = 250e6;

    // Frequency goes as current to the 0.9, 4 GHz at 200 uA
    for (double current = 10e-6; current < 1.01e-3; current *= 1.5)
        p.ring_tuning.push_back({current, 4e9 * std::pow(current / 200e-6, 0.9)});

    // Bands 9 % apart in current, band 8 at 4 GHz with the offset in the middle
    for (int code = 0; code < dac_codes; ++code) p.offset_factor[code] = 1 + 0.00066 * code;
    for (int band = 0; band < band_codes; ++band)
        p.band_current_a[band] = 200e-6 / p.offset_factor[128] * std::pow(1.09, band - 8);

    // Kvco 0.5 to 5 GHz/V at 4 GHz, where df/dI is 1.8e13 Hz/A
    for (int code = 0; code < dac_codes; ++code) p.gain_transconductance_a_per_v[code] = 27.8e-6 + code * 0.98e-6;
    p.vref_v = 0.35;
    p.control_low_v = 0.15;
    p.control_high_v = 0.55;

    p.vi_pole_hz = 300e6;
    p.offset_pole_hz = 1e6;
    p.fast_settle_pole_hz = 30e6;
    // The V-to-I as first built has no filter on its DC path, so only its
    // mirrors' own pole
    p.dc_path_pole_hz = 20e6;
    p.dc_path_fast_pole_hz = 30e6;
    p.supply_10mhz_per_10mv = 0.001;
    p.supply_20mhz_per_10mv = 0.001;

    for (int code = 0; code < dac_codes; ++code) p.icp_up_a[code] = p.icp_down_a[code] = 1e-6 * code;
    p.pfd_reset_s = 40e-12;
    p.resistance_ohm = {3e3, 4e3, 5e3, 6e3};
    p.capacitance_f = 17e-12;
    p.capacitance3_f = 17e-12 / 11;

    p.ring_white_a2_per_hz = 1e-23;
    p.ring_flicker_a2 = 1e-17;
    p.ring_isf_rms = 0.3;
    p.ring_isf_dc = 0.05;
    p.ring_charge_max_c = 1.4e-15;
    p.ring_noise_frequency_hz = 4e9;
    p.pump_noise = {{1, 1e-24, 1e-18}, {255, 1e-24, 1e-18}};
    p.reference_path_s2_per_hz = 7.2e-34;

    for (int code = 0; code < delay_codes; ++code) p.sample_delay_s[code] = 10e-12 + 4e-12 * code;
    p.reference_delay_s = 20e-12;
    p.feedback_delay_s = 30e-12;
    p.comparator_offset_v = 2e-3;
    p.comparator_trim_step_v = 1e-3;
    return p;
}

}  // namespace pll::model::fixtures
