// ---------------------------------------------------------------------------
// logic.cpp              Verilated ikadro_logic and its register bus
// ---------------------------------------------------------------------------
#include "logic.hpp"

#include "Vikadro_logic.h"
#include "verilated.h"

namespace ikadro::model {

struct Logic::Verilated {
    VerilatedContext context;
    Vikadro_logic top{&context};
};

Logic::Logic() : core_(std::make_unique<Verilated>()) {
    core_->top.clk = 0;
    apply();
    core_->top.eval();
}

Logic::~Logic() { core_->top.final(); }

void Logic::apply() {
    auto& top = core_->top;
    top.rst = in.rst;
    top.bus_en = in.bus_en;
    top.bus_we = in.bus_we;
    top.bus_addr = in.bus_addr & 0xf;
    top.bus_wdata = in.bus_wdata;
    top.q = in.q;
    top.count = in.count & 0x3f;
    top.half = in.half;
}

void Logic::rise() {
    apply();
    core_->top.clk = 1;
    core_->top.eval();
    core_->context.timeInc(1);
}

void Logic::fall() {
    apply();
    core_->top.clk = 0;
    core_->top.eval();
    core_->context.timeInc(1);
}

std::uint16_t Logic::read(int address) {
    const auto saved = in.bus_addr;
    in.bus_addr = static_cast<std::uint8_t>(address);
    apply();
    core_->top.eval();
    const std::uint16_t data = core_->top.bus_rdata;
    in.bus_addr = saved;
    apply();
    core_->top.eval();
    return data;
}

LogicOutputs Logic::out() const {
    const auto& top = core_->top;
    LogicOutputs o;
    o.band = top.band;
    o.fine = top.fine;
    o.bias_en = top.bias_en;
    o.rx_en = top.rx_en;
    o.dco_en = top.dco_en;
    o.cnt_en = top.cnt_en;
    o.out_en = top.out_en;
    o.err = top.err;
    o.bin = top.bin;
    o.run = top.run;
    return o;
}

}  // namespace ikadro::model
