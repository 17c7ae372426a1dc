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

// The loop's analog part alone (bias, pump with up and dn low, filter,
// V-to-I, ring and buffers, with gate loads for the digital blocks), whose
// operating point converges where the whole loop's does not. A source holds
// vctrl at `control_start` volts.
std::string analog_fixture(const Codes& codes, double control_start);

// Oscillator fitted at the preset codes: frequency at a control voltage, and
// the gain about it.
struct OscillatorFit {
    double frequency = 0;  // Hz
    double control = 0;    // V
    double gain = 0;       // Hz/V
};

// The loop's settling run: the blocks around the pump on transistors, with
// the oscillator and dividers behavioural and fitted at the corner. fb first
// rises near `first_feedback` seconds.
std::string settling_fixture(const Codes& codes, double reference_start, const std::map<std::string, double>& start,
                             const OscillatorFit& fit, double first_feedback);

// The whole loop on transistors, every analog block loaded by its next
// stage. The reference sine starts at `reference_start`, and its first
// rising edge reaches the PFD about 1 ns and a buffer delay later (never,
// when negative). Every node of `start`, the analog part's
// operating point, starts at its voltage there, and every other node at 0,
// so the transient must run with uic.
std::string loop_fixture(const Codes& codes, double reference_start, const std::map<std::string, double>& start);

// The reference sine from time 0 through the loop's three-inverter buffer,
// loaded by the blocks that ref drives in the loop, to time the buffer.
std::string reference_fixture(const Codes& codes);

// The pump turned off at 1 ns and the filter's switches open, with vctrl
// forced to `control` volts by the source Vforce, to measure the leakage
// into vctrl.
std::string leakage_fixture(const Codes& codes, double control);

}  // namespace pll
