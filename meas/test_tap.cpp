#include "check.hpp"
#include "tap.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace {

const double ps = 1e-12;
const double ns = 1e-9;

std::string tapmeas;
std::string cases;

using check::fails;
using check::near;

// logic waveform with 10 ps ramps between the given mid-level crossing times, sampled every picosecond
meas::Signal clock_from(const std::vector<double>& crossings, bool starts_high, double stop)
{
    meas::Signal signal{"out", {}, {}};
    const double ramp = 10 * ps;
    for (long i = 0; i <= std::lround(stop / ps); ++i) {
        double t = static_cast<double>(i) * ps;
        bool high = starts_high;
        double v = high ? 0.7 : 0.0;
        for (double mid : crossings) {
            if (t < mid - ramp / 2)
                break;
            double target = high ? 0.0 : 0.7;
            if (t < mid + ramp / 2) {
                v += (target - v) * (t - (mid - ramp / 2)) / ramp;
                break;
            }
            v = target;
            high = !high;
        }
        signal.time.push_back(t);
        signal.value.push_back(v);
    }
    return signal;
}

// 50% clock of the given period, first rise at 100 ps, with one edge moved
std::vector<double> edges(double period, double stop, std::size_t moved = 0, double shift = 0)
{
    std::vector<double> list;
    for (double t = 100 * ps; t < stop - period; t += period / 2)
        list.push_back(t);
    if (moved > 0)
        list.at(moved) += shift;
    return list;
}

using check::Result;
using check::value_of;

Result cli(const std::string& arguments) { return check::run(tapmeas, arguments); }

std::string path(const std::string& file)
{
    return "'" + cases + "/" + file + "'";
}

void test_range()
{
    // 52 cells of 13 ps, selectors 0.5 ps slower at the high tap
    meas::EdgeTimes times{80 * ps, 756 * ps, 300 * ps, 976.5 * ps};
    meas::LineRange result = meas::line_range(times, 6, 58, 500 * ps);
    near(result.cell / ps, 13, 1e-9, "cell delay");
    near(result.range / ps, 676.5, 1e-9, "range through the selectors");
    near(result.overlap, 176.5 / 13, 1e-9, "overlap in cells");

    meas::EdgeTimes short_line{80 * ps, 600 * ps, 300 * ps, 805 * ps};
    near(meas::line_range(short_line, 6, 58, 500 * ps).overlap, 0.5, 1e-9, "short line, half a cell");

    meas::EdgeTimes swapped{756 * ps, 80 * ps, 976.5 * ps, 300 * ps};
    fails([&] { meas::line_range(swapped, 6, 58, 500 * ps); }, "swapped taps fail");
    fails([&] { meas::line_range(times, 58, 6, 500 * ps); }, "reversed tap numbers fail");
    fails([&] { meas::line_range(times, 6, 58, 0); }, "zero gap fails");
}

void test_pulses()
{
    const double period = 625 * ps;
    const double stop = 6 * ns;
    const double end = 5.4 * ns;

    meas::Signal even = clock_from(edges(period, stop), false, stop);
    std::vector<meas::Pulse> list = meas::pulses(even, 0.35, 0.5 * ns, end);
    meas::PulseSummary summary = meas::summarize_pulses(list, period, 0.5 * ns, end);
    near(100 * summary.shortest.width / period, 50, 1e-6, "even clock at 50%");

    // moving one falling edge 20 ps early shortens that high pulse and lengthens the low one after it
    meas::Signal early_fall = clock_from(edges(period, stop, 5, -20 * ps), false, stop);
    summary = meas::summarize_pulses(meas::pulses(early_fall, 0.35, 0.5 * ns, end), period, 0.5 * ns, end);
    near(summary.shortest.width / ps, 292.5, 0.01, "short high pulse");
    check::that(summary.shortest.high, "short pulse is high");
    near(summary.shortest_low / ps, 312.5, 0.01, "low pulses untouched before it");
    near(summary.longest.width / ps, 332.5, 0.01, "long low pulse after it");

    // the same edge moved late shortens the low pulse instead
    meas::Signal late_fall = clock_from(edges(period, stop, 5, 20 * ps), false, stop);
    summary = meas::summarize_pulses(meas::pulses(late_fall, 0.35, 0.5 * ns, end), period, 0.5 * ns, end);
    near(summary.shortest.width / ps, 292.5, 0.01, "short low pulse");
    check::that(!summary.shortest.high, "short pulse is low");
    near(summary.shortest_high / ps, 312.5, 0.01, "high pulses untouched");

    // a glitch adds two crossings 6 ps apart
    std::vector<double> glitch = edges(period, stop);
    glitch.insert(glitch.begin() + 6, {glitch[5] + 100 * ps, glitch[5] + 106 * ps});
    summary = meas::summarize_pulses(meas::pulses(clock_from(glitch, false, stop), 0.35, 0.5 * ns, end), period,
                                     0.5 * ns, end);
    near(summary.shortest.width / ps, 6, 0.01, "glitch found");

    meas::Signal stuck = clock_from({100 * ps, 412.5 * ps}, false, stop);
    fails([&] { meas::summarize_pulses(meas::pulses(stuck, 0.35, 0.5 * ns, end), period, 0.5 * ns, end); },
          "stuck output fails");
    fails([&] { meas::summarize_pulses({}, period, 0.5 * ns, 0.6 * ns); }, "no pulse fails");
    fails([&] { meas::summarize_pulses(list, 0, 0.5 * ns, end); }, "zero period fails");
}

void test_cli()
{
    Result rise_short = cli("range " + path("line_taps_rise_short.txt") + " --low 6 --high 58 --gap 500e-12");
    check::that(rise_short.status == 0, "range runs");
    near(value_of(rise_short, "overlap_rise_cells"), 100.0 / 12.5, 1e-6, "rising overlap");
    near(value_of(rise_short, "overlap_fall_cells"), 180.0 / 13.5, 1e-6, "falling overlap");
    near(value_of(rise_short, "range_overlap_cells"), 8, 1e-6, "worst of rise and fall, rise shorter");

    Result fall_short = cli("range " + path("line_taps_fall_short.txt") + " --low 6 --high 58 --gap 500e-12");
    near(value_of(fall_short, "range_overlap_cells"), 8, 1e-6, "worst of rise and fall, fall shorter");
    near(value_of(fall_short, "range_tap_low"), 6, 0, "taps printed");

    check::that(cli("range " + path("line_taps_missing.txt") + " --low 6 --high 58 --gap 500e-12").status != 0,
                "missing figure fails");
    check::that(cli("range " + path("line_taps_garbled.txt") + " --low 6 --high 58 --gap 500e-12").status != 0,
                "garbled figure fails");
    check::that(cli("range " + path("line_taps_rise_short.txt") + " --low 6 --high 58").status != 0,
                "missing gap fails");

    Result pulse = cli("pulses " + path("tapchange_out.dat") + " out --level 0.35 --from 0.2e-9 --to 2.6e-9"
                       " --period 625e-12");
    check::that(pulse.status == 0, "pulses runs");
    near(value_of(pulse, "min_pulse_pct"), 46.8, 1e-6, "pulse from a file");
    check::that(cli("pulses " + path("garbled.dat") + " dqs --level 0.35 --from 0 --to 3e-10 --period 1e-10").status !=
                    0,
                "garbled wave fails");
    check::that(cli("pulses " + path("tapchange_out.dat") + " dqs --level 0.35 --from 0.2e-9 --to 2.6e-9"
                    " --period 625e-12")
                        .status != 0,
                "missing signal fails");
}

}

int main(int argc, char** argv)
{
    if (argc > 1)
        tapmeas = argv[1];
    if (argc > 2)
        cases = argv[2];

    check::runs(test_range, "range");
    check::runs(test_pulses, "pulses");
    check::runs(test_cli, "cli");

    return check::summary();
}
