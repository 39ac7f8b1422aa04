#include "logic.hpp"

#include "Vdll_ctrl.h"
#include "Vdll_ctrl___024root.h"
#include "states.hpp"
#include "verilated.h"

// verilator's own settle pass, which recomputes every combinational signal from the flops
void Vdll_ctrl___024root___eval_settle(Vdll_ctrl___024root* root);

namespace model {

namespace {

int one_hot_index(std::uint64_t bits, const char* name)
{
    if (__builtin_popcountll(bits) != 1)
        throw Error(std::string("logic: ") + name + " is not one-hot");
    return __builtin_ctzll(bits);
}

}

Logic::Logic() : context(std::make_unique<VerilatedContext>()), top(std::make_unique<Vdll_ctrl>(context.get()))
{
    top->lclk = 0;
    top->reg_clk = 0;
    top->rst_n = 1;
    top->pd_late = 0;
    top->cmp_high = 0;
    top->reg_addr = 0;
    top->reg_wdata = 0;
    top->reg_we = 0;
    top->stby = 0;
    top->eval();
}

Logic::~Logic()
{
    top->final();
}

// the reset synchronisers start low, so their outputs never fall and no asynchronous reset
// branch acts. one pulse of each clock during reset applies them all
void Logic::reset()
{
    top->rst_n = 0;
    top->eval();
    for (bool level : {true, false}) {
        top->lclk = level;
        top->eval();
        top->reg_clk = level;
        top->eval();
    }
    top->rst_n = 1;
    top->eval();
}

// the state the loop bench presets in the Icarus logic, written after a reset. the settle pass
// is needed because an eval recomputes only what a clock edge triggers
void Logic::preset(const Preset& preset)
{
    Code code = Code::from_position(preset.position);
    reset();
    auto* root = top->rootp;
    root->dll_ctrl__DOT__lrst_sync = 3;
    root->dll_ctrl__DOT__rrst_sync = 3;
    root->dll_ctrl__DOT__enable_sync = 3;
    root->dll_ctrl__DOT__dcc_en_sync = 3;
    root->dll_ctrl__DOT__state = state::S_TRACK;
    root->dll_ctrl__DOT__sel_reset = 0;
    top->gate_en = 1;
    top->pump_eq = 0;
    root->dll_ctrl__DOT__even_idx = code.even_tap / 2;
    root->dll_ctrl__DOT__odd_idx = code.odd_tap / 2;
    root->dll_ctrl__DOT__w_odd = code.odd_weight;
    root->dll_ctrl__DOT__last_up = 0;
    top->inv = preset.inv;
    root->dll_ctrl__DOT__duty_count = preset.dac;
    root->dll_ctrl__DOT__ignore = preset.ignore;
    root->dll_ctrl__DOT__lock_lclk = 0;
    root->dll_ctrl__DOT__lock_s1 = 0;
    root->dll_ctrl__DOT__lock_s2 = 0;
    root->dll_ctrl__DOT__hist_valid = 0;
    root->dll_ctrl__DOT__dir_hist = 0;
    root->dll_ctrl__DOT__dcc_phase = 0;
    Vdll_ctrl___024root___eval_settle(root);
}

void Logic::lclk(bool level, bool pd_late, bool cmp_high)
{
    top->pd_late = pd_late;
    top->cmp_high = cmp_high;
    top->lclk = level;
    top->eval();
}

void Logic::reg_clk(bool level)
{
    top->reg_clk = level;
    top->eval();
}

Outputs Logic::outputs() const
{
    Outputs out;
    out.code.even_tap = 2 * one_hot_index(top->sel_even, "sel_even");
    out.code.odd_tap = 2 * one_hot_index(top->sel_odd, "sel_odd") + 1;
    out.code.odd_weight = __builtin_popcount(top->therm);
    out.inv = top->inv;
    out.gate_en = top->gate_en;
    out.pump_eq = top->pump_eq;
    out.dac = top->dac;
    out.cmp_clk = top->cmp_clk;
    out.cmp_az = top->cmp_az;
    out.frozen = top->frozen;
    out.gate_stby = top->gate_stby;
    out.lock = top->lock;
    return out;
}

}
