#pragma once

#include "loop.hpp"

#include <string>

namespace model {

// the largest value offered, with the case that gave it
struct Worst {
    double value = 0;
    double key = 0;
    std::string label;
    bool empty = true;

    void offer(double candidate, const std::string& where, double rank);
    void offer(double candidate, const std::string& where) { offer(candidate, where, candidate); }
};

struct LockRun {
    long lock_cycle = -1;       // input cycles from reset to the lock flag that holds, -1 if none
    double phase_error = 0;     // output minus pins over whole dither periods after lock
    int dither_codes = 0;       // codes visited over the last updates
    long updates = 0;
};

LockRun run_lock(const Blocks& blocks, const Case& run);
double dither_mean(const Simulation& simulation, std::size_t first_update);

struct PhaseFigures {
    double lock_cycles = 0;
    long lock_misses = 0;
    Worst lock;
    Worst s1;
    Worst phase_error;
    Worst dither_codes;
    double lol_reg_cycles = 0;
    long lol_false_alarms = 0;
    long false_alarm_cycles = 0;
    double rate = 0;
};

struct DutyFigures {
    Worst duty_cycles;
    double hold_ms = 0;             // length of the long run
    double hold_vdiff_mv = 0;       // largest |vp - vn| over its last 1,000 updates
    double hold_vdiff_mean_mv = 0;  // mean vp - vn over them
    double hold_zero_mv = 0;        // largest abs(comparator's stored zero) at their strobes
    double hold_last_bad_us = 0;    // end of its last output pulse outside 50 +- 2%
};

PhaseFigures phase_figures(const Blocks& blocks);
DutyFigures duty_figures(const Blocks& blocks);

double lol_reg_cycles(const Blocks& blocks, const Case& run, long stop_after_lock);
long false_alarms(const Blocks& blocks, const Case& run, long cycles_after_lock);
long duty_cycles(const Blocks& blocks, const Case& run);

}
