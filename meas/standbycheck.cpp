#include "standby.hpp"
#include "args.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>
#include <vector>

namespace {

using meas::Arguments;
using meas::parse;
using meas::print;

const char* usage =
    "usage:\n"
    "  standbycheck line TAPS PI --even-tap K --bridge-edge S --position P\n"
    "  standbycheck window EXIT --level V --period S [--cycles N] [--stby SIG] [--out SIG]\n"
    "  standbycheck exit EXIT LOCK --level V --period S --dither-offset S [--cycles N] [--stby SIG] [--pin-p SIG]"
    " [--pin-n SIG] [--out SIG] [--twin SIG]\n"
    "EXIT and LOCK are the waves of the exit run and of the run without standby; TAPS and PI hold the\n"
    "name = value lines of line_taps and pi_steps; times in seconds, levels in volts\n";

void line(const Arguments& arguments)
{
    meas::LineFit fit = meas::fit_line(meas::read_figures(arguments.positional[0]),
                                       meas::read_figures(arguments.positional[1]), arguments.whole("even-tap"),
                                       arguments.number("bridge-edge"), arguments.number("bridge-edge"));
    meas::LinePoint point = meas::line_point(fit, arguments.whole("position"));
    print("line_rise_s", point.rise);
    print("line_fall_s", point.fall);
    print("step_rise_s", point.step_rise);
}

meas::Signal pins(const meas::Table& table, const Arguments& arguments)
{
    return meas::difference(table.signal(arguments.text("pin-p", "v(ckp)")),
                            table.signal(arguments.text("pin-n", "v(ckn)")));
}

meas::ExitRun exit_wave(const std::string& path, const Arguments& arguments)
{
    meas::Table table = meas::Table::read(path);
    return {table.signal(arguments.text("stby", "v(stby_pin)")), pins(table, arguments),
            table.signal(arguments.text("out", "v(dqs)")), table.signal(arguments.text("twin", "v(rep_dqs)"))};
}

int cycles(const Arguments& arguments)
{
    return arguments.options.count("cycles") ? arguments.whole("cycles") : 4;
}

void window(const Arguments& arguments)
{
    meas::ExitWindow found = meas::exit_window(exit_wave(arguments.positional[0], arguments),
                                               arguments.number("level"), arguments.number("period"),
                                               cycles(arguments));
    print("stby_fall_s", found.stby_fall);
    print("window_s", found.start);
    print("edges", double(found.edges.size()));
    print("last_edge_s", found.edges.back());
}

void exit_run(const Arguments& arguments)
{
    meas::ExitRun exit = exit_wave(arguments.positional[0], arguments);
    meas::Table table = meas::Table::read(arguments.positional[1]);
    meas::LockRun lock{pins(table, arguments), table.signal(arguments.text("out", "v(dqs)")),
                       table.signal(arguments.text("twin", "v(rep_dqs)"))};
    meas::StandbyExit result = meas::judge_exit(exit, lock, arguments.number("level"), arguments.number("period"),
                                                arguments.number("dither-offset"), cycles(arguments));

    for (std::size_t k = 0; k < result.shifts.size(); ++k)
        std::printf("edge %zu: shift %.3f ps, lock offset %.3f ps, output against twin %.3f ps, twin moved %.3f ps\n",
                    k, result.shifts[k] * 1e12, result.lock_offsets[k] * 1e12, result.output_twin[k] * 1e12,
                    result.twin_shifts[k] * 1e12);
    for (std::size_t k = 0; k < result.duties.size(); ++k)
        std::printf("period %zu: duty %.3f%%\n", k, result.duties[k] * 100);
    print("stby_fall_s", result.window.stby_fall);
    print("first_edge_cycles", result.first_edge_cycles);
    print("edges", double(result.shifts.size()));
    print("periods", double(result.duties.size()));
    // the limit is on the size of the shift
    print("phase_shift_ps", std::fabs(result.shift_worst) * 1e12);
    print("phase_shift_signed_ps", result.shift_worst * 1e12);
    print("duty_min_pct", result.duty_min * 100);
    print("duty_max_pct", result.duty_max * 100);
    print("output_twin_ps", result.output_twin_worst * 1e12);
    print("twin_shift_ps", result.twin_shift_worst * 1e12);
    print("lock_offset_ps", result.lock_offsets.back() * 1e12);
    print("lock_spread_ps", result.lock_spread * 1e12);
    print("last_period_s", result.last_period);
    print("closed_max_v", result.closed_max);
}

int run(int argc, char** argv)
{
    if (argc < 2)
        throw meas::Error("no subcommand");
    std::string command = argv[1];
    if (command == "line")
        line(parse(argc, argv, 2));
    else if (command == "window")
        window(parse(argc, argv, 1));
    else if (command == "exit")
        exit_run(parse(argc, argv, 2));
    else
        throw meas::Error("unknown subcommand " + command);
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "standbycheck: " << error.what() << '\n' << usage;
        return 1;
    }
}
