#include "tap.hpp"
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
    "  tapmeas range FIGURES --low K --high K --gap S\n"
    "  tapmeas pulses FILE SIG --level V --from T --to T --period S\n"
    "FIGURES holds the name = value lines of line_taps; times in seconds, levels in volts\n";

int range(const Arguments& arguments)
{
    meas::FigureList figures = meas::read_figure_list(arguments.positional.at(0));
    int low = arguments.whole("low");
    int high = arguments.whole("high");
    double gap = arguments.number("gap");

    double worst = INFINITY;
    for (std::string edge : {"rise", "fall"}) {
        meas::EdgeTimes times{meas::figure_of(figures, "tap_" + edge + "_" + std::to_string(low)),
                              meas::figure_of(figures, "tap_" + edge + "_" + std::to_string(high)),
                              meas::figure_of(figures, "range_out_low_" + edge),
                              meas::figure_of(figures, "range_out_high_" + edge)};
        meas::LineRange result = meas::line_range(times, low, high, gap);
        print("range_" + edge + "_ps", result.range * 1e12);
        print("cell_" + edge + "_ps", result.cell * 1e12);
        print("overlap_" + edge + "_cells", result.overlap);
        worst = std::min(worst, result.overlap);
    }
    print("range_tap_low", low);
    print("range_tap_high", high);
    print("range_overlap_cells", worst);
    return 0;
}

int pulses(const Arguments& arguments)
{
    meas::Table table = meas::Table::read(arguments.positional.at(0));
    meas::Signal signal = table.signal(arguments.positional.at(1));
    double level = arguments.number("level");
    double from = arguments.number("from");
    double to = arguments.number("to");
    double period = arguments.number("period");

    meas::PulseSummary summary = meas::summarize_pulses(meas::pulses(signal, level, from, to), period, from, to);
    print("min_pulse_pct", 100 * summary.shortest.width / period);
    print("shortest_high_ps", summary.shortest_high * 1e12);
    print("shortest_low_ps", summary.shortest_low * 1e12);
    print("shortest_at_s", summary.shortest.start);
    print("longest_pulse_pct", 100 * summary.longest.width / period);
    print("pulse_count", static_cast<double>(summary.count));
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        if (argc < 2)
            throw meas::Error("no subcommand");
        std::string command = argv[1];
        if (command == "range")
            return range(parse(argc, argv, 1));
        if (command == "pulses")
            return pulses(parse(argc, argv, 2));
        throw meas::Error("unknown subcommand '" + command + "'");
    } catch (const meas::Error& error) {
        std::cerr << "tapmeas: " << error.what() << '\n' << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "tapmeas: " << error.what() << '\n';
        return 2;
    }
}
