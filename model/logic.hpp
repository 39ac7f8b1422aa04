#pragma once

#include "blocks.hpp"

#include <memory>

class Vdll_ctrl;
class VerilatedContext;

namespace model {

struct Outputs {
    Code code;
    bool inv = false;
    bool gate_en = false;
    bool pump_eq = true;
    int dac = 32;
    bool cmp_clk = false;
    bool cmp_az = false;
    bool frozen = false;
    bool gate_stby = false;
    bool lock = false;
};

struct Preset {
    int position = 0;
    int inv = 0;
    int dac = 32;
    int ignore = 1;
};

// the Verilated dll_ctrl, clocked one edge at a time
class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void reset();
    void preset(const Preset& preset);

    void lclk(bool level, bool pd_late, bool cmp_high);
    void reg_clk(bool level);
    Outputs outputs() const;

private:
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vdll_ctrl> top;
};

}
