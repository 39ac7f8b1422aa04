#include "figures.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>
#include <vector>

namespace {

using model::Error;

const char* usage =
    "usage:\n"
    "  dllmodel dcc PARAMFILES...\n"
    "  dllmodel blocks PARAMFILES... [--sync-window S]\n"
    "  dllmodel step PARAMFILES... --start POSITION --inv I --dac D --fin F --cycles N --phase S [--ignore N]\n"
    "                [--logic-delay S] [--seed N]\n"
    "PARAMFILES hold the name = value lines printed by the block decks\n";

struct Arguments {
    std::vector<std::string> files;
    std::map<std::string, std::string> options;

    double number(const std::string& key) const
    {
        auto found = options.find(key);
        if (found == options.end())
            throw Error("--" + key + " missing");
        const char* begin = found->second.c_str();
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(begin, &end);
        if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw Error("--" + key + ": '" + found->second + "' is not a number");
        return value;
    }

    long whole(const std::string& key) const
    {
        double value = number(key);
        if (value != std::floor(value))
            throw Error("--" + key + " must be a whole number");
        return long(value);
    }

    double number_or(const std::string& key, double otherwise) const
    {
        return options.count(key) ? number(key) : otherwise;
    }
};

Arguments parse(int argc, char** argv, const std::vector<std::string>& allowed)
{
    Arguments arguments;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            arguments.files.push_back(word);
            continue;
        }
        std::string key = word.substr(2);
        bool known = false;
        for (const auto& name : allowed)
            known = known || name == key;
        if (!known)
            throw Error("unknown option " + word);
        if (i + 1 >= argc)
            throw Error(word + " needs a value");
        arguments.options[key] = argv[++i];
    }
    return arguments;
}

void print(const char* name, double value)
{
    std::printf("%s = %.6g\n", name, value);
}

int dcc(int argc, char** argv)
{
    Arguments arguments = parse(argc, argv, {});
    model::Params params = model::read_params(arguments.files);
    model::Blocks blocks = model::Blocks::duty(params);

    model::DutyFigures figures = model::duty_figures(blocks);
    print("duty_cycles", figures.duty_cycles.value);
    std::printf("# worst duty case: %s\n", figures.duty_cycles.label.c_str());
    print("duty_hold_ms", figures.hold_ms);
    print("duty_hold_vdiff_mv", figures.hold_vdiff_mv);
    print("duty_hold_vdiff_mean_mv", figures.hold_vdiff_mean_mv);
    print("duty_hold_zero_mv", figures.hold_zero_mv);
    print("duty_hold_last_bad_us", figures.hold_last_bad_us);
    return 0;
}

int blocks(int argc, char** argv)
{
    Arguments arguments = parse(argc, argv, {"sync-window"});
    model::Params params = model::read_params(arguments.files);
    model::Blocks blocks = model::Blocks::phase(params);
    blocks.synchroniser.window = arguments.number_or("sync-window", blocks.synchroniser.window);

    model::PhaseFigures figures = model::phase_figures(blocks);
    print("lock_cycles", figures.lock_cycles);
    print("lock_misses", double(figures.lock_misses));
    print("s1_lock_cycles", figures.s1.value);
    print("lol_reg_cycles", figures.lol_reg_cycles);
    print("lol_false_alarms", double(figures.lol_false_alarms));
    print("phase_error_ps", figures.phase_error.value / model::ps);
    print("dither_codes", figures.dither_codes.value);
    print("rate_cycles_per_s", figures.rate);
    std::printf("# worst lock case: %s\n", figures.lock.label.c_str());
    std::printf("# worst phase error case: %s\n", figures.phase_error.label.c_str());
    std::printf("# widest dither case: %s\n", figures.dither_codes.label.c_str());
    return 0;
}

int step(int argc, char** argv)
{
    Arguments arguments =
        parse(argc, argv, {"start", "inv", "dac", "fin", "cycles", "phase", "logic-delay", "seed", "ignore"});
    model::Params params = model::read_params(arguments.files);
    model::Blocks blocks = model::Blocks::phase(params);

    model::Case run;
    model::Preset preset;
    preset.position = int(arguments.whole("start"));
    preset.inv = int(arguments.whole("inv"));
    preset.dac = int(arguments.whole("dac"));
    preset.ignore = int(arguments.number_or("ignore", 1));
    if (preset.ignore < 0 || preset.ignore > 3)
        throw Error("--ignore is 0 to 3");
    if (preset.inv != 0 && preset.inv != 1)
        throw Error("--inv is 0 or 1");
    if (preset.dac < 0 || preset.dac > 63)
        throw Error("--dac is 0 to 63");
    run.start_code = model::Code::from_position(preset.position);
    run.start_inv = preset.inv == 1;
    run.preset = preset;
    run.clock = arguments.number("fin");
    run.cycles = arguments.whole("cycles");
    run.phase = arguments.number("phase");
    run.logic_delay = arguments.number_or("logic-delay", 0);
    run.seed = std::uint64_t(arguments.number_or("seed", 1));
    if (run.cycles <= 0)
        throw Error("--cycles must be positive");

    model::Simulation simulation(blocks, run);
    simulation.run_until(run.cycles * simulation.period());
    std::printf("# time_ps position inv dac late lock\n");
    for (const auto& update : simulation.updates)
        std::printf("%.3f %d %d %d %d %d\n", update.time / model::ps, update.position, update.inv, update.dac,
                    update.late, update.lock);
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        if (argc < 2)
            throw Error("no subcommand");
        std::string command = argv[1];
        if (command == "dcc")
            return dcc(argc, argv);
        if (command == "blocks")
            return blocks(argc, argv);
        if (command == "step")
            return step(argc, argv);
        throw Error("unknown subcommand " + command);
    } catch (const std::exception& error) {
        std::cerr << "dllmodel: " << error.what() << '\n' << usage;
        return 1;
    }
}
