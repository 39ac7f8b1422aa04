#include "duty.hpp"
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
    "  dutycheck sweep WAVE --signal S --level V --from T --stride T --codes C0,C1,...\n"
    "  dutycheck code SWEEP --sweep-period T --sweep-duty D --period T --duty D\n"
    "  dutycheck case WAVE LOG --signal S --level V [--min-periods N]\n"
    "  dutycheck walk WAVE LOG --plus S --minus S --start C --target C --tolerance N --min-updates N\n"
    "                 --period T --strobe-cycles N --min-drop V\n"
    "  dutycheck worst CASE...\n"
    "  dutycheck mismatch --seed N --sigma V --netlist FILE [--netlist FILE ...] --instance NAME=SUBCKT ...\n"
    "times in seconds, levels in volts; SWEEP and CASE hold name = value lines\n";

std::vector<int> code_list(const std::string& text)
{
    std::vector<int> codes;
    std::size_t start = 0;
    while (start <= text.size()) {
        std::size_t comma = text.find(',', start);
        std::string item = text.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        char* end = nullptr;
        long code = std::strtol(item.c_str(), &end, 10);
        if (item.empty() || *end != '\0' || code < 0 || code > 63)
            throw meas::Error("--codes: '" + item + "' is not a code from 0 to 63");
        codes.push_back(static_cast<int>(code));
        if (comma == std::string::npos)
            break;
        start = comma + 1;
    }
    return codes;
}

double figure(const std::map<std::string, double>& values, const std::string& name, const std::string& path)
{
    auto found = values.find(name);
    if (found == values.end())
        throw meas::Error(path + ": no " + name);
    return found->second;
}

void sweep(const Arguments& arguments)
{
    meas::Signal out = meas::Table::read(arguments.positional[0]).signal(arguments.text("signal"));
    std::vector<int> codes = code_list(arguments.text("codes"));
    double from = arguments.number("from");
    double stride = arguments.number("stride");
    double level = arguments.number("level");

    if (codes.size() < 2)
        throw meas::Error("--codes needs at least two codes");
    if (!(stride > 0))
        throw meas::Error("--stride must be positive");

    // a code's pulse rises within half a stride of its read time and falls within the stride
    std::vector<double> highs;
    int lost = 0, first_lost = -1;
    for (std::size_t k = 0; k < codes.size(); ++k) {
        double start = from + static_cast<double>(k) * stride;
        double high = meas::pulse_within(out, level, start, stride / 2, start + stride);
        if (high < 0) {
            if (lost++ == 0)
                first_lost = codes[k];
            continue;
        }
        highs.push_back(high);
        print("high_code_" + std::to_string(codes[k]) + "_s", high);
    }
    print("lost_pulses", lost);
    print("first_lost_code", first_lost);
    if (lost == 0) {
        print("mean_step_s", (highs.back() - highs.front()) / (codes.back() - codes.front()));
        print("monotonic", meas::monotonic(highs) ? 1 : 0);
    }
}

void code(const Arguments& arguments)
{
    const std::string& path = arguments.positional[0];
    std::map<std::string, double> values = meas::read_named(path);
    if (figure(values, "lost_pulses", path) != 0)
        throw meas::Error(path + ": the sweep lost a pulse at code " +
                          std::to_string(static_cast<int>(figure(values, "first_lost_code", path))));
    std::vector<int> codes;
    std::vector<double> highs;
    for (int c = 0; c < 64; ++c) {
        auto found = values.find("high_code_" + std::to_string(c) + "_s");
        if (found != values.end()) {
            codes.push_back(c);
            highs.push_back(found->second);
        }
    }
    double target = meas::target_high_time(arguments.number("sweep-period"), arguments.number("sweep-duty"),
                                           arguments.number("period"), arguments.number("duty"));
    int settled = meas::settled_code(codes, highs, target);
    print("code", settled);
    print("target_high_s", target);
    print("at_end", settled == codes.front() || settled == codes.back() ? 1 : 0);
}

void one_case(const Arguments& arguments)
{
    meas::Signal out = meas::Table::read(arguments.positional[0]).signal(arguments.text("signal"));
    std::vector<meas::Update> updates = meas::read_updates(arguments.positional[1]);
    long min_periods = arguments.has("min-periods") ? arguments.whole("min-periods") : 4;

    // every output period that starts after the first counter update
    double from = updates.front().time;
    if (from >= out.time.back())
        throw meas::Error("the first update at " + std::to_string(from) + " s is past the end of the record");
    meas::DutyRange range = meas::duty_range(out, arguments.number("level"), from, out.time.back());
    if (static_cast<long>(range.periods) < min_periods)
        throw meas::Error("only " + std::to_string(range.periods) + " periods after the first update");

    print("duty_min_pct", 100 * range.low);
    print("duty_max_pct", 100 * range.high);
    print("duty_mean_pct", 100 * range.average);
    print("periods", static_cast<double>(range.periods));
    print("first_update_s", from);
    print("updates", static_cast<double>(updates.size()));
    print("settled_code", updates.back().code);
}

void walk(const Arguments& arguments)
{
    meas::Table table = meas::Table::read(arguments.positional[0]);
    meas::Signal differential =
        meas::difference(table.signal(arguments.text("plus")), table.signal(arguments.text("minus")));
    std::vector<meas::Update> updates = meas::read_updates(arguments.positional[1]);
    long start = arguments.whole("start");
    long target = arguments.whole("target");
    long tolerance = arguments.whole("tolerance");
    long min_updates = arguments.whole("min-updates");
    long strobe_cycles = arguments.whole("strobe-cycles");
    double period = arguments.number("period");
    double min_drop = arguments.number("min-drop");
    if (start < 0 || start > 63 || target < 0 || target > 63)
        throw meas::Error("--start and --target must be codes from 0 to 63");
    if (min_updates < 1 || strobe_cycles < 1 || !(min_drop >= 0))
        throw meas::Error("--min-updates and --strobe-cycles must be 1 or more, --min-drop not negative");

    meas::Walk path = meas::judge_walk(static_cast<int>(start), updates, static_cast<int>(target),
                                       static_cast<int>(tolerance), static_cast<std::size_t>(min_updates));
    meas::Differential pump =
        meas::pump_differential(differential, updates, period, static_cast<double>(strobe_cycles) * period);

    print("walk_start", start);
    print("walk_target", target);
    print("updates", static_cast<double>(updates.size()));
    for (std::size_t k = 0; k < updates.size(); ++k)
        print("code_after_update_" + std::to_string(k + 1), updates[k].code);
    print("steps_judged", path.judged);
    print("steps_away", path.away);
    for (std::size_t k = 0; k < pump.at_strobes.size(); ++k)
        print("diff_strobe_" + std::to_string(k + 1) + "_mv", 1e3 * pump.at_strobes[k]);
    print("diff_end_mv", 1e3 * pump.at_end);

    // the last step, where it was judged, must move the differential against the decision that made it by
    // min_drop: down after a high decision, up after a low one
    bool high = updates.back().decision == 1;
    double drop = high ? pump.at_strobes.back() - pump.at_end : pump.at_end - pump.at_strobes.back();
    print("diff_drop_mv", 1e3 * drop);
    std::string reason = path.reason;
    if (reason.empty() && path.steps.back().judged && drop < min_drop)
        reason = "the pump differential went from " + std::to_string(1e3 * pump.at_strobes.back()) +
                 " mV at the last strobe to " + std::to_string(1e3 * pump.at_end) + " mV at the end, less than " +
                 std::to_string(1e3 * min_drop) + " mV " + (high ? "down after a high" : "up after a low") +
                 " decision";
    print("converging", reason.empty() ? 1 : 0);
    if (!reason.empty())
        std::cerr << "dutycheck walk: " << reason << "\n";
}

void worst(const Arguments& arguments)
{
    std::vector<meas::DutyRange> cases;
    for (const std::string& path : arguments.positional) {
        std::map<std::string, double> values = meas::read_named(path);
        double periods = figure(values, "periods", path);
        if (!(periods >= 1) || periods != std::floor(periods))
            throw meas::Error(path + ": periods is not a positive count");
        cases.push_back({figure(values, "duty_min_pct", path), figure(values, "duty_max_pct", path),
                         figure(values, "duty_mean_pct", path), static_cast<std::size_t>(periods)});
    }
    meas::DutyRange range = meas::worst(cases);
    print("duty_min_pct", range.low);
    print("duty_max_pct", range.high);
    print("cases", static_cast<double>(cases.size()));
}

void mismatch(const Arguments& arguments)
{
    long seed = arguments.whole("seed");
    if (seed < 1)
        throw meas::Error("--seed must be 1 or more");
    std::map<std::string, meas::Subcircuit> library = meas::read_subcircuits(arguments.all("netlist"));
    std::vector<meas::Device> devices;
    for (const std::string& item : arguments.all("instance")) {
        std::size_t equals = item.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == item.size())
            throw meas::Error("--instance '" + item + "' is not NAME=SUBCKT");
        std::vector<meas::Device> below = meas::devices_below(library, item.substr(0, equals), item.substr(equals + 1));
        devices.insert(devices.end(), below.begin(), below.end());
    }
    std::cout << meas::mismatch_commands(devices, static_cast<std::uint64_t>(seed), arguments.number("sigma"));
    std::cerr << "dutycheck: threshold offsets on " << devices.size() << " devices, seed " << seed << "\n";
}

int run(int argc, char** argv)
{
    if (argc < 2)
        throw meas::Error("no subcommand");
    std::string command = argv[1];
    if (command == "sweep")
        sweep(parse(argc, argv, 1));
    else if (command == "code")
        code(parse(argc, argv, 1));
    else if (command == "case")
        one_case(parse(argc, argv, 2));
    else if (command == "walk")
        walk(parse(argc, argv, 2));
    else if (command == "worst")
        worst(parse(argc, argv, 1, true));
    else if (command == "mismatch")
        mismatch(parse(argc, argv, 0));
    else
        throw meas::Error("unknown subcommand " + command);
    std::cout.flush();
    if (!std::cout)
        throw meas::Error("cannot write the results");
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "dutycheck: " << error.what() << "\n" << usage;
        return 2;
    }
}
