#include "check.hpp"
#include "standby.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <utility>
#include <vector>

namespace {

const double ps = 1e-12;
const double period = 625 * ps;
const double level = 0.35;

std::string standbycheck;
std::string cases;

using check::fails;
using check::near;
using check::that;

// pulses as (rise, fall) mid-level crossings with 20 ps linear edges, sampled every ps
meas::Signal pulses(const std::string& name, const std::vector<std::pair<double, double>>& list, double stop)
{
    meas::Signal signal{name, {}, {}};
    const double edge = 20 * ps;
    auto ramp = [&](double t, double at) { return std::min(1.0, std::max(0.0, (t - at) / edge + 0.5)); };
    for (long i = 0; i * ps <= stop + ps / 2; ++i) {
        double t = i * ps;
        double v = 0;
        for (const auto& [rise, fall] : list)
            v += ramp(t, rise) - ramp(t, fall);
        signal.time.push_back(t);
        signal.value.push_back(0.7 * std::min(1.0, std::max(0.0, v)));
    }
    return signal;
}

meas::Signal step_down(double at, double stop)
{
    return pulses("stby", {{-1.0, at}}, stop);
}

// differential pin voltage, crossing zero upward at first + k periods
meas::Signal pin_signal(double first, double stop)
{
    std::vector<std::pair<double, double>> list;
    for (int k = 0; first + k * period < stop; ++k)
        list.push_back({first + k * period, first + (k + 0.5) * period});
    meas::Signal pins = pulses("pins", list, stop);
    for (double& v : pins.value)
        v -= level;
    return pins;
}

const double pin_first = 40 * ps;
const double twin_lag = 177 * ps;

// twin at the given lag after each pin crossing, or twin_lag past the list; output gated until the
// crossing opens_at, then output_lag after the twin plus each shift
meas::ExitRun exit_case(double stby_fall, int opens_at, double output_lag, const std::vector<double>& shifts,
                        const std::vector<double>& highs, double stop, const std::vector<double>& twin_lags = {})
{
    auto lag = [&](std::size_t k) { return k < twin_lags.size() ? twin_lags[k] : twin_lag; };
    std::vector<std::pair<double, double>> twin, out;
    for (std::size_t k = 0; pin_first + double(k) * period + lag(k) < stop; ++k)
        twin.push_back({pin_first + double(k) * period + lag(k), pin_first + (k + 0.5) * period + lag(k)});
    for (std::size_t k = 0; k < shifts.size(); ++k) {
        std::size_t cycle = opens_at + k;
        double rise = pin_first + double(cycle) * period + lag(cycle) + output_lag + shifts[k];
        out.push_back({rise, rise + highs[k] * period});
    }
    return {step_down(stby_fall, stop), pin_signal(pin_first, stop), pulses("dqs", out, stop),
            pulses("rep_dqs", twin, stop)};
}

// without standby: the twin at the given lags after the pins, the output each given amount after it
meas::LockRun lock_case(const std::vector<double>& twin_lags, const std::vector<double>& output_twin, double stop)
{
    std::vector<std::pair<double, double>> twin, out;
    for (std::size_t k = 0; k < twin_lags.size(); ++k) {
        double rise = pin_first + double(k) * period + twin_lags[k];
        twin.push_back({rise, rise + period / 2});
        out.push_back({rise + output_twin[k], rise + output_twin[k] + period / 2});
    }
    return {pin_signal(pin_first, stop), pulses("dqs", out, stop), pulses("rep_dqs", twin, stop)};
}

meas::LockRun steady_lock(double output_twin, double stop)
{
    std::size_t cycles = std::size_t((stop - pin_first - twin_lag) / period) + 1;
    return lock_case(std::vector<double>(cycles, twin_lag), std::vector<double>(cycles, output_twin), stop);
}

using check::Result;
using check::value_of;

Result cli(const std::string& arguments) { return check::run(standbycheck, arguments); }

void known_exit()
{
    double stop = 10 * period;
    double fall = 2.0 * period;
    meas::ExitRun run = exit_case(fall, 5, 0.5 * ps, {1 * ps, 1 * ps, 1 * ps, 2 * ps, 1 * ps},
                                  {0.49, 0.515, 0.5, 0.5, 0.5}, stop);
    meas::LockRun lock = steady_lock(0.5 * ps, stop);
    meas::StandbyExit result = meas::judge_exit(run, lock, level, period, 0.4 * ps, 4);
    near(result.window.stby_fall, fall, 0.1 * ps, "stby falling edge");
    that(result.shifts.size() == 5, "every output edge from the window start");
    near(result.lock_offsets.front(), twin_lag, 0.02 * ps, "lock offset is the twin after the pins");
    near(result.shift_worst, 2.1 * ps, 0.02 * ps, "shift against the pins, less lock and dither offsets");
    near(result.output_twin_worst, 0.5 * ps, 0.02 * ps, "output against the twin without standby");
    near(result.twin_shift_worst, 0, 0.02 * ps, "twin as without standby");
    near(result.lock_spread, 0, 0.02 * ps, "lock offset the same at every cycle");
    near(result.duty_min, 0.49, 0.0005, "lowest duty");
    near(result.duty_max, 0.515, 0.0005, "highest duty");
    near(result.first_edge_cycles, (pin_first + 5 * period + twin_lag + 1.5 * ps - fall) / period, 0.001,
         "first edge");
    near(result.last_period, period - 1 * ps, 0.05 * ps, "last output period");
    near(result.closed_max, 0, 1e-6, "output low in standby");

    meas::StandbyExit other = meas::judge_exit(run, lock, level, period, -0.4 * ps, 4);
    near(other.shift_worst, 2.9 * ps, 0.02 * ps, "dither offset sign");
}

void constant_error()
{
    // every edge after the exit 3 ps late of lock shows in full, where the run's own last edge hid it
    double stop = 10 * period;
    meas::LockRun lock = steady_lock(0, stop);
    meas::ExitRun late = exit_case(2.0 * period, 5, 3 * ps, {0, 0, 0, 0, 0}, {0.5, 0.5, 0.5, 0.5, 0.5}, stop);
    near(meas::judge_exit(late, lock, level, period, 0, 4).shift_worst, 3 * ps, 0.02 * ps, "constant late error");
    meas::ExitRun early = exit_case(2.0 * period, 5, -3 * ps, {0, 0, 0, 0, 0}, {0.5, 0.5, 0.5, 0.5, 0.5}, stop);
    near(meas::judge_exit(early, lock, level, period, 0, 4).shift_worst, -3 * ps, 0.02 * ps, "constant early error");

    // a delay in the gate's path: the output late of the twin in both runs shows in the shift and against the twin
    meas::LockRun slow = steady_lock(10 * ps, stop);
    meas::ExitRun gated = exit_case(2.0 * period, 5, 10 * ps, {0, 0, 0, 0, 0}, {0.5, 0.5, 0.5, 0.5, 0.5}, stop);
    meas::StandbyExit delayed = meas::judge_exit(gated, slow, level, period, 0, 4);
    near(delayed.shift_worst, 10 * ps, 0.02 * ps, "path delay in the shift");
    near(delayed.output_twin_worst, 10 * ps, 0.02 * ps, "path delay against the twin");

    // the twin moved by the exit is not taken as lock
    std::vector<double> moved(20, twin_lag + 1 * ps);
    meas::ExitRun both = exit_case(2.0 * period, 5, 0, {0, 0, 0, 0, 0}, {0.5, 0.5, 0.5, 0.5, 0.5}, stop, moved);
    meas::StandbyExit result = meas::judge_exit(both, lock, level, period, 0, 4);
    near(result.twin_shift_worst, 1 * ps, 0.02 * ps, "twin against the run without standby");
    near(result.shift_worst, 1 * ps, 0.02 * ps, "output against the run without standby, not the twin");
}

void shared_start()
{
    // both runs drift the same way from their start: each cycle against its own cycle leaves nothing
    double stop = 10 * period;
    std::vector<double> drift;
    for (int k = 0; k < 16; ++k)
        drift.push_back(twin_lag - 4 * ps * std::pow(0.5, k));
    meas::ExitRun run = exit_case(2.0 * period, 5, 0.5 * ps, {0, 0, 0, 0, 0}, {0.5, 0.5, 0.5, 0.5, 0.5}, stop, drift);
    std::vector<double> lags(drift.begin(), drift.begin() + 10);
    meas::LockRun lock = lock_case(lags, std::vector<double>(10, 0.5 * ps), stop);
    meas::StandbyExit result = meas::judge_exit(run, lock, level, period, 0, 4);
    near(result.shift_worst, 0.5 * ps, 0.02 * ps, "shared drift cancels");
    near(result.lock_spread, 4 * ps * (std::pow(0.5, 5) - std::pow(0.5, 9)), 0.02 * ps, "drift over the window");

    // a lock offset near a whole period stays in one piece
    std::vector<double> around{624.8 * ps, 625.3 * ps, 624.8 * ps, 625.3 * ps, 624.8 * ps,
                               625.3 * ps, 624.8 * ps, 625.3 * ps, 624.8 * ps};
    meas::ExitRun wrap = exit_case(2.0 * period, 4, 0.5 * ps, {0, 0, 0, 0}, {0.5, 0.5, 0.5, 0.5}, stop, around);
    meas::LockRun held = lock_case(around, std::vector<double>(9, 0.5 * ps), stop);
    meas::StandbyExit folded = meas::judge_exit(wrap, held, level, period, 0, 4);
    near(folded.lock_spread, 0.5 * ps, 0.02 * ps, "spread across a whole period");
    near(folded.shift_worst, 0.5 * ps, 0.02 * ps, "shift across a whole period");
}

void worst_in_both_orders()
{
    double stop = 10 * period;
    double fall = 2.0 * period;
    meas::LockRun lock = steady_lock(0, stop);
    meas::ExitRun first = exit_case(fall, 5, 0, {2 * ps, -3 * ps, -3 * ps, 1 * ps}, {0.5, 0.5, 0.5, 0.5}, stop);
    meas::ExitRun second = exit_case(fall, 5, 0, {-3 * ps, 2 * ps, 2 * ps, 1 * ps}, {0.5, 0.5, 0.5, 0.5}, stop);
    near(meas::judge_exit(first, lock, level, period, 0, 4).shift_worst, -3 * ps, 0.02 * ps,
         "largest shift, negative last");
    near(meas::judge_exit(second, lock, level, period, 0, 4).shift_worst, -3 * ps, 0.02 * ps,
         "largest shift, negative first");

    meas::ExitRun low_first = exit_case(fall, 5, 0, {0, 0, 0, 0}, {0.485, 0.5, 0.51, 0.5}, stop);
    meas::ExitRun low_last = exit_case(fall, 5, 0, {0, 0, 0, 0}, {0.51, 0.5, 0.485, 0.5}, stop);
    meas::StandbyExit c = meas::judge_exit(low_first, lock, level, period, 0, 4);
    meas::StandbyExit d = meas::judge_exit(low_last, lock, level, period, 0, 4);
    near(c.duty_min, 0.485, 0.0005, "lowest duty first");
    near(d.duty_min, 0.485, 0.0005, "lowest duty last");
    near(c.duty_max, 0.51, 0.0005, "highest duty last");
    near(d.duty_max, 0.51, 0.0005, "highest duty first");

    meas::ExitRun positive = exit_case(fall, 5, 0, {-1 * ps, 2.5 * ps, 0}, {0.5, 0.5, 0.5}, stop);
    near(meas::judge_exit(positive, lock, level, period, 0, 4).shift_worst, 2.5 * ps, 0.02 * ps,
         "largest shift keeps its sign");

    // the output against the twin, largest entry in either order
    std::vector<double> lags(10, twin_lag);
    meas::ExitRun run = exit_case(fall, 5, 0, {0, 0, 0, 0}, {0.5, 0.5, 0.5, 0.5}, stop);
    meas::LockRun a = lock_case(lags, {0, 0, 0, 0, 0, 0.3 * ps, -1.2 * ps, 0.9 * ps, 0.3 * ps, 0}, stop);
    meas::LockRun b = lock_case(lags, {0, 0, 0, 0, 0, 0.3 * ps, 0.9 * ps, -1.2 * ps, 0.3 * ps, 0}, stop);
    near(meas::judge_exit(run, a, level, period, 0, 4).output_twin_worst, -1.2 * ps, 0.02 * ps,
         "output against twin, negative first");
    near(meas::judge_exit(run, b, level, period, 0, 4).output_twin_worst, -1.2 * ps, 0.02 * ps,
         "output against twin, negative last");
}

void window_start()
{
    // stby falls at 2.75 periods, so the window opens at 5.75 and the edge at 5.35 is outside it
    double stop = 10 * period;
    double fall = 2.75 * period;
    meas::ExitRun run = exit_case(fall, 5, 0, {-20 * ps, 0, 0, 0, 0}, {0.3, 0.5, 0.5, 0.5, 0.5}, stop);
    meas::StandbyExit result = meas::judge_exit(run, steady_lock(0, stop), level, period, 0, 4);
    that(result.shifts.size() == 4, "edge before the window left out");
    near(result.shift_worst, 0, 0.02 * ps, "shift from the window on");
    near(result.duty_min, 0.5, 0.0005, "short pulse before the window left out");

    meas::ExitWindow window = meas::exit_window(run, level, period, 4);
    near(window.start, fall + 3 * period, 0.1 * ps, "window start");
    near(window.edges.back(), pin_first + 9 * period + twin_lag, 0.02 * ps, "last judged edge");
}

void missing_pulse()
{
    // the gate opens only in the fifth cycle after stby falls
    double stop = 11 * period;
    double fall = 2.75 * period;
    meas::LockRun lock = steady_lock(0, stop);
    meas::ExitRun late = exit_case(fall, 7, 0, {0, 0, 0}, {0.5, 0.5, 0.5}, stop);
    near(meas::judge_exit(late, lock, level, period, 0, 4).duty_min, 0, 1e-9, "no pulse in the fourth cycle");

    fall = 2.0 * period;
    meas::ExitRun gap = exit_case(fall, 5, 0, {0, 0, 0, 0}, {0.5, 0.5, 0.5, 0.5}, stop);
    double first = pin_first + twin_lag;
    gap.out = pulses("dqs", {{first + 5 * period, first + 5.5 * period},
                             {first + 7 * period, first + 7.5 * period},
                             {first + 8 * period, first + 8.5 * period}}, stop);
    near(meas::judge_exit(gap, lock, level, period, 0, 4).duty_min, 0, 1e-9, "a pulse missing after the first");
}

void bad_input()
{
    double stop = 10 * period;
    double fall = 2.75 * period;
    meas::ExitRun run = exit_case(fall, 5, 0, {0, 0, 0, 0}, {0.5, 0.5, 0.5, 0.5}, stop);
    meas::LockRun lock = steady_lock(0, stop);
    auto judge = [&](const meas::ExitRun& exit, const meas::LockRun& held, double per) {
        meas::judge_exit(exit, held, level, per, 0, 4);
    };
    auto with = [&](meas::Signal meas::ExitRun::*member, const meas::Signal& signal) {
        meas::ExitRun changed = run;
        changed.*member = signal;
        return changed;
    };
    meas::Signal flat = run.pins;
    for (double& v : flat.value)
        v = -0.1;
    fails([&] { judge(with(&meas::ExitRun::stby, pulses("stby", {}, stop)), lock, period); }, "stby that never falls");
    fails([&] { judge(with(&meas::ExitRun::out, pulses("dqs", {}, stop)), lock, period); }, "output that never opens");
    fails([&] { judge(with(&meas::ExitRun::pins, flat), lock, period); }, "exit pins that never cross");
    fails([&] { judge(with(&meas::ExitRun::twin, pulses("rep_dqs", {}, stop)), lock, period); },
          "exit twin without an edge");
    fails([&] { judge(run, {flat, lock.out, lock.twin}, period); }, "lock pins that never cross");
    fails([&] { judge(run, {lock.pins, pulses("dqs", {}, stop), lock.twin}, period); }, "lock output without an edge");
    fails([&] { judge(run, {lock.pins, lock.out, pulses("rep_dqs", {}, stop)}, period); },
          "lock twin without an edge");
    fails([&] { judge(run, steady_lock(0, 8.2 * period), period); }, "lock run that stops before the last cycle");
    fails([&] { judge(run, lock, 0); }, "zero period");
    fails([&] { judge(with(&meas::ExitRun::stby, step_down(0.5 * period, stop)), lock, period); },
          "stby falling in the first period");
    meas::ExitRun quiet = exit_case(1.3 * period, 4, 0, {0, 0, 0, 0, 0}, {0.5, 0.5, 0.5, 0.5, 0.5}, stop,
                                    {400 * ps, 400 * ps});
    quiet.twin = pulses("rep_dqs", {{pin_first + 2 * period + twin_lag, pin_first + 2.5 * period + twin_lag}}, stop);
    fails([&] { judge(quiet, lock, period); }, "gate input quiet while the gate is closed");
}

void line_point()
{
    meas::LineFit fit;
    for (int k = 0; k <= 64; ++k) {
        fit.tap_rise.push_back(k * 13 * ps);
        fit.tap_fall.push_back(k * 12 * ps);
    }
    for (int w = 0; w <= 16; ++w) {
        fit.frac_rise.push_back(w / 16.0);
        fit.frac_fall.push_back(w / 16.0);
    }
    fit.base_rise = 120 * ps;
    fit.base_fall = 110 * ps;
    meas::LinePoint point = meas::line_point(fit, 229);
    near(point.rise, 120 * ps + 229 * 13 * ps / 16, 0.001 * ps, "rising delay at 229");
    near(point.fall, 110 * ps + 229 * 12 * ps / 16, 0.001 * ps, "falling delay at 229");
    near(point.step_rise, 13 * ps / 16, 0.001 * ps, "step up from 229");
    fails([&] { meas::line_point(fit, 1024); }, "no code above the top");
}

void command_line()
{
    // pins crossing at 40 ps + k * 625 ps and the twin 177 ps after them in both files; in the run without
    // standby the output follows the twin by 0.5 ps, in the exit run by 1.0 ps but 0.9 ps at the fourth edge
    std::string exit = cases + "/standby_exit.dat";
    std::string lock = cases + "/standby_lock.dat";
    std::string both = "'" + exit + "' '" + lock + "'";
    Result good = cli("exit " + both + " --level 0.35 --period 625e-12 --dither-offset 0.4e-12");
    that(good.status == 0, "exit runs on the case");
    near(value_of(good, "phase_shift_ps"), 0.6, 0.02, "case shift");
    near(value_of(good, "output_twin_ps"), 0.5, 0.02, "case output against the twin");
    near(value_of(good, "lock_offset_ps"), 177, 0.02, "case lock offset");
    near(value_of(good, "duty_min_pct"), 49.0, 0.05, "case lowest duty");
    near(value_of(good, "duty_max_pct"), 51.5, 0.05, "case highest duty");
    Result early = cli("exit " + both + " --level 0.35 --period 625e-12 --dither-offset 3e-12");
    near(value_of(early, "phase_shift_ps"), 2.1, 0.02, "size of a negative shift");
    near(value_of(early, "phase_shift_signed_ps"), -2.1, 0.02, "sign of a negative shift");
    Result window = cli("window '" + exit + "' --level 0.35 --period 625e-12");
    near(value_of(window, "last_edge_s") * 1e12, 40 + 9 * 625 + 178, 0.02, "case last judged edge");

    std::string options = " --level 0.35 --period 625e-12 --dither-offset 0";
    that(cli("exit '" + cases + "/standby_exit_no_fall.dat' '" + lock + "'" + options).status != 0,
         "case where stby never falls");
    that(cli("exit '" + cases + "/garbled.dat' '" + lock + "'" + options).status != 0, "garbled file");
    that(cli("exit " + both + options + " --twin 'v(none)'").status != 0, "missing column");
    that(cli("exit '" + lock + "' '" + lock + "'" + options).status != 0, "lock run given as the exit run");
    that(cli("exit '" + exit + "'" + options).status != 0, "no lock run");
    that(cli("exit " + both + " --level 0.35 --dither-offset 0").status != 0, "missing period");
    that(cli("exit " + both + " --level 0.35 --period 625e-12").status != 0, "missing dither offset");
    that(cli("exit '" + exit + "' '" + cases + "/standby_missing.dat'" + options).status != 0, "missing file");
}

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_standby STANDBYCHECK CASES\n");
        return 2;
    }
    standbycheck = argv[1];
    cases = argv[2];
    known_exit();
    constant_error();
    shared_start();
    worst_in_both_orders();
    window_start();
    missing_pulse();
    bad_input();
    line_point();
    command_line();
    return check::summary();
}
