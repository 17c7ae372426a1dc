// Bench circuits around the blocks
#pragma once

#include <map>
#include <string>

namespace pll {

// Codes that a run holds static.
struct Codes {
    int band = 8;  // 0 to 15
    int offset = 128;
    int gain = 128;
    int icp = 64;
    int zeta = 1;
    int dly = 16;
    int sel = 4;  // M - 4, so N = 2M = 16
};

// The generated setting that goes ahead of benches/oscillator.sp (the
// oscillator with the bias, buffers, tile load and the loads of the divider,
// phase sampler and pump): code words, vctrl `control_offset` volts above
// vref, and a sine of `ripple` volts amplitude at `ripple_frequency` on vdd.
std::string oscillator_fixture(const Codes& codes, double control_offset, double ripple = 0,
                               double ripple_frequency = 10e6);

}  // namespace pll
