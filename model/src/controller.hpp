// Loop controller interface
#pragma once

#include <cstdint>

namespace pll::model {

// What the analog loop hands pll_ctrl at an edge
struct ControllerInputs {
    int state = 0;          // phase sampler outputs s2 s1 s0, already retimed
    bool slip_ref = false;  // unlock detector
    bool slip_fb = false;
    bool vc_high = false;   // comparator: vctrl above vref
};

// Codes and flags that pll_ctrl drives
struct ControllerOutputs {
    int icp = 0, gain = 0, offset = 0;  // 8 bits each
    int band = 0;                        // 4 bits
    int sel = 4;                         // M - 4
    int zeta = 0;                        // 2 bits
    int dly = 0;                         // 5 bits
    int cmp_trim = 16;                   // 5 bits, 16 is no trim
    bool fast_settle = false;
    bool pump_en = false;
    bool vc_preset = false;
    bool lock = false;
    bool loss_of_lock = false;
    bool loss_of_ref = false;
};

// pll_ctrl as the model sees it: one call for each rising edge of either clock
class Controller {
public:
    virtual ~Controller() = default;

    // Asserts and releases the asynchronous reset
    virtual void reset() = 0;

    // A rising edge of clk_ref, with the inputs as they stand at it
    virtual void clock_reference(const ControllerInputs& inputs) = 0;

    // A rising edge of fb_clk
    virtual void clock_feedback(const ControllerInputs& inputs) = 0;

    virtual ControllerOutputs outputs() const = 0;

    // Register port, written and read between edges
    virtual void write_register(int address, std::uint16_t data) = 0;
    virtual std::uint16_t read_register(int address) = 0;
};

}  // namespace pll::model
