#pragma once

#include "wave.hpp"

#include <map>
#include <string>
#include <vector>

namespace meas {

using Figures = std::map<std::string, double>;

Figures read_figures(const std::string& path);
double figure(const Figures& figures, const std::string& name);

// line, selectors and interpolator at one corner, rising and falling edges
struct LineFit {
    std::vector<double> tap_rise, tap_fall;     // t_k after t0, k = 0..64
    std::vector<double> frac_rise, frac_fall;   // interpolator share toward od, w = 0..16
    double base_rise = 0, base_fall = 0;        // selectors and interpolator at w = 0
};

LineFit fit_line(const Figures& taps, const Figures& steps, int even_tap, double bridge_edge);
std::string verilog_include(const LineFit& fit);
double line_delay(const LineFit& fit, int position, bool rising);

// the lock point that the search would find, and a start beyond a coarse boundary
struct Plan {
    int inv = 0;
    int lock_position = 0;
    int start_position = 0;
};

double wrap(double offset, double period);
double detector_offset(const LineFit& fit, int position, int inv, int probe_position, int probe_inv,
                       double probe_offset, double period);
Plan plan_start(const LineFit& fit, int probe_position, int probe_inv, double probe_offset, double period,
                int min_steps);

// one line of loop_log.txt
struct Update {
    double time_ps;
    int state, before, after, late, lock_lclk, lock, dac, inv, up;
};

std::vector<Update> read_log(const std::string& path);

struct Settling {
    int updates = 0;
    int lock_update = -1;
    bool lock_held = false;
    int dither_low = 0, dither_high = 0;
    int final_dac = 0;
    int final_inv = 0;
};

Settling judge_settling(const std::vector<Update>& log, int window);

struct TenCycles {
    double count_ratio = 0;
    int decision = 0;
    int requested_up = 0;
    int step = 0;
    double detector_offset_ps = 0;
    double phase_ps = 0;
    bool right_sign = false;
};

TenCycles judge_ten_cycles(const std::vector<Update>& log, const Table& wave, double period, double vdd,
                           double fill_time, double aperture);

}
