#include "check.hpp"
#include "loop.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace {

const double ps = 1e-12;

std::string scratch;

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
    meas::LineFit fit = meas::fit_line(taps_figures(11 * ps, 10 * ps), steps_figures(11 * ps), 32, 10 * ps);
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
    fails([&] { meas::fit_line(missing, steps_figures(11 * ps), 32, 10 * ps); }, "fit: missing tap");
    meas::Figures reversed = steps_figures(11 * ps);
    reversed["cell_rise"] = -11 * ps;
    fails([&] { meas::fit_line(taps_figures(11 * ps, 10 * ps), reversed, 32, 10 * ps); }, "fit: od before ev");

    std::string text = meas::verilog_include(fit);
    check::that(text.find("tap_rise[64] = 704.000000;") != std::string::npos, "include holds ps");
}

void test_wrap_and_plan()
{
    double period = 625 * ps;
    near(meas::wrap(330 * ps, period), -295 * ps, 1e-15, "wrap above half a period");
    near(meas::wrap(-330 * ps, period), 295 * ps, 1e-15, "wrap below");
    near(meas::wrap(3 * ps + 2 * period, period), 3 * ps, 1e-15, "wrap whole periods");

    meas::LineFit fit = meas::fit_line(taps_figures(10 * ps, 10 * ps), steps_figures(10 * ps), 32, 0);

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

    // read early by 40 ps instead: inv 0 reads late at tap 0, so inv 1, first lock at 76
    meas::Plan early = meas::plan_start(fit, 512, 0, -40 * ps, period, 5);
    check::that(early.inv == 1 && early.lock_position == 76, "plan: sign of the probe offset",
          "inv " + std::to_string(early.inv) + " lock " + std::to_string(early.lock_position));
    check::that(early.start_position == 81, "plan: nearer start, above across tap 5",
          std::to_string(early.start_position));

    // a line too short for the period
    meas::LineFit short_line = meas::fit_line(taps_figures(1 * ps, 1 * ps), steps_figures(1 * ps), 32, 0);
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

// pins, dqs, ref and fb over ten cycles; fb and dqs offset from the pins
meas::Table ten_cycle_wave(double period, double out_offset, double fb_offset)
{
    std::vector<double> time, ckp, ckn, dqs, ref, fb;
    double step = 1 * ps;
    auto square = [&](double t, double shift) {
        double phase = std::fmod(t - shift + 100 * period, period) / period;
        return phase < 0.5 ? 0.7 : 0.0;
    };
    for (double t = 0; t <= 10 * period; t += step) {
        time.push_back(t);
        ckp.push_back(0.35 + (square(t, 0) - 0.35) * 0.3 / 0.7);
        ckn.push_back(0.35 - (square(t, 0) - 0.35) * 0.3 / 0.7);
        dqs.push_back(square(t, out_offset));
        ref.push_back(square(t, 20 * ps));
        fb.push_back(square(t, 20 * ps + fb_offset));
    }
    return meas::Table("wave", {"time", "v(ckp)", "v(ckn)", "v(dqs)", "v(xtop.ref)", "v(xtop.xcore.fb)"},
                       {time, ckp, ckn, dqs, ref, fb});
}

void test_ten_cycles()
{
    double period = 625 * ps;
    meas::Table late_wave = ten_cycle_wave(period, 3 * ps, 4 * ps);
    std::string good = log_line(700, 466, 466, 0, 1, 0) + log_line(700 + 8 * 625, 466, 465, 1, 1, 0);
    meas::TenCycles result =
        meas::judge_ten_cycles(meas::read_log(write("ten.txt", good)), late_wave, period, 0.7, 3 * period, 1.5 * ps);
    near(result.count_ratio, 8.0, 1e-9, "ten: divider count");
    near(result.phase_ps, 3.0, 0.6, "ten: output against the pins");
    near(result.detector_offset_ps, 4.0, 0.6, "ten: fb against ref");
    check::that(result.right_sign, "ten: late read, step down");

    // late at the detector but the logic stepped up
    std::string wrong = log_line(700, 466, 466, 0, 1, 0) + log_line(700 + 8 * 625, 466, 467, 0, 1, 1);
    check::that(!meas::judge_ten_cycles(meas::read_log(write("wrong.txt", wrong)), late_wave, period, 0.7, 3 * period,
                                  1.5 * ps)
               .right_sign,
          "ten: an early read of a late fb is the wrong sign");

    // early fb, early read, step up
    meas::Table early_wave = ten_cycle_wave(period, -3 * ps, -4 * ps);
    std::string up = log_line(700, 466, 466, 1, 1, 1) + log_line(700 + 8 * 625, 466, 467, 0, 1, 1);
    meas::TenCycles early =
        meas::judge_ten_cycles(meas::read_log(write("up.txt", up)), early_wave, period, 0.7, 3 * period, 1.5 * ps);
    check::that(early.right_sign, "ten: early read, step up");
    near(early.phase_ps, -3.0, 0.6, "ten: sign of the output offset");

    // a seven-cycle logic clock
    std::string seven = log_line(700, 466, 466, 0, 1, 0) + log_line(700 + 7 * 625, 466, 465, 1, 1, 0);
    near(meas::judge_ten_cycles(meas::read_log(write("seven.txt", seven)), late_wave, period, 0.7, 3 * period,
                                1.5 * ps)
             .count_ratio,
         7.0, 1e-9, "ten: a wrong count shows");

    fails([&] { meas::judge_ten_cycles(meas::read_log(write("one.txt", log_line(700, 1, 1, 0, 1, 0))), late_wave,
                                       period, 0.7, 3 * period, 1.5 * ps); },
          "ten: one logic clock edge");
    meas::Table missing("wave", {"time", "v(ckp)", "v(ckn)"}, {{0, 1e-9}, {0, 0}, {0, 0}});
    fails([&] { meas::judge_ten_cycles(meas::read_log(write("ten2.txt", good)), missing, period, 0.7, 3 * period,
                                       1.5 * ps); },
          "ten: missing column");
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
    test_wrap_and_plan();
    test_settling();
    test_ten_cycles();
    test_figures();
    return check::summary();
}
