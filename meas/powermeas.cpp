#include "power.hpp"
#include "args.hpp"

#include <algorithm>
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

// --window T0:T1, the span the supply current is averaged over
meas::Window window(const Arguments& arguments)
{
    const std::string& range = arguments.text("window");
    std::size_t colon = range.find(':');
    if (colon == std::string::npos)
        throw meas::Error("--window is T0:T1");
    return {meas::number_of("window", range.substr(0, colon)), meas::number_of("window", range.substr(colon + 1))};
}

const char* usage =
    "usage:\n"
    "  powermeas supply FILE --current SIG --vdd V --period S --window T0:T1 [--min-periods N]\n"
    "FILE is a wrdata table with a time column; times in seconds\n";

int supply(const Arguments& arguments)
{
    meas::Table table = meas::Table::read(arguments.positional.at(0));
    meas::Signal current = table.signal(arguments.text("current"));
    double period = arguments.number("period");
    meas::SupplyPower result =
        meas::supply_power(current, arguments.number("vdd"), period, window(arguments));

    int least = arguments.options.count("min-periods") ? static_cast<int>(arguments.whole("min-periods")) : 1;
    if (result.periods < least)
        throw meas::Error("the window holds " + std::to_string(result.periods) + " periods, fewer than " +
                          std::to_string(least));

    double low = result.period_power.front(), high = low;
    for (std::size_t k = 0; k < result.period_power.size(); ++k) {
        std::printf("period %zu: %.4f mW\n", k, result.period_power[k] * 1e3);
        low = std::min(low, result.period_power[k]);
        high = std::max(high, result.period_power[k]);
    }
    print("supply_ma", result.current * 1e3);
    print("power_mw", result.power * 1e3);
    print("periods", result.periods);
    print("period_min_mw", low * 1e3);
    print("period_max_mw", high * 1e3);
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        if (argc < 2)
            throw meas::Error("no subcommand");
        std::string command = argv[1];
        if (command == "supply")
            return supply(parse(argc, argv, 1));
        throw meas::Error("unknown subcommand '" + command + "'");
    } catch (const meas::Error& error) {
        std::cerr << "powermeas: " << error.what() << '\n' << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "powermeas: " << error.what() << '\n';
        return 2;
    }
}
