#pragma once

#include "loop.hpp"
#include "wave.hpp"

#include <vector>

namespace meas {

// line, selectors and interpolator at one code, from the fit of the corner
struct LinePoint {
    double rise = 0, fall = 0;
    double step_rise = 0;   // rising delay of the next code up, less this one
};

LinePoint line_point(const LineFit& fit, int position);

// the exit run, stby falling at the port once
struct ExitRun {
    Signal stby, pins, out, twin;   // pins: ckp less ckn
};

// the same deck without standby: stby low from the start, the gate open
struct LockRun {
    Signal pins, out, twin;
};

// output rising edges judged in the exit run: every one from the given cycle after stby falls
struct ExitWindow {
    double stby_fall = 0;
    double start = 0;
    std::vector<double> edges;
};

ExitWindow exit_window(const ExitRun& exit, double level, double period, int cycles);

// each judged output edge against the pins, less the lock offset of its cycle: the twin's edge after the pins
// in the lock run, plus the dither offset
struct StandbyExit {
    ExitWindow window;
    double first_edge_cycles = 0;      // first output rising edge after stby falls, in input periods
    std::vector<double> lock_offsets;  // lock run, twin after the pins, at every judged cycle
    std::vector<double> shifts;        // exit run, output after the pins less lock offset and dither offset
    std::vector<double> output_twin;   // lock run, output less twin, at every judged cycle
    std::vector<double> twin_shifts;   // exit run twin less lock run twin, at every judged cycle
    std::vector<double> duties;        // every output period from the window start
    double shift_worst = 0;            // the entry of largest size, with its sign, here and below
    double output_twin_worst = 0;
    double twin_shift_worst = 0;
    double lock_spread = 0;            // largest less smallest of lock_offsets
    double duty_min = 0, duty_max = 0;
    double last_period = 0;            // between the last two judged edges
    double closed_max = 0;             // output level from one period into the run to stby falling
};

StandbyExit judge_exit(const ExitRun& exit, const LockRun& lock, double level, double period, double dither_offset,
                       int cycles);

}
