#pragma once

#include "sim.hpp"

#include <cstdint>
#include <deque>
#include <memory>
#include <utility>

class Vpll_logic;
class VerilatedContext;

namespace pllmodel {

// Register map of pll_logic
namespace reg {
const int control = 0x0;
const int status = 0x1;
const int fail_cause = 0x2;
const int band = 0x3;
const int code = 0x4;
const int manual_band = 0x5;
const int manual_code = 0x6;
const int preset_band = 0x7;
const int cal_target = 0x8;
const int cal_window = 0x9;
const int band_offset = 0xa;
}  // namespace reg

// sequencer states in the status register's top nibble
namespace state {
const int bias = 0;
const int cal_up = 1;
const int cal_down = 2;
const int cal_scale = 3;
const int search = 4;
const int close = 5;
const int locked = 6;
const int failed = 7;
}  // namespace state

// The Verilated pll_logic. Register writes are queued and each is presented from one falling
// edge of clk to the next, so that it is taken on the rising edge between.
class PllLogic : public Logic {
public:
    PllLogic();
    ~PllLogic() override;

    void reset(bool asserted);
    void clock(bool level) override;
    void fb4(bool level) override;
    void lockwin(bool level) override;
    Controls controls() const override;

    bool lock() const;
    bool cal_fail() const;
    int state();
    std::uint8_t read(int address);
    void write(int address, std::uint8_t data) { writes_.push_back({address, data}); }
    bool writing() const { return writing_ || !writes_.empty(); }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_logic> top_;
    std::deque<std::pair<int, std::uint8_t>> writes_;
    bool writing_ = false;
};

}  // namespace pllmodel
