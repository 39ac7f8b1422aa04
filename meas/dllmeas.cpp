#include "wave.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace {

const char* usage =
    "usage:\n"
    "  dllmeas edges FILE SIG --level V [--fall] [--from T] [--to T]\n"
    "  dllmeas duty FILE SIG --level V --from T --to T\n"
    "  dllmeas ratio FILE SIG_A SIG_B --level V --from T --to T\n"
    "  dllmeas phase FILE --ref SIG[,SIGB] --out SIG --level V --window T0:T1 [--window T0:T1 ...]\n"
    "  dllmeas bus FILE PREFIX N --at T --level V [--vdd V]\n"
    "  dllmeas settle FILE SIG --level V --from T --to T\n"
    "times in seconds, levels in volts; --vdd defaults to twice --level\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Command {
    std::string name;
    std::size_t positionals;
    std::set<std::string> options;
    std::set<std::string> required;
    std::set<std::string> switches;
};

const std::vector<Command> commands = {
    {"edges", 2, {"level", "from", "to"}, {"level"}, {"fall"}},
    {"duty", 2, {"level", "from", "to"}, {"level", "from", "to"}, {}},
    {"ratio", 3, {"level", "from", "to"}, {"level", "from", "to"}, {}},
    {"phase", 1, {"ref", "out", "level", "window"}, {"ref", "out", "level", "window"}, {}},
    {"bus", 3, {"at", "level", "vdd"}, {"at", "level"}, {}},
    {"settle", 2, {"level", "from", "to"}, {"level", "from", "to"}, {}},
};

struct Arguments {
    std::string command;
    std::vector<std::string> positional;
    std::map<std::string, std::vector<std::string>> options;
    std::set<std::string> switches;

    bool has(const std::string& key) const { return options.count(key) != 0; }
    const std::string& text(const std::string& key) const { return options.at(key).back(); }
    double number(const std::string& key) const;
};

double to_number(const std::string& text, const std::string& what)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw UsageError(what + ": '" + text + "' is not a number");
    return value;
}

double Arguments::number(const std::string& key) const
{
    if (options.at(key).size() > 1)
        throw UsageError("--" + key + " given more than once");
    return to_number(text(key), "--" + key);
}

Arguments parse_arguments(int argc, char** argv)
{
    if (argc < 2)
        throw UsageError("no subcommand");

    Arguments arguments;
    arguments.command = argv[1];
    const Command* command = nullptr;
    for (const Command& candidate : commands)
        if (candidate.name == arguments.command)
            command = &candidate;
    if (!command)
        throw UsageError("unknown subcommand '" + arguments.command + "'");

    for (int i = 2; i < argc; ++i) {
        std::string token = argv[i];
        if (token.size() > 2 && token.compare(0, 2, "--") == 0) {
            std::string key = token.substr(2);
            if (command->switches.count(key)) {
                arguments.switches.insert(key);
                continue;
            }
            if (!command->options.count(key))
                throw UsageError(arguments.command + ": unknown option " + token);
            if (i + 1 >= argc)
                throw UsageError(token + " needs a value");
            arguments.options[key].push_back(argv[++i]);
            continue;
        }
        arguments.positional.push_back(token);
    }

    if (arguments.positional.size() != command->positionals)
        throw UsageError(arguments.command + ": expected " + std::to_string(command->positionals) +
                         " arguments, got " + std::to_string(arguments.positional.size()));
    for (const std::string& key : command->required)
        if (!arguments.has(key))
            throw UsageError(arguments.command + ": --" + key + " is required");
    return arguments;
}

std::string line(const std::string& name, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%s = %.9g", name.c_str(), value);
    return text;
}

meas::Window parse_window(const std::string& text)
{
    std::size_t colon = text.find(':');
    if (colon == std::string::npos || text.find(':', colon + 1) != std::string::npos)
        throw UsageError("--window '" + text + "' is not T0:T1");
    return {to_number(text.substr(0, colon), "--window start"), to_number(text.substr(colon + 1), "--window end")};
}

std::vector<std::string> edges(const Arguments& arguments, const meas::Table& table)
{
    meas::Signal signal = table.signal(arguments.positional[1]);
    double from = arguments.has("from") ? arguments.number("from") : table.time().front();
    double to = arguments.has("to") ? arguments.number("to") : table.time().back();
    meas::Edge edge = arguments.switches.count("fall") ? meas::Edge::Fall : meas::Edge::Rise;

    std::vector<double> times = meas::crossings(signal, arguments.number("level"), edge, from, to);
    std::vector<std::string> lines;
    for (std::size_t i = 0; i < times.size(); ++i)
        lines.push_back(line("edge_" + std::to_string(i), times[i]));
    lines.push_back(line("edges", static_cast<double>(times.size())));
    return lines;
}

std::vector<std::string> duty(const Arguments& arguments, const meas::Table& table)
{
    meas::Signal signal = table.signal(arguments.positional[1]);
    std::vector<double> duties =
        meas::duty(signal, arguments.number("level"), arguments.number("from"), arguments.number("to"));
    return {
        line("duty_min_pct", 100 * meas::minimum(duties)),
        line("duty_max_pct", 100 * meas::maximum(duties)),
        line("duty_mean_pct", 100 * meas::mean(duties)),
        line("periods", static_cast<double>(duties.size())),
    };
}

std::vector<std::string> ratio(const Arguments& arguments, const meas::Table& table)
{
    meas::Signal a = table.signal(arguments.positional[1]);
    meas::Signal b = table.signal(arguments.positional[2]);
    double value =
        meas::period_ratio(a, b, arguments.number("level"), arguments.number("from"), arguments.number("to"));
    return {line("ratio", value)};
}

std::vector<std::string> phase(const Arguments& arguments, const meas::Table& table)
{
    std::string ref_names = arguments.text("ref");
    if (arguments.options.at("ref").size() > 1 || arguments.options.at("out").size() > 1)
        throw UsageError("--ref and --out are given once");

    double level = arguments.number("level");
    meas::Signal ref;
    double ref_level = level;
    std::size_t comma = ref_names.find(',');
    if (comma == std::string::npos) {
        ref = table.signal(ref_names);
    } else {
        std::string second = ref_names.substr(comma + 1);
        if (comma == 0 || second.empty() || second.find(',') != std::string::npos)
            throw UsageError("--ref '" + ref_names + "' is not SIG or SIG,SIGB");
        ref = meas::difference(table.signal(ref_names.substr(0, comma)), table.signal(second));
        ref_level = 0;
    }
    meas::Signal out = table.signal(arguments.text("out"));

    std::vector<meas::Window> windows;
    for (const std::string& text : arguments.options.at("window"))
        windows.push_back(parse_window(text));

    meas::PhaseError error = meas::phase_error(ref, ref_level, out, level, windows);
    std::vector<std::string> lines{line("phase_error_ps", error.mean * 1e12)};
    for (std::size_t i = 0; i < error.windows.size(); ++i)
        lines.push_back(line("window_" + std::to_string(i) + "_ps", error.windows[i] * 1e12));
    return lines;
}

std::vector<std::string> bus(const Arguments& arguments, const meas::Table& table)
{
    const std::string& width_text = arguments.positional[2];
    char* end = nullptr;
    long width = std::strtol(width_text.c_str(), &end, 10);
    if (end == width_text.c_str() || *end != '\0')
        throw UsageError("bus width '" + width_text + "' is not an integer");

    double level = arguments.number("level");
    double vdd = arguments.has("vdd") ? arguments.number("vdd") : 2 * level;
    std::uint64_t value = meas::bus_value(table, arguments.positional[1], static_cast<int>(width),
                                          arguments.number("at"), level, vdd);
    return {"value = " + std::to_string(value)};
}

std::vector<std::string> settle(const Arguments& arguments, const meas::Table& table)
{
    meas::Signal signal = table.signal(arguments.positional[1]);
    double time =
        meas::settle_time(signal, arguments.number("level"), arguments.number("from"), arguments.number("to"));
    return {line("settle_time", time)};
}

}

int main(int argc, char** argv)
{
    try {
        Arguments arguments = parse_arguments(argc, argv);
        meas::Table table = meas::Table::read(arguments.positional[0]);

        // hold the output until every figure is in hand, to avoid a partial result on failure
        std::vector<std::string> lines;
        if (arguments.command == "edges")
            lines = edges(arguments, table);
        else if (arguments.command == "duty")
            lines = duty(arguments, table);
        else if (arguments.command == "ratio")
            lines = ratio(arguments, table);
        else if (arguments.command == "phase")
            lines = phase(arguments, table);
        else if (arguments.command == "bus")
            lines = bus(arguments, table);
        else
            lines = settle(arguments, table);

        for (const std::string& text : lines)
            std::cout << text << '\n';
        std::cout.flush();
        if (!std::cout) {
            std::cerr << "dllmeas: cannot write the results\n";
            return 1;
        }
        return 0;
    } catch (const UsageError& error) {
        std::cerr << "dllmeas: " << error.what() << '\n' << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "dllmeas: " << error.what() << '\n';
        return 1;
    }
}
