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

// bridge_rise and bridge_fall are the stand-in's output edges (0 to 100%), lag its delay beyond the fit
LineFit fit_line(const Figures& taps, const Figures& steps, int even_tap, double bridge_rise, double bridge_fall,
                 double lag = 0);
// how much later than the fit the stand-in's output crosses, from its measured line_in to line_out delay
// at the bench's taps (wrapped to the period), so that a later fit can take it out
double stand_in_lag(const Figures& taps, double measured_rise, double period);
std::string verilog_include(const LineFit& fit);
double line_delay(const LineFit& fit, int position, bool rising);

// the lock point that the search would find, and a start beyond a coarse boundary
struct Plan {
    int inv = 0;
    int lock_position = 0;
    int start_position = 0;
    double start_phase = 0;   // fb - ref at the detector at the start position, from the probe and the fit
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

// the loop's response to a phase step: the codes after each update of a run whose codes were set to
// start at time 0, and the detector's decision at that update. dead_time is the time of the first update
// that moves the code; the turn is the first later update whose decision points back; slew is the code
// moved from start by the update before the turn, over the updates from the first move to it, signed.
// A step that the selectors cannot take at a coarse boundary after the turn is part of the dither, not of
// the step response
struct StepPoint {
    double time_ps;
    int code;
    bool late;
};

struct StepResponse {
    double dead_time_ps = 0;
    double slew = 0;
    int peak = 0;
    int moves = 0;
};

std::vector<StepPoint> step_points(const std::vector<Update>& log);
std::vector<StepPoint> read_model_steps(const std::string& path);
StepResponse step_response(const std::vector<StepPoint>& points, int start);
// the larger of the two relative differences, model against transistors, in percent
double step_agreement(const StepResponse& transistors, const StepResponse& model);

// logic registers after a falling logic clock edge, one line of loop_state.txt
struct LogicState {
    double time_ps;
    int state, even_idx, odd_idx, w_odd, last_up, inv, duty_count, dcc_phase, dir_hist, hist_valid, lock_lclk,
        lock;
};

std::vector<LogicState> read_states(const std::string& path);
std::string resume_preset(const LogicState& state);

// instances and subcircuits of a deck, enough to follow one instance's ports
struct Instance {
    std::string name;
    std::vector<std::string> nets;
    std::string cell;
};

struct Subcircuit {
    std::vector<std::string> ports;
    std::vector<Instance> instances;
};

struct Netlist {
    std::vector<Instance> instances;
    std::map<std::string, Subcircuit> cells;
};

Netlist read_netlist(const std::vector<std::string>& paths);

// a node inside the core instance of one deck, or a net on its ports, and the same node of the one instance
// of that cell below the top instance of another deck
struct NodeMap {
    std::string from_prefix, to_prefix;
    std::map<std::string, std::string> nets;
};

NodeMap core_node_map(const Netlist& from, const std::string& core, const Netlist& to, const std::string& top);

struct NodeValue {
    std::string node;
    double value;
};

std::vector<NodeValue> read_node_values(const std::string& path);
std::vector<NodeValue> carry_over(const std::vector<NodeValue>& values, const NodeMap& map, bool inner_only = false);

// the one instance of a cell inside a subcircuit
const Instance& only_instance(const Netlist& netlist, const std::string& parent, const std::string& cell);

// the whole IP from the settled state, acting on its own decisions
struct WholeUpdate {
    double time_ps;
    int before, after, late, up;
    bool own;
    double detector_offset_ps;
    bool right_sign;
};

struct WholeRun {
    std::vector<WholeUpdate> updates;
    double count_ratio_min = 0, count_ratio_max = 0;
    bool count_ok = false;
    bool right_sign = false;
    int reversals = 0;
    int period_from = -1, period_to = -1;
    bool whole_period = false;
    int code_low = 0, code_high = 0;
    double phase_ps = 0;
    double duty_start = 0, duty_end = 0;
    double pump_start = 0, pump_end = 0;
    bool pump_steady = false;
    bool locked = false;
    int dropped = 0;  // repeated entries within the fill time, dropped
};

double average(const Signal& signal, double t_from, double t_to);

std::vector<Update> drop_repeats(const std::vector<Update>& log, double fill_time, int& dropped);

WholeRun judge_whole(const std::vector<Update>& raw_log, const Table& wave, double period, double vdd,
                     double fill_time, double aperture, double pump_bound);

}
