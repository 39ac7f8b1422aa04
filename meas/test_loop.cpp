#include "check.hpp"
#include "loop.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

const double ps = 1e-12;

std::string scratch;

// committed inputs, found beside this source
std::string cases()
{
    std::string source = __FILE__;
    return source.substr(0, source.rfind('/')) + "/../tests/cases";
}

using check::fails;
using check::near;

std::string write(const std::string& name, const std::string& text)
{
    std::string path = scratch + "/" + name;
    std::ofstream(path) << text;
    return path;
}

// a line of 10 ps cells, rising 1 ps slower than falling per cell, a linear interpolator
meas::Figures taps_figures(double cell_rise, double cell_fall)
{
    meas::Figures figures;
    for (int k = 0; k <= 64; ++k) {
        figures["tap_rise_" + std::to_string(k)] = k * cell_rise;
        figures["tap_fall_" + std::to_string(k)] = k * cell_fall;
    }
    figures["out_rise"] = 32 * cell_rise + 30 * ps;
    figures["out_fall"] = 32 * cell_fall + 28 * ps;
    return figures;
}

meas::Figures steps_figures(double cell)
{
    meas::Figures figures;
    for (int w = 0; w <= 16; ++w) {
        figures["pi_rise_" + std::to_string(w)] = 20 * ps + w * cell / 16;
        figures["pi_fall_" + std::to_string(w)] = 21 * ps + w * cell / 16;
    }
    figures["cell_rise"] = cell;
    figures["cell_fall"] = cell;
    return figures;
}

void test_fit()
{
    meas::LineFit fit = meas::fit_line(taps_figures(11 * ps, 10 * ps), steps_figures(11 * ps), 32, 10 * ps, 10 * ps);
    near(fit.base_rise, 25 * ps, 1e-15, "fit: base less half the bridge edge");
    near(fit.base_fall, 23 * ps, 1e-15, "fit: falling base");
    near(fit.frac_rise[8], 0.5, 1e-9, "fit: half the legs give half a cell");

    // even tap lower, then odd tap lower: the same position rule either way
    near(meas::line_delay(fit, 0, true), 25 * ps, 1e-15, "delay at position 0");
    near(meas::line_delay(fit, 16, true), 25 * ps + 11 * ps, 1e-15, "delay at one cell");
    near(meas::line_delay(fit, 20, true), 25 * ps + 11 * ps + 4 * 11 * ps / 16, 1e-15, "odd tap low");
    near(meas::line_delay(fit, 36, true), 25 * ps + 22 * ps + 4 * 11 * ps / 16, 1e-15, "even tap low");
    near(meas::line_delay(fit, 1024, true), 25 * ps + 64 * 11 * ps, 1e-15, "last tap");
    near(meas::line_delay(fit, 20, false), 23 * ps + 10 * ps + 4 * 10 * ps / 16, 1e-15, "falling uses its own table");
    fails([&] { meas::line_delay(fit, 1025, true); }, "position past the line");

    meas::Figures missing = taps_figures(11 * ps, 10 * ps);
    missing.erase("tap_fall_40");
    fails([&] { meas::fit_line(missing, steps_figures(11 * ps), 32, 10 * ps, 10 * ps); }, "fit: missing tap");
    meas::Figures reversed = steps_figures(11 * ps);
    reversed["cell_rise"] = -11 * ps;
    fails([&] { meas::fit_line(taps_figures(11 * ps, 10 * ps), reversed, 32, 10 * ps, 10 * ps); }, "fit: od before ev");

    // rising and falling bridge edges apart, and a lag, each taken from its own base
    meas::LineFit split = meas::fit_line(taps_figures(11 * ps, 10 * ps), steps_figures(11 * ps), 32, 10 * ps,
                                         20 * ps, 2 * ps);
    near(split.base_rise, 30 * ps - 5 * ps - 2 * ps, 1e-15, "fit: rising base, half the rising edge and the lag");
    near(split.base_fall, 28 * ps - 10 * ps - 2 * ps, 1e-15, "fit: falling base, half the falling edge");

    std::string text = meas::verilog_include(fit);
    check::that(text.find("tap_rise[64] = 704.000000;") != std::string::npos, "include holds ps");
}

void test_stand_in_lag()
{
    double period = 625 * ps;
    meas::Figures taps = taps_figures(11 * ps, 10 * ps);   // out_rise 382 ps
    near(meas::stand_in_lag(taps, 384.5 * ps, period), 2.5 * ps, 1e-15, "lag: stand-in later");
    near(meas::stand_in_lag(taps, 380 * ps, period), -2 * ps, 1e-15, "lag: stand-in earlier, sign kept");
    // a delay past the period is measured wrapped against the nearest input edge
    near(meas::stand_in_lag(taps, 384.5 * ps - period, period), 2.5 * ps, 1e-15, "lag: wrapped measurement");
    fails([&] { meas::stand_in_lag(taps, 412 * ps, period); }, "lag: 30 ps is no bridge lag");
    fails([&] { meas::stand_in_lag(taps, std::nan(""), period); }, "lag: no measurement");
    meas::Figures missing = taps;
    missing.erase("out_rise");
    fails([&] { meas::stand_in_lag(missing, 384.5 * ps, period); }, "lag: no out_rise");
}

void test_wrap_and_plan()
{
    double period = 625 * ps;
    near(meas::wrap(330 * ps, period), -295 * ps, 1e-15, "wrap above half a period");
    near(meas::wrap(-330 * ps, period), 295 * ps, 1e-15, "wrap below");
    near(meas::wrap(3 * ps + 2 * period, period), 3 * ps, 1e-15, "wrap whole periods");

    meas::LineFit fit = meas::fit_line(taps_figures(10 * ps, 10 * ps), steps_figures(10 * ps), 32, 0, 0);

    // probe at 512 reads 40 ps late: the lock sits 40 ps (64 steps) lower, at 448
    meas::Plan plan = meas::plan_start(fit, 512, 0, 40 * ps, period, 5);
    check::that(plan.inv == 0, "plan: inv 0 when inv 0 reads early and inv 1 late",
          "inv " + std::to_string(plan.inv));
    double at_lock = meas::detector_offset(fit, plan.lock_position, plan.inv, 512, 0, 40 * ps, period);
    double above = meas::detector_offset(fit, plan.lock_position + 1, plan.inv, 512, 0, 40 * ps, period);
    check::that(at_lock <= 0 && above > 0, "plan: lock code early, next code late");
    check::that(plan.start_position == 443, "plan: nearer start, below across tap 28",
          std::to_string(plan.start_position));

    check::that(plan.lock_position == 448, "plan: lock 64 steps below the probe", std::to_string(plan.lock_position));

    // read early by 40 ps instead: inv 1 would lock at 76, below the window, so inv 0 at 576
    meas::Plan early = meas::plan_start(fit, 512, 0, -40 * ps, period, 5);
    check::that(early.inv == 0 && early.lock_position == 576, "plan: sign of the probe offset, window from cell 6",
          "inv " + std::to_string(early.inv) + " lock " + std::to_string(early.lock_position));
    check::that(early.start_position == 571, "plan: nearer start, below across tap 36",
          std::to_string(early.start_position));

    // inv 0 reads 2 ps late at cell 6 and inv 1 early, so inv 1, whose lock sits at 592
    meas::Plan edge = meas::plan_start(fit, 512, 0, 262 * ps, period, 5);
    check::that(edge.inv == 1 && edge.lock_position == 592, "plan: the inversion read at cell 6",
          "inv " + std::to_string(edge.inv) + " lock " + std::to_string(edge.lock_position));

    // a line too short for the period
    meas::LineFit short_line = meas::fit_line(taps_figures(1 * ps, 1 * ps), steps_figures(1 * ps), 32, 0, 0);
    fails([&] { meas::plan_start(short_line, 512, 0, 200 * ps, 2000 * ps, 5); }, "plan: no lock point");
}

std::string log_line(double t, int before, int after, int late, int lock, int up)
{
    std::ostringstream line;
    line << t << " 5 " << before << " " << after << " " << late << " " << lock << " " << lock << " 33 1 " << up
         << "\n";
    return line.str();
}

void test_settling()
{
    std::string text;
    int position = 470;
    for (int i = 0; i < 16; ++i) {
        bool late = position > 464;
        int next = position + (late ? -1 : 1);
        text += log_line(5000.0 * i, position, next, late, i >= 9, !late);
        position = next;
    }
    meas::Settling result = meas::judge_settling(meas::read_log(write("settle.txt", text)), 8);
    check::that(result.lock_held, "settle: flag set and held");
    check::that(result.lock_update == 9, "settle: first locked update", std::to_string(result.lock_update));
    check::that(result.dither_low == 464 && result.dither_high == 465, "settle: dither codes",
          std::to_string(result.dither_low) + " " + std::to_string(result.dither_high));
    check::that(result.final_dac == 33 && result.final_inv == 1, "settle: final codes");

    std::string dropped = text + log_line(80000, 465, 464, 1, 0, 0) + log_line(85000, 464, 465, 0, 1, 1);
    check::that(!meas::judge_settling(meas::read_log(write("dropped.txt", dropped)), 8).lock_held,
          "settle: a dropped flag is not held");

    fails([&] { meas::read_log(write("empty.txt", "")); }, "log: empty");
    fails([&] { meas::read_log(write("short.txt", "100 5 1 2 0 0\n")); }, "log: missing fields");
    fails([&] { meas::read_log(write("garbled.txt", "100 5 1 2 0 0 0 3x 1 0\n")); }, "log: garbled number");
    fails([&] { meas::read_log(scratch + "/none.txt"); }, "log: missing file");
    fails([&] { meas::judge_settling(meas::read_log(write("few.txt", log_line(0, 1, 2, 0, 0, 1))), 8); },
          "settle: fewer updates than the window");
}

// a bang-bang loop from code 107 toward a lock point at 112.4: the first `ignore` updates hold, then each
// update moves `step` codes on the detector's reading of the code `latency` updates back
struct StepRun {
    std::string settle_log, model_steps;
};

StepRun step_run(int step, int latency, int ignore = 3)
{
    std::vector<int> codes;
    StepRun run;
    int code = 107;
    std::ostringstream model;
    model << "# time_ps position inv dac late lock\n";
    for (int i = 0; i < 18; ++i) {
        int before = code;
        int seen = i - 1 - latency >= 0 ? codes[i - 1 - latency] : 107;
        bool late = seen > 112.4;
        if (i >= ignore)
            code += late ? -step : step;
        codes.push_back(code);
        double t = 138.0 + 5000.0 * i;
        run.settle_log += log_line(t, before, code, late, 0, !late);
        model << t << " " << code << " 0 32 " << late << " 0\n";
    }
    run.model_steps = model.str();
    return run;
}

double agree(const StepRun& transistors, const StepRun& model)
{
    meas::StepResponse a = meas::step_response(meas::step_points(meas::read_log(write("s.txt", transistors.settle_log))), 107);
    meas::StepResponse b = meas::step_response(meas::read_model_steps(write("m.txt", model.model_steps)), 107);
    return meas::step_agreement(a, b);
}

void test_step()
{
    StepRun base = step_run(1, 0);
    meas::StepResponse response =
        meas::step_response(meas::step_points(meas::read_log(write("s.txt", base.settle_log))), 107);
    near(response.dead_time_ps, 15138, 1e-9, "step: dead time, first move at the fourth update");
    near(response.slew, 1, 1e-12, "step: one code an update");
    check::that(response.peak == 113 && response.moves == 6, "step: peak and moves",
                std::to_string(response.peak) + " " + std::to_string(response.moves));
    near(agree(base, base), 0, 1e-12, "step: same loop agrees exactly");

    double doubled = agree(base, step_run(2, 0));
    check::that(doubled > 20, "step: twice the step size fails", std::to_string(doubled));
    double later = agree(base, step_run(1, 1, 4));
    check::that(later > 20, "step: one more update of latency fails", std::to_string(later));
    double earlier = agree(step_run(1, 1, 4), base);
    check::that(earlier > 20, "step: one update less of latency fails", std::to_string(earlier));
    double halved = agree(step_run(2, 0), base);
    check::that(halved > 20, "step: half the step size fails", std::to_string(halved));
    near(agree(base, step_run(1, 0)), 0, 1e-12, "step: model from its own output format");

    // the model turns one code earlier, at a coarse boundary where the selectors cannot follow a dither,
    // and holds there for eight updates before it moves on; the step response ends at its turn
    std::string stalled = "# time_ps position inv dac late lock\n138 116 0 32 0 0\n5138 116 0 32 1 0\n"
                          "10138 116 0 32 1 0\n15138 115 0 32 1 0\n20138 114 0 32 1 0\n25138 113 0 32 1 0\n"
                          "30138 112 0 32 1 0\n";
    for (int i = 0; i < 8; ++i)
        stalled += std::to_string(35138 + 5000 * i) + " 112 0 32 " + (i % 2 ? "1" : "0") + " 0\n";
    stalled += "75138 111 0 32 1 0\n80138 112 0 32 0 0\n";
    meas::StepResponse held = meas::step_response(meas::read_model_steps(write("m5.txt", stalled)), 116);
    check::that(held.peak == 112 && held.moves == 4, "step: the walk ends at the first decision that turns",
                std::to_string(held.peak) + " " + std::to_string(held.moves));
    near(held.slew, -1, 1e-12, "step: held codes after the turn are not part of the slew");
    fails([&] { meas::read_model_steps(write("m6.txt", "138 107 0 32 2 0\n")); }, "step: late neither 0 nor 1");

    StepRun down = base;
    down.model_steps = "# header\n138 107 0 32 0 0\n5138 107 0 32 0 0\n10138 107 0 32 0 0\n15138 106 0 32 1 0\n";
    near(agree(base, down), 200, 1e-9, "step: a move of the wrong sign");

    fails([&] { meas::read_model_steps(write("m0.txt", "# only a header\n")); }, "step: model output empty");
    fails([&] { meas::read_model_steps(write("m1.txt", "138 107 0 32 0\n")); }, "step: model line short");
    fails([&] { meas::read_model_steps(write("m2.txt", "138 10x7 0 32 0 0\n")); }, "step: model code garbled");
    fails([&] { meas::read_model_steps(scratch + "/none_steps.txt"); }, "step: model output missing");
    fails([&] { meas::step_response(meas::read_model_steps(write("m3.txt", "138 107 0 32 0 0\n5138 107 0 32 0 0\n")), 107); },
          "step: a run that never moves");
    fails([&] { meas::step_response(meas::read_model_steps(write("m4.txt", "138 108 0 32 0 0\n100 109 0 32 0 0\n")), 107); },
          "step: times out of order");
}

void test_states()
{
    std::vector<meas::LogicState> states = meas::read_states(cases() + "/loop_state.txt");
    check::that(states.size() == 2, "states: two lines", std::to_string(states.size()));
    std::string text = meas::resume_preset(states.back());
    for (const char* part : {"dut.even_idx = 7; dut.odd_idx = 6; dut.w_odd = 3; dut.last_up = 1;",
                             "dut.inv = 0; dut.duty_count = 30; dut.dcc_phase = 4; dut.ignore = 0;",
                             "dut.dir_hist = 85; dut.hist_valid = 127;",
                             "dut.lock_lclk = 1; dut.lock_s1 = 0; dut.lock_s2 = 0;", "dut.state = dut.S_TRACK;"})
        check::that(text.find(part) != std::string::npos, std::string("resume: ") + part, text);

    meas::LogicState searching = states.back();
    searching.state = 4;
    fails([&] { meas::resume_preset(searching); }, "resume: a run that ended outside tracking");
    fails([&] { meas::read_states(write("state_short.txt", "8127.0 5 7 6 3 1 0 30 4 85 127 1\n")); },
          "states: a missing field");
    fails([&] { meas::read_states(write("state_garbled.txt", "8127.0 5 7 6 3 1 0 30 4 85 1.5 1 0\n")); },
          "states: a fraction");
    fails([&] { meas::read_states(write("state_empty.txt", "\n")); }, "states: empty");
}

void test_carry()
{
    std::string levels = cases() + "/loop_core_levels.sp";
    meas::Netlist from = meas::read_netlist({cases() + "/loop_core_from.sp", levels});
    meas::Netlist to = meas::read_netlist({cases() + "/loop_core_to.sp", levels});
    check::that(from.cells.at("core").ports.size() == 6, "netlist: ports over a continuation");
    check::that(to.cells.at("top").ports.size() == 5, "netlist: top ports over a continuation");

    meas::NodeMap map = meas::core_node_map(from, "xcore", to, "xtop");
    check::that(map.to_prefix == "xtop.xc.", "map: core below the top", map.to_prefix);
    std::vector<meas::NodeValue> values = meas::read_node_values(cases() + "/loop_core_nodes.ic");
    std::vector<meas::NodeValue> carried = meas::carry_over(values, map);
    std::map<std::string, double> got;
    for (const meas::NodeValue& value : carried)
        got[value.node] = value.value;
    std::map<std::string, double> expected{{"vdd", 0.7},     {"pin_w", 0.21},     {"xtop.b", 0.65},
                                           {"q", 0.01},      {"xtop.ref", 0.69},  {"xtop.xc.mid", 0.35},
                                           {"xtop.xc.xinner.n1", 0.42}};
    check::that(got == expected, "carry: inner nodes, port nets through the top, bench nets dropped",
                std::to_string(got.size()) + " nodes");

    std::vector<meas::NodeValue> inner = meas::carry_over(values, map, true);
    check::that(inner.size() == 2 && inner[0].node == "xtop.xc.mid" && inner[1].node == "xtop.xc.xinner.n1",
                "carry: inner nodes alone", std::to_string(inner.size()) + " nodes");

    const meas::Instance& card = meas::only_instance(to, "top", "core");
    check::that(card.name == "xc" && card.nets.size() == 6 && card.nets[1] == "b" && card.nets[3] == "ref",
                "card: the core inside the top, nets in port order");
    fails([&] { meas::only_instance(to, "top", "nothing"); }, "card: no such cell inside");
    fails([&] { meas::only_instance(to, "nowhere", "core"); }, "card: no such parent");

    std::string core = ".subckt core a b out ref vdd vss\nxinner a mid vdd vss half\n.ends\n";
    std::string no_core = write("no_core.sp", core + ".subckt top vdd vss a out spare\nxload out vdd vss half\n"
                                                     ".ends\nxtop vdd 0 pin_w q spare_w top\n");
    fails([&] { meas::core_node_map(from, "xcore", meas::read_netlist({no_core}), "xtop"); },
          "map: top holds no core");
    std::string two_cores = write("two_cores.sp", core + ".subckt top vdd vss a out spare\n"
                                                         "xc1 a b out ref vdd vss core\nxc2 a b out ref vdd vss core\n"
                                                         ".ends\nxtop vdd 0 pin_w q spare_w top\n");
    fails([&] { meas::core_node_map(from, "xcore", meas::read_netlist({two_cores}), "xtop"); }, "map: two cores");
    std::string short_top = write("short_top.sp", "xtop vdd 0 pin_w q top\n");
    fails([&] { meas::core_node_map(from, "xcore", meas::read_netlist({short_top, levels}), "xtop"); },
          "map: a net missing on the top instance");
    fails([&] { meas::read_netlist({levels, levels}); }, "netlist: a cell defined twice");
    fails([&] { meas::core_node_map(from, "xcore2", to, "xtop"); }, "map: no such core instance");
    fails([&] { meas::read_netlist({write("open.sp", ".subckt a b c\nx1 b c d\n")}); }, "netlist: no .ends");
    fails([&] { meas::read_netlist({scratch + "/none.sp"}); }, "netlist: missing file");

    fails([&] { meas::read_node_values(write("nodes_garbled.ic", ".ic v(a) = 0.3q\n")); }, "nodes: garbled value");
    fails([&] { meas::read_node_values(write("nodes_card.ic", ".ic a = 0.3\n")); }, "nodes: not a node card");
    fails([&] { meas::read_node_values(write("nodes_none.ic", "* nothing\n")); }, "nodes: none");
    std::vector<meas::NodeValue> outside{{"pin", 0.2}, {"dq", 0.0}};
    fails([&] { meas::carry_over(outside, map); }, "carry: nothing inside the core");
}

void test_average()
{
    meas::Signal ramp{"ramp", {0, 1, 2, 4}, {0, 1, 2, 4}};
    near(meas::average(ramp, 0.5, 3.5), 2.0, 1e-12, "average: a ramp between samples");
    meas::Signal step{"step", {0, 1, 1.001, 3}, {0, 0, 1, 1}};
    near(meas::average(step, 0, 3), (2 - 0.0005) / 3, 1e-9, "average: weighted by time, not samples");
    fails([&] { meas::average(ramp, 2, 2); }, "average: empty window");
    fails([&] { meas::average(ramp, 1, 5); }, "average: outside the record");
}

// the whole IP over three updates: pins, dqs, ref, fb and the pump, with codes 227 and 228 in turn
struct WholeSpec {
    double period = 625 * ps;
    std::vector<double> edges{150 * ps, 150 * ps + 8 * 625 * ps, 150 * ps + 16 * 625 * ps};
    std::vector<int> codes{227, 228, 227, 228};
    double latency = 200 * ps;
    std::map<int, double> out{{226, -3 * ps}, {227, -2 * ps}, {228, 4 * ps}, {229, 5 * ps}, {230, 6 * ps}};
    std::map<int, double> fb{{226, -4 * ps}, {227, -2.5 * ps}, {228, 3 * ps}, {229, 4 * ps}, {230, 5 * ps}};
    double first_high = 0.45, last_high = 0.52;
    double pump_base = -0.045, pump_drift = 0.004, ripple = 0.003;
    double cycles = 19;
};

meas::Table whole_wave(const WholeSpec& spec)
{
    double period = spec.period;
    double t_end = spec.cycles * period;
    int last = int(spec.cycles) - 2;
    auto code_at = [&](double t) {
        std::size_t k = 0;
        while (k < spec.edges.size() && t >= spec.edges[k] + spec.latency)
            ++k;
        return spec.codes.at(k);
    };
    // a pulse with linear edges, crossing the middle exactly at rise and fall
    auto pulse = [](double t, double rise, double fall, double edge) {
        double up = std::min(std::max((t - rise) / edge + 0.5, 0.0), 1.0);
        double down = std::min(std::max((t - fall) / edge + 0.5, 0.0), 1.0);
        return up - down;
    };

    std::vector<double> time, ckp, ckn, dqs, ref, fb, vp, vn;
    for (double t = 0; t <= t_end + 0.1 * ps; t += 1 * ps) {
        double pin = 0, out = 0, r = 0, f = 0;
        for (int k = -1; k <= int(spec.cycles) + 1; ++k) {
            double edge = k * period + 20 * ps;
            pin += pulse(t, edge, edge + period / 2, 40 * ps);
            double out_rise = edge + spec.out.at(code_at(edge));
            double high = k == 0 ? spec.first_high : k == last ? spec.last_high : 0.5;
            out += pulse(t, out_rise, out_rise + high * period, 10 * ps);
            double ref_rise = edge + 30 * ps;
            r += pulse(t, ref_rise, ref_rise + period / 2, 10 * ps);
            double fb_rise = ref_rise + spec.fb.at(code_at(ref_rise));
            f += pulse(t, fb_rise, fb_rise + period / 2, 10 * ps);
        }
        double pump = spec.pump_base + spec.pump_drift * t / (t_end - period) +
                      spec.ripple * std::sin(2 * M_PI * t / period);
        time.push_back(t);
        ckp.push_back(0.2 + 0.3 * pin);
        ckn.push_back(0.5 - 0.3 * pin);
        dqs.push_back(0.7 * out);
        ref.push_back(0.7 * r);
        fb.push_back(0.7 * f);
        vp.push_back(0.35 + pump / 2);
        vn.push_back(0.35 - pump / 2);
    }
    return meas::Table("whole", {"time", "v(ckp)", "v(ckn)", "v(dqs)", "v(xtop.ref)", "v(xtop.xcore.fb)",
                                 "v(xtop.xcore.vp)", "v(xtop.xcore.vn)"},
                       {time, ckp, ckn, dqs, ref, fb, vp, vn});
}

std::string whole_log(const WholeSpec& spec, const std::vector<int>& late)
{
    std::string text;
    for (std::size_t k = 0; k < spec.edges.size(); ++k)
        text += log_line(spec.edges[k] / ps, spec.codes[k], spec.codes[k + 1], late[k], 1,
                         spec.codes[k + 1] > spec.codes[k]);
    return text;
}

meas::WholeRun judge(const WholeSpec& spec, const std::string& log, const std::string& name)
{
    return meas::judge_whole(meas::read_log(write(name, log)), whole_wave(spec), spec.period, 0.7,
                             1.5 * spec.period, 1.5 * ps, 0.01);
}

void test_whole()
{
    WholeSpec spec;
    meas::WholeRun good = judge(spec, whole_log(spec, {0, 1, 0}), "whole.txt");
    check::that(good.locked, "whole: a settled dither is locked");
    check::that(good.right_sign, "whole: every step follows its decision");
    check::that(good.reversals == 2, "whole: two reversals", std::to_string(good.reversals));
    check::that(good.period_from == 0 && good.period_to == 2, "whole: one dither period from update 0 to 2");
    check::that(good.code_low == 227 && good.code_high == 228, "whole: codes visited");
    near(good.count_ratio_min, 8.0, 1e-9, "whole: divider count, least");
    near(good.count_ratio_max, 8.0, 1e-9, "whole: divider count, most");
    // eight output edges at +4 ps and eight at -2 ps
    near(good.phase_ps, 1.0, 0.02, "whole: mean over the dither period");
    near(good.updates.at(1).detector_offset_ps, 3.0, 0.02, "whole: fb late at 228");
    near(good.updates.at(2).detector_offset_ps, -2.5, 0.02, "whole: fb early at 227");
    check::that(!good.updates.at(0).own && good.updates.at(1).own, "whole: the first decision is the earlier run's");
    // the first output period is 6 ps long because the code steps up at its end
    near(good.duty_start, 100 * 0.45 * 625 / 631, 0.05, "whole: duty of the first output period");
    near(good.duty_end, 52.0, 0.05, "whole: duty of the last output period");
    double t_end = spec.cycles * spec.period;
    double slope = spec.pump_drift / (t_end - spec.period);
    near(good.pump_start, spec.pump_base + slope * spec.period / 2, 2e-6, "whole: pump over the first period");
    near(good.pump_end, spec.pump_base + slope * (t_end - spec.period / 2), 2e-6, "whole: pump over the last period");
    check::that(good.pump_steady, "whole: 4 mV of drift is steady");

    WholeSpec drifting = spec;
    drifting.pump_drift = -0.015;
    meas::WholeRun drifted = judge(drifting, whole_log(drifting, {0, 1, 0}), "drift.txt");
    check::that(!drifted.pump_steady && !drifted.locked, "whole: 15 mV of drift is not locked");

    // a late read answered by a step up
    std::string wrong = log_line(spec.edges[0] / ps, 227, 228, 0, 1, 1) +
                        log_line(spec.edges[1] / ps, 228, 229, 1, 1, 1) + log_line(spec.edges[2] / ps, 229, 228, 1, 1, 0);
    check::that(!judge(spec, wrong, "wrong_step.txt").right_sign, "whole: a step against its decision");

    // a late read of an early fb
    WholeSpec swapped = spec;
    swapped.fb[227] = 2.5 * ps;
    swapped.fb[228] = -3 * ps;
    meas::WholeRun misread = judge(swapped, whole_log(swapped, {0, 1, 0}), "misread.txt");
    check::that(!misread.right_sign && !misread.locked, "whole: a decision against fb");

    // walking one way: no reversal, no dither period, no phase error
    WholeSpec walking = spec;
    walking.codes = {227, 228, 229, 230};
    meas::WholeRun walked = judge(walking, whole_log(walking, {0, 0, 0}), "walk.txt");
    check::that(walked.reversals == 0 && walked.period_from < 0 && !walked.locked, "whole: a walk has no dither");

    // one turn: the two own decisions around it bracket the lock point, and their mean stands in
    WholeSpec turning = spec;
    turning.codes = {227, 228, 229, 228};
    turning.fb[228] = -1 * ps;
    turning.fb[229] = 2 * ps;
    turning.out[228] = 1 * ps;
    turning.out[229] = 3 * ps;
    meas::WholeRun turned = judge(turning, whole_log(turning, {0, 0, 1}), "turn.txt");
    check::that(turned.locked && !turned.whole_period, "whole: a bracket after one turn is locked, not a whole period");
    check::that(turned.period_from == 0 && turned.period_to == 2, "whole: the bracket holds codes 228 and 229",
                std::to_string(turned.period_from) + " " + std::to_string(turned.period_to));
    near(turned.phase_ps, 2.0, 0.02, "whole: mean over the bracket");
    check::that(good.whole_period, "whole: a settled dither is a whole period");

    // a step down to the run's own lock point first, then the dither from update 1 to 3
    WholeSpec moved = spec;
    moved.edges.push_back(150 * ps + 24 * 625 * ps);
    moved.codes = {228, 227, 226, 227, 226};
    moved.out[227] = 1 * ps;
    moved.fb[227] = 0.5 * ps;
    moved.fb[226] = -2 * ps;
    moved.cycles = 26;
    meas::WholeRun later = judge(moved, whole_log(moved, {1, 1, 0, 1}), "moved.txt");
    check::that(later.locked && later.reversals == 2, "whole: a dither after one step is locked");
    check::that(later.period_from == 1 && later.period_to == 3, "whole: the period starts at update 1",
                std::to_string(later.period_from) + " " + std::to_string(later.period_to));
    near(later.phase_ps, -1.0, 0.02, "whole: mean of 226 and 227, not of 228");

    // a seven-cycle logic clock, first or last
    for (int first : {7, 8}) {
        WholeSpec uneven = spec;
        uneven.edges = {150 * ps, 150 * ps + first * 625 * ps, 150 * ps + 15 * 625 * ps};
        meas::WholeRun counted = judge(uneven, whole_log(uneven, {0, 1, 0}), "uneven.txt");
        near(counted.count_ratio_min, 7.0, 1e-9, "whole: the shorter count is least");
        near(counted.count_ratio_max, 8.0, 1e-9, "whole: the longer count is most");
        check::that(!counted.locked, "whole: a count of 7 is not locked");
    }

    fails([&] { judge(spec, log_line(150, 227, 228, 0, 1, 1), "one_edge.txt"); }, "whole: one logic clock edge");

    // a logic clock edge seen twice, 1 ps apart, at the start: the repeat is dropped, nothing else moves
    WholeSpec held = spec;
    held.edges.push_back(150 * ps + 24 * 625 * ps);
    held.codes = {227, 227, 228, 227, 228};
    held.cycles = 26;
    std::string plain = whole_log(held, {1, 0, 1, 0});
    std::string twice = log_line(150, 227, 227, 1, 1, 0) + log_line(151, 227, 227, 1, 1, 0) +
                        plain.substr(plain.find('\n') + 1);
    meas::WholeRun once = judge(held, plain, "held.txt");
    meas::WholeRun repeated = judge(held, twice, "held_twice.txt");
    check::that(once.dropped == 0 && repeated.dropped == 1, "whole: one repeat dropped",
                std::to_string(once.dropped) + " " + std::to_string(repeated.dropped));
    check::that(repeated.updates.size() == 4, "whole: four updates kept", std::to_string(repeated.updates.size()));
    near(repeated.count_ratio_min, 8.0, 1e-9, "whole: count after the dropped repeat");
    near(repeated.phase_ps, once.phase_ps, 1e-9, "whole: same phase with the repeat");
    check::that(repeated.locked == once.locked && once.locked, "whole: same lock with the repeat");
    // the same close pair, second entry moving a code or reading the other way: still an error
    fails([&] { judge(held, log_line(150, 227, 227, 1, 1, 0) + log_line(151, 227, 228, 1, 1, 1) +
                                plain.substr(plain.find('\n') + 1), "close_move.txt"); },
          "whole: a close pair that moves a code");
    fails([&] { judge(held, log_line(150, 227, 227, 1, 1, 0) + log_line(151, 227, 227, 0, 1, 0) +
                                plain.substr(plain.find('\n') + 1), "close_read.txt"); },
          "whole: a close pair that reads the other way");

    // drop_repeats on its own: close and equal is dropped; equal but a fill time apart, or moving, is kept
    int dropped = -1;
    auto log_of = [&](const std::string& text, const std::string& name) { return meas::read_log(write(name, text)); };
    std::vector<meas::Update> kept = meas::drop_repeats(
        log_of(log_line(172.5, 208, 208, 1, 1, 0) + log_line(173.5, 208, 208, 1, 1, 0) +
                   log_line(5172.5, 208, 207, 1, 1, 0), "repeat.txt"), 1e-9, dropped);
    check::that(dropped == 1 && kept.size() == 2 && kept[0].time_ps == 172.5 && kept[1].time_ps == 5172.5,
                "drop_repeats: the second of the close pair goes");
    kept = meas::drop_repeats(log_of(log_line(172.5, 208, 208, 1, 1, 0) + log_line(1272.5, 208, 208, 1, 1, 0),
                                     "apart.txt"), 1e-9, dropped);
    check::that(dropped == 0 && kept.size() == 2, "drop_repeats: a fill time apart is kept");
    kept = meas::drop_repeats(log_of(log_line(172.5, 208, 207, 1, 1, 0) + log_line(173.5, 208, 207, 1, 1, 0),
                                     "moving.txt"), 1e-9, dropped);
    check::that(dropped == 0 && kept.size() == 2, "drop_repeats: an entry that moves the code is kept");
    meas::Table missing("whole", {"time", "v(ckp)", "v(ckn)", "v(dqs)"}, {{0, 1e-9}, {0, 0}, {0, 0}, {0, 0}});
    fails([&] { meas::judge_whole(meas::read_log(write("whole2.txt", whole_log(spec, {0, 1, 0}))), missing,
                                  spec.period, 0.7, 1.5 * spec.period, 1.5 * ps, 0.01); },
          "whole: missing columns");
}

void test_figures()
{
    meas::Figures figures = meas::read_figures(write("run.log", "header\ntap_rise_0 = 1.5e-12\nwall_s = 3\n"));
    near(meas::figure(figures, "tap_rise_0"), 1.5e-12, 1e-20, "figures: value");
    fails([&] { meas::figure(figures, "tap_rise_1"); }, "figures: missing name");
    fails([&] { meas::read_figures(write("bad.log", "tap_rise_0 = 1.5p\n")); }, "figures: garbled value");
    fails([&] { meas::read_figures(write("none.log", "no figures here\n")); }, "figures: none");
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: test_loop SCRATCH_DIR\n";
        return 2;
    }
    scratch = argv[1];
    test_fit();
    test_stand_in_lag();
    test_wrap_and_plan();
    test_settling();
    test_states();
    test_carry();
    test_average();
    test_whole();
    test_step();
    test_figures();
    return check::summary();
}
