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

// output edges after stby falls at the port, against the lock edge
struct StandbyExit {
    double stby_fall = 0;
    double reference = 0;          // lock edge: last output rising edge plus the dither offset
    double first_edge_cycles = 0;  // first output rising edge after stby falls, in input periods
    std::vector<double> shifts;    // every output rising edge from the window start, against the lock edge
    std::vector<double> duties;    // every output period from the window start
    double shift_worst = 0;        // the shift of largest size, with its sign
    double duty_min = 0, duty_max = 0;
    double twin_shift = 0;         // twin rising edges from a period before stby falls, against its last one
    double output_twin = 0;        // last output edge against the last twin edge
    double last_period = 0;        // between the last two output rising edges
    double closed_max = 0;         // output level from one period into the run to stby falling
};

StandbyExit judge_exit(const Signal& stby, const Signal& out, const Signal& twin, double level, double period,
                       double dither_offset, int cycles);

}
