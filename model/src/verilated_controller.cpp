// Verilated pll_ctrl as a loop controller
#include "verilated_controller.hpp"

#include <stdexcept>

#include "Vpll_ctrl.h"
#include "verilated.h"

namespace pll::model {

struct VerilatedController::Design {
    VerilatedContext context;
    Vpll_ctrl top{&context, "pll_ctrl"};
};

VerilatedController::VerilatedController() : design_(std::make_unique<Design>()) {
    auto& top = design_->top;
    top.clk_ref = 0;
    top.fb_clk = 0;
    top.rst_n = 1;
    top.state = 0b100;
    top.slip_ref = 0;
    top.slip_fb = 0;
    top.vc_high = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.reg_we = 0;
    top.eval();
}

VerilatedController::~VerilatedController() {
    design_->top.final();
}

void VerilatedController::reset() {
    auto& top = design_->top;
    writes_.clear();
    top.rst_n = 0;
    top.eval();
    top.rst_n = 1;
    top.eval();
}

void VerilatedController::apply(const ControllerInputs& inputs) {
    if (inputs.state < 0 || inputs.state > 7) throw std::invalid_argument("controller: sampler state out of 0..7");
    auto& top = design_->top;
    top.state = static_cast<std::uint8_t>(inputs.state);
    top.slip_ref = inputs.slip_ref;
    top.slip_fb = inputs.slip_fb;
    top.vc_high = inputs.vc_high;
}

void VerilatedController::clock_reference(const ControllerInputs& inputs) {
    auto& top = design_->top;
    apply(inputs);

    // Present one queued write to this edge
    if (!writes_.empty()) {
        top.reg_addr = static_cast<std::uint8_t>(writes_.front().first);
        top.reg_wdata = writes_.front().second;
        top.reg_we = 1;
        writes_.pop_front();
    }
    top.eval();
    top.clk_ref = 1;
    top.eval();
    top.reg_we = 0;
    top.clk_ref = 0;
    top.eval();
    ++reference_edges_;
}

void VerilatedController::clock_feedback(const ControllerInputs& inputs) {
    auto& top = design_->top;
    apply(inputs);
    top.eval();
    top.fb_clk = 1;
    top.eval();
    top.fb_clk = 0;
    top.eval();
    ++feedback_edges_;
}

ControllerOutputs VerilatedController::outputs() const {
    const auto& top = design_->top;
    ControllerOutputs out;
    out.icp = top.icp;
    out.gain = top.gain;
    out.offset = top.offset;
    out.band = top.band;
    out.sel = top.sel;
    out.zeta = top.zeta;
    out.dly = top.dly;
    out.cmp_trim = top.cmp_trim;
    out.fast_settle = top.fast_settle;
    out.pump_en = top.pump_en;
    out.vc_preset = top.vc_preset;
    out.lock = top.lock;
    out.loss_of_lock = top.loss_of_lock;
    out.loss_of_ref = top.loss_of_ref;
    return out;
}

void VerilatedController::write_register(int address, std::uint16_t data) {
    if (address < 0 || address > 63) throw std::invalid_argument("controller: register address out of 0..63");
    writes_.emplace_back(address, data);
}

std::uint16_t VerilatedController::read_register(int address) {
    if (address < 0 || address > 63) throw std::invalid_argument("controller: register address out of 0..63");
    auto& top = design_->top;
    top.reg_addr = static_cast<std::uint8_t>(address);
    top.eval();
    return top.reg_rdata;
}

}  // namespace pll::model
