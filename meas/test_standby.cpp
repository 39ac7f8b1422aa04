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

// twin from the first rise on, output gated until it opens, both with the given phase
struct Exit {
    meas::Signal stby, out, twin;
};

Exit exit_case(double stby_fall, double twin_first, int opens_at, const std::vector<double>& shifts,
               const std::vector<double>& highs, double stop)
{
    std::vector<std::pair<double, double>> twin, out;
    for (int k = 0; twin_first + k * period < stop; ++k)
        twin.push_back({twin_first + k * period, twin_first + (k + 0.5) * period});
    for (std::size_t k = 0; k < shifts.size(); ++k) {
        double rise = twin_first + (opens_at + double(k)) * period + shifts[k];
        out.push_back({rise, rise + highs[k] * period});
    }
    return {step_down(stby_fall, stop), pulses("dqs", out, stop), pulses("rep_dqs", twin, stop)};
}

struct Result {
    int status;
    std::map<std::string, double> values;
};

Result cli(const std::string& arguments)
{
    Result result{-1, {}};
    std::string command = "'" + standbycheck + "' " + arguments + " 2>/dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return result;
    std::string output;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name, equals;
        double value = 0;
        if (fields >> name >> equals >> value && equals == "=")
            result.values[name] = value;
    }
    return result;
}

double value_of(const Result& result, const std::string& name)
{
    auto found = result.values.find(name);
    return found == result.values.end() ? NAN : found->second;
}

void known_exit()
{
    double stop = 10 * period;
    double fall = 2.0 * period;
    Exit run = exit_case(fall, 100 * ps, 5, {1.5 * ps, 1.5 * ps, 1.5 * ps, 2.5 * ps, 1.5 * ps},
                         {0.49, 0.515, 0.5, 0.5, 0.5}, stop);
    meas::StandbyExit result = meas::judge_exit(run.stby, run.out, run.twin, level, period, 0.4 * ps, 4);
    near(result.stby_fall, fall, 0.1 * ps, "stby falling edge");
    near(result.reference, 100 * ps + 9 * period + 1.9 * ps, 0.1 * ps, "lock edge is the last edge plus the offset");
    near(result.shift_worst, 0.6 * ps, 0.05 * ps, "shift against the lock edge");
    near(result.duty_min, 0.49, 0.0005, "lowest duty");
    near(result.duty_max, 0.515, 0.0005, "highest duty");
    near(result.first_edge_cycles, (100 * ps + 5 * period + 1.5 * ps - fall) / period, 0.001, "first edge");
    that(result.shifts.size() == 5, "every output edge from the window start");
    near(result.twin_shift, 0, 0.05 * ps, "twin holds its phase");
    near(result.output_twin, 1.5 * ps, 0.05 * ps, "output against the twin");
    near(result.last_period, period - 1 * ps, 0.05 * ps, "last output period");
    near(result.closed_max, 0, 1e-6, "output low in standby");

    // the same edges with the offset of the other sign
    meas::StandbyExit other = meas::judge_exit(run.stby, run.out, run.twin, level, period, -0.4 * ps, 4);
    near(other.shift_worst, 1.4 * ps, 0.05 * ps, "offset sign");
}

void worst_in_both_orders()
{
    double stop = 10 * period;
    double fall = 2.0 * period;
    Exit first = exit_case(fall, 100 * ps, 5, {2 * ps, -3 * ps, -3 * ps, 1 * ps}, {0.5, 0.5, 0.5, 0.5}, stop);
    Exit second = exit_case(fall, 100 * ps, 5, {-3 * ps, 2 * ps, 2 * ps, 1 * ps}, {0.5, 0.5, 0.5, 0.5}, stop);
    meas::StandbyExit a = meas::judge_exit(first.stby, first.out, first.twin, level, period, 0, 4);
    meas::StandbyExit b = meas::judge_exit(second.stby, second.out, second.twin, level, period, 0, 4);
    near(a.shift_worst, -4 * ps, 0.05 * ps, "largest shift, negative last");
    near(b.shift_worst, -4 * ps, 0.05 * ps, "largest shift, negative first");

    Exit low_first = exit_case(fall, 100 * ps, 5, {0, 0, 0, 0}, {0.485, 0.5, 0.51, 0.5}, stop);
    Exit low_last = exit_case(fall, 100 * ps, 5, {0, 0, 0, 0}, {0.51, 0.5, 0.485, 0.5}, stop);
    meas::StandbyExit c = meas::judge_exit(low_first.stby, low_first.out, low_first.twin, level, period, 0, 4);
    meas::StandbyExit d = meas::judge_exit(low_last.stby, low_last.out, low_last.twin, level, period, 0, 4);
    near(c.duty_min, 0.485, 0.0005, "lowest duty first");
    near(d.duty_min, 0.485, 0.0005, "lowest duty last");
    near(c.duty_max, 0.51, 0.0005, "highest duty last");
    near(d.duty_max, 0.51, 0.0005, "highest duty first");

    Exit positive = exit_case(fall, 100 * ps, 5, {-1 * ps, 2.5 * ps, 0}, {0.5, 0.5, 0.5}, stop);
    meas::StandbyExit e = meas::judge_exit(positive.stby, positive.out, positive.twin, level, period, 0, 4);
    near(e.shift_worst, 2.5 * ps, 0.05 * ps, "largest shift keeps its sign");
}

void window_start()
{
    // stby falls at 2.75 periods, so the window opens at 5.75 and the edge at 5.16 is outside it
    double stop = 10 * period;
    double fall = 2.75 * period;
    Exit run = exit_case(fall, 100 * ps, 5, {-20 * ps, 0, 0, 0, 0}, {0.3, 0.5, 0.5, 0.5, 0.5}, stop);
    meas::StandbyExit result = meas::judge_exit(run.stby, run.out, run.twin, level, period, 0, 4);
    that(result.shifts.size() == 4, "edge before the window left out");
    near(result.shift_worst, 0, 0.05 * ps, "shift from the window on");
    near(result.duty_min, 0.5, 0.0005, "short pulse before the window left out");
}

void missing_pulse()
{
    // the gate opens only in the fifth cycle after stby falls
    double stop = 11 * period;
    double fall = 2.75 * period;
    Exit late = exit_case(fall, 100 * ps, 7, {0, 0, 0}, {0.5, 0.5, 0.5}, stop);
    meas::StandbyExit result = meas::judge_exit(late.stby, late.out, late.twin, level, period, 0, 4);
    near(result.duty_min, 0, 1e-9, "no pulse in the fourth cycle");

    fall = 2.0 * period;
    Exit gap = exit_case(fall, 100 * ps, 5, {0, 0, 0, 0}, {0.5, 0.5, 0.5, 0.5}, stop);
    gap.out = pulses("dqs", {{100 * ps + 5 * period, 100 * ps + 5.5 * period},
                             {100 * ps + 7 * period, 100 * ps + 7.5 * period},
                             {100 * ps + 8 * period, 100 * ps + 8.5 * period}}, stop);
    meas::StandbyExit skipped = meas::judge_exit(gap.stby, gap.out, gap.twin, level, period, 0, 4);
    near(skipped.duty_min, 0, 1e-9, "a pulse missing after the first");
}

void bad_input()
{
    double stop = 10 * period;
    double fall = 2.75 * period;
    Exit run = exit_case(fall, 100 * ps, 5, {0, 0, 0, 0}, {0.5, 0.5, 0.5, 0.5}, stop);
    fails([&] { meas::judge_exit(pulses("stby", {}, stop), run.out, run.twin, level, period, 0, 4); },
          "stby that never falls");
    fails([&] { meas::judge_exit(run.stby, run.out, pulses("rep_dqs", {}, stop), level, period, 0, 4); },
          "twin without an edge");
    fails([&] { meas::judge_exit(run.stby, pulses("dqs", {}, stop), run.twin, level, period, 0, 4); },
          "output that never opens");
    fails([&] { meas::judge_exit(run.stby, run.out, run.twin, level, 0, 0, 4); }, "zero period");
    fails([&] { meas::judge_exit(step_down(0.5 * period, stop), run.out, run.twin, level, period, 0, 4); },
          "stby falling in the first period");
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
    std::string wave = cases + "/standby_exit.dat";
    Result good = cli("exit '" + wave + "' --level 0.35 --period 625e-12 --dither-offset 0.4e-12");
    that(good.status == 0, "exit runs on the case");
    near(value_of(good, "phase_shift_ps"), 0.6, 0.05, "case shift");
    near(value_of(good, "duty_min_pct"), 49.0, 0.05, "case lowest duty");
    near(value_of(good, "duty_max_pct"), 51.5, 0.05, "case highest duty");
    Result early = cli("exit '" + wave + "' --level 0.35 --period 625e-12 --dither-offset 3e-12");
    near(value_of(early, "phase_shift_ps"), 3.0, 0.05, "size of a negative shift");
    near(value_of(early, "phase_shift_signed_ps"), -3.0, 0.05, "sign of a negative shift");

    that(cli("exit '" + cases + "/standby_exit_no_fall.dat' --level 0.35 --period 625e-12 --dither-offset 0")
                 .status != 0,
         "case where stby never falls");
    that(cli("exit '" + cases + "/garbled.dat' --level 0.35 --period 625e-12 --dither-offset 0").status != 0,
         "garbled file");
    that(cli("exit '" + wave + "' --level 0.35 --period 625e-12 --dither-offset 0 --twin 'v(none)'").status != 0,
         "missing column");
    that(cli("exit '" + wave + "' --level 0.35 --dither-offset 0").status != 0, "missing period");
    that(cli("exit '" + cases + "/standby_missing.dat' --level 0.35 --period 625e-12 --dither-offset 0").status != 0,
         "missing file");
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
    worst_in_both_orders();
    window_start();
    missing_pulse();
    bad_input();
    line_point();
    command_line();
    return check::summary();
}
