#include "bias.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <vector>

namespace {

const char* usage =
    "usage:\n"
    "  biascheck offsets --sigma V --netlist FILE --instance NAME=SUBCKT\n"
    "  biascheck spread LOG\n"
    "  biascheck shifts LOG\n"
    "LOG holds lines 'bias_nominal IN IP', 'bias_seed SEED IN IP' and 'bias_shift DEVICE IN IP', currents in amperes\n";

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

std::string option(int argc, char** argv, const std::string& key)
{
    std::string found;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0)
            throw meas::Error("unexpected argument " + word);
        if (i + 1 >= argc)
            throw meas::Error(word + " needs a value");
        if (word == "--" + key) {
            if (!found.empty())
                throw meas::Error(word + " given more than once");
            found = argv[i + 1];
        }
        ++i;
    }
    if (found.empty())
        throw meas::Error("--" + key + " missing");
    return found;
}

meas::BiasLog read_log(int argc, char** argv)
{
    if (argc != 3)
        throw meas::Error("expected one log file");
    std::ifstream input(argv[2]);
    if (!input)
        throw meas::Error(std::string("cannot read ") + argv[2]);
    return meas::read_bias_log(input, argv[2]);
}

void offsets(int argc, char** argv)
{
    std::string sigma_text = option(argc, argv, "sigma");
    char* end = nullptr;
    errno = 0;
    double sigma = std::strtod(sigma_text.c_str(), &end);
    if (*end != '\0' || errno == ERANGE || !std::isfinite(sigma))
        throw meas::Error("--sigma: '" + sigma_text + "' is not a number");
    std::string item = option(argc, argv, "instance");
    std::size_t equals = item.find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == item.size())
        throw meas::Error("--instance '" + item + "' is not NAME=SUBCKT");
    std::map<std::string, meas::Subcircuit> library = meas::read_subcircuits({option(argc, argv, "netlist")});
    std::vector<meas::Device> devices = meas::devices_below(library, item.substr(0, equals), item.substr(equals + 1));
    for (const meas::UnitOffset& unit : meas::unit_offsets(devices, sigma))
        std::printf("%s %.6e\n", unit.path.c_str(), unit.offset);
}

void spread(int argc, char** argv)
{
    meas::BiasLog log = read_log(argc, argv);
    print("bias_seeds", static_cast<double>(log.seeds.size()));
    for (bool pbias : {false, true}) {
        std::string name = pbias ? "pbias" : "nbias";
        meas::Spread result = meas::spread(log, pbias);
        print(name + "_nominal_ua", 1e6 * (pbias ? log.nominal.pbias : log.nominal.nbias));
        print(name + "_mean_pct", result.mean_pct);
        print(name + "_sigma_pct", result.sigma_pct);
        print(name + "_worst_pct", result.worst_pct);
        print(name + "_worst_seed", static_cast<double>(result.worst_seed));
    }
}

void shifts(int argc, char** argv)
{
    meas::BiasLog log = read_log(argc, argv);
    for (const meas::GroupShift& group : meas::group_shifts(log)) {
        std::string prefix = group.group == "total" ? "rss" : "shift_" + group.group;
        print(prefix + "_devices", group.devices);
        print(prefix + "_nbias_pct", group.nbias_pct);
        print(prefix + "_pbias_pct", group.pbias_pct);
    }
}

int run(int argc, char** argv)
{
    if (argc < 2)
        throw meas::Error("no subcommand");
    std::string command = argv[1];
    if (command == "offsets")
        offsets(argc, argv);
    else if (command == "spread")
        spread(argc, argv);
    else if (command == "shifts")
        shifts(argc, argv);
    else
        throw meas::Error("unknown subcommand " + command);
    std::cout.flush();
    if (!std::cout || std::ferror(stdout))
        throw meas::Error("cannot write the results");
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "biascheck: " << error.what() << "\n" << usage;
        return 2;
    }
}
