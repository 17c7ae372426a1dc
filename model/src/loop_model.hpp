// Loop model
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <vector>

#include "controller.hpp"
#include "parameters.hpp"

namespace pll::model {

// Codes that set the loop's dynamics
struct LoopCodes {
    int ratio = 16;      // N = 2M, 8 to 16
    int band = 8;
    int offset = 128;
    int gain = 128;
    int icp = 64;        // the pump code itself, already scaled for N
    int zeta = 1;
};

// Pump code for a ratio from the stored N = 16 code: icp = round(icp16 * scale / 128),
// with one scale for each N = 8, 10, 12, 14 and 16 (pll_ctrl holds 128 at N = 16)
using PumpScale = std::array<int, 5>;
inline constexpr PumpScale ratio_pump_scale{64, 80, 96, 112, 128};  // icp16 * N / 16
int pump_code(int icp16, int ratio, const PumpScale& scale);
int pump_code(int icp16, int ratio);  // the N / 16 rule

// Linearised loop at one set of codes, vctrl at vref
struct LinearLoop {
    double kvco_hz_per_v = 0;
    double icp_a = 0;            // mean of up and down
    double bandwidth_hz = 0;     // open-loop unity-gain frequency
    double phase_margin_deg = 0; // with the sampling lag and the V-to-I pole
    double frequency_hz = 0;     // ring frequency at vctrl = vref
};
LinearLoop linearise(const Parameters& parameters, const LoopCodes& codes);

// Open-loop gain G(j 2 pi f) of that loop (phase detector to divider output)
struct Complex {
    double real = 0, imag = 0;
};
Complex open_loop_gain(const Parameters& parameters, const LoopCodes& codes, double frequency_hz);

// Integrated jitter at the output, an estimate from device noise, in all
// and by source (ring_bias_ps is the part of ring_ps from the shared bias)
struct JitterEstimate {
    double total_ps = 0;
    double ring_ps = 0;
    double ring_bias_ps = 0;
    double pump_ps = 0;
    double resistor_ps = 0;
    double reference_ps = 0;
};
JitterEstimate estimate_jitter(const Parameters& parameters, const LoopCodes& codes, double low_hz = 100e3,
                               double high_hz = 125e6);

// Event-driven loop: options of one run
struct RunOptions {
    unsigned seed = 1;                  // phase-noise sequences
    bool noise = true;
    double ripple_v = 0;                // amplitude of the sine on vdd
    double ripple_hz = 10e6;
    double start_phase_error_s = 0;     // fb edge late by this much at the start
    bool start_locked = true;           // vctrl and the filter at rest at vref
    double control_start_v = -1;        // vctrl at the start when not locked, negative is vref
    bool keep_cycles = true;            // long runs watch on_cycle instead
    PumpScale pump_scale = ratio_pump_scale;  // the cases write it into pll_ctrl before they lock
    int search_step_icp16 = 8, search_step_gain = 8;  // written into STEP before a search
};

// One reference cycle as the model saw it
struct CycleRecord {
    double time_s = 0;                 // reference edge
    double phase_error_s = 0;          // fb edge minus reference edge, positive is fb late
    double vctrl_v = 0;
    double frequency_hz = 0;           // ring frequency at the reference edge
    double shortest_half_period_s = 0; // shortest ring high or low time since the last record
    int ratio = 16;
    int state = 0;                     // sampler state at the delayed edge
    ControllerOutputs codes;
};

class LoopModel {
public:
    // The model keeps references to both arguments.
    LoopModel(const Parameters& parameters, Controller& controller, const RunOptions& options);
    ~LoopModel();

    // Runs until the model time reaches time_s
    void run_until(double time_s);
    void run_cycles(long cycles);

    // Stops the reference after its next edge, or restarts it
    void set_reference_running(bool running);

    // Moves the corner during a run: the tuning is interpolated between
    // `parameters` (weight 0) and `other` (weight 1). The warming case
    // ramps the weight.
    void blend_with(const Parameters& other, double weight);

    double time_s() const;
    double vctrl_v() const;
    double frequency_hz() const;
    const std::vector<CycleRecord>& cycles() const;

    // Called once both PFD inputs of a cycle have risen
    std::function<void(const CycleRecord&)> on_cycle;

private:
    struct State;
    std::unique_ptr<State> state_;
};

}  // namespace pll::model
