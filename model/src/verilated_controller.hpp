// Verilated pll_ctrl as a loop controller
#pragma once

#include <cstdint>
#include <deque>
#include <memory>
#include <utility>

#include "controller.hpp"

namespace pll::model {

class VerilatedController final : public Controller {
public:
    VerilatedController();
    ~VerilatedController() override;

    void reset() override;
    void clock_reference(const ControllerInputs& inputs) override;
    void clock_feedback(const ControllerInputs& inputs) override;
    ControllerOutputs outputs() const override;

    // A write takes effect at the next reference edge, one write an edge
    // in the order given, as the register port captures it on clk_ref.
    void write_register(int address, std::uint16_t data) override;
    std::uint16_t read_register(int address) override;

    bool write_pending() const { return !writes_.empty(); }
    long reference_edges() const { return reference_edges_; }
    long feedback_edges() const { return feedback_edges_; }

private:
    struct Design;
    std::unique_ptr<Design> design_;
    std::deque<std::pair<int, std::uint16_t>> writes_;
    long reference_edges_ = 0;
    long feedback_edges_ = 0;

    void apply(const ControllerInputs& inputs);
};

}  // namespace pll::model
