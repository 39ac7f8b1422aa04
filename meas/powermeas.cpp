#include "power.hpp"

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

const char* usage =
    "usage:\n"
    "  powermeas supply FILE --current SIG --vdd V --period S --window T0:T1 [--min-periods N]\n"
    "FILE is a wrdata table with a time column; times in seconds\n";

double number(const std::string& key, const std::string& text)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw meas::Error("--" + key + ": '" + text + "' is not a number");
    return value;
}

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;

    const std::string& text(const std::string& key) const
    {
        auto found = options.find(key);
        if (found == options.end())
            throw meas::Error("--" + key + " missing");
        return found->second;
    }

    double value(const std::string& key) const { return number(key, text(key)); }

    meas::Window window() const
    {
        const std::string& range = text("window");
        std::size_t colon = range.find(':');
        if (colon == std::string::npos)
            throw meas::Error("--window is T0:T1");
        return {number("window", range.substr(0, colon)), number("window", range.substr(colon + 1))};
    }
};

Arguments parse(int argc, char** argv, std::size_t positionals)
{
    Arguments arguments;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.size() > 2 && word.compare(0, 2, "--") == 0) {
            if (i + 1 >= argc)
                throw meas::Error(word + " needs a value");
            arguments.options[word.substr(2)] = argv[++i];
        } else {
            arguments.positional.push_back(word);
        }
    }
    if (arguments.positional.size() != positionals)
        throw meas::Error("expected " + std::to_string(positionals) + " arguments, got " +
                          std::to_string(arguments.positional.size()));
    return arguments;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.9g\n", name.c_str(), value);
}

int supply(const Arguments& arguments)
{
    meas::Table table = meas::Table::read(arguments.positional.at(0));
    meas::Signal current = table.signal(arguments.text("current"));
    double period = arguments.value("period");
    meas::SupplyPower result =
        meas::supply_power(current, arguments.value("vdd"), period, arguments.window());

    int least = arguments.options.count("min-periods") ? static_cast<int>(arguments.value("min-periods")) : 1;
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
