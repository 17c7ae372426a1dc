// Test controller holding fixed codes
#pragma once

#include "controller.hpp"

namespace pll::model::fixtures {

// Holds its codes with the pump on; counts its edges. For model tests only.
class FixedController : public Controller {
public:
    explicit FixedController(const ControllerOutputs& codes) : codes_(codes) { codes_.pump_en = true; }
    void reset() override { reference_edges = feedback_edges = 0; }
    void clock_reference(const ControllerInputs& inputs) override {
        ++reference_edges;
        last = inputs;
    }
    void clock_feedback(const ControllerInputs& inputs) override {
        ++feedback_edges;
        last = inputs;
    }
    ControllerOutputs outputs() const override { return codes_; }
    void write_register(int, std::uint16_t) override {}
    std::uint16_t read_register(int) override { return 0; }

    ControllerOutputs codes_;
    ControllerInputs last;
    long reference_edges = 0, feedback_edges = 0;
};

}  // namespace pll::model::fixtures
