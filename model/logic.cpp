#include "logic.hpp"

#include "Vpll_logic.h"
#include "verilated.h"

namespace pllmodel {

PllLogic::PllLogic() : context_(new VerilatedContext), top_(new Vpll_logic(context_.get()))
{
    // Verilator starts every flop at 0, so the reset synchroniser would never see the falling edge
    // that its asynchronous resets wait for. A few clocks with rst_n high, then rst_n low, give it one.
    top_->clk = 0;
    top_->rst_n = 1;
    top_->fb4 = 0;
    top_->lockwin = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    top_->reg_wr = 0;
    top_->eval();
    for (int k = 0; k < 4; ++k) {
        top_->clk = 1;
        top_->eval();
        top_->clk = 0;
        top_->eval();
    }
    top_->rst_n = 0;
    top_->eval();
}

PllLogic::~PllLogic()
{
    top_->final();
}

void PllLogic::reset(bool asserted)
{
    top_->rst_n = asserted ? 0 : 1;
    top_->eval();
}

void PllLogic::clock(bool level)
{
    if (!level) {
        if (writing_) {
            top_->reg_wr = 0;
            writing_ = false;
        }
        if (!writes_.empty()) {
            top_->reg_addr = static_cast<std::uint8_t>(writes_.front().first);
            top_->reg_wdata = writes_.front().second;
            top_->reg_wr = 1;
            writes_.pop_front();
            writing_ = true;
        }
    }
    top_->clk = level ? 1 : 0;
    top_->eval();
}

void PllLogic::fb4(bool level)
{
    top_->fb4 = level ? 1 : 0;
    top_->eval();
}

void PllLogic::lockwin(bool level)
{
    top_->lockwin = level ? 1 : 0;
    top_->eval();
}

Controls PllLogic::controls() const
{
    Controls c;
    c.band = top_->band;
    c.ip_code = top_->ip_code;
    c.cp_en = top_->cp_en;
    c.vi_hold = top_->vi_hold;
    c.cal_up = top_->cal_up;
    c.cal_dn = top_->cal_dn;
    c.lockwin_clr = top_->lockwin_clr;
    return c;
}

bool PllLogic::lock() const
{
    return top_->lock;
}

bool PllLogic::cal_fail() const
{
    return top_->cal_fail;
}

// The read port is combinational, so the address is put back for a write in flight.
std::uint8_t PllLogic::read(int address)
{
    std::uint8_t kept = top_->reg_addr;
    top_->reg_addr = static_cast<std::uint8_t>(address);
    top_->eval();
    std::uint8_t data = top_->reg_rdata;
    top_->reg_addr = kept;
    top_->eval();
    return data;
}

int PllLogic::state()
{
    return read(reg::status) >> 4;
}

}  // namespace pllmodel
