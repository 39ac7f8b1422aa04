#pragma once

#include "wave.hpp"

#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace meas {

// one line of duty_log.txt, written by the logic wrapper after each counter update
struct Update {
    double time;
    int code;
    int decision;
};

std::vector<Update> read_updates(const std::string& path);
std::map<std::string, double> read_named(const std::string& path);

struct DutyRange {
    double low;
    double high;
    double average;
    std::size_t periods;
};

DutyRange duty_range(const Signal& out, double level, double t_from, double t_to);
double high_time_after(const Signal& out, double level, double t);

// high time of the pulse that rises within [from, from + rise_within) and falls before until, or a negative
// value where no such pulse is found
double pulse_within(const Signal& out, double level, double from, double rise_within, double until);

// time mean of a signal over [from, to], samples joined by straight lines
double average(const Signal& signal, double from, double to);

// the counter's walk from its preset code under the logged updates, against a target code
struct Step {
    int from;
    int to;
    bool judged;
    bool toward;
};

struct Walk {
    std::vector<Step> steps;
    int judged = 0;
    int away = 0;
    std::string reason;
};

Walk judge_walk(int start, const std::vector<Update>& updates, int target, int tolerance, std::size_t min_updates);

// pump differential as the comparator sees it on average: over the two input periods before each strobe
// and over the last two of the record
struct Differential {
    std::vector<double> at_strobes;
    double at_end;
};

Differential pump_differential(const Signal& differential, const std::vector<Update>& updates, double period,
                               double strobe_lead);

// output high time swept over a few dac codes, read between them by straight lines
double target_high_time(double sweep_period, double sweep_duty, double period, double duty);
int settled_code(const std::vector<int>& codes, const std::vector<double>& high_times, double target);
bool monotonic(const std::vector<double>& values);

// lowest low and highest high over several cases
DutyRange worst(const std::vector<DutyRange>& cases);

// threshold offsets for every device below the given instances
struct Device {
    std::string path;
    int fins;
};

struct Subcircuit {
    std::vector<std::string> devices;
    std::vector<int> fins;
    std::vector<std::pair<std::string, std::string>> instances;
};

std::map<std::string, Subcircuit> read_subcircuits(const std::vector<std::string>& paths);
std::vector<Device> devices_below(const std::map<std::string, Subcircuit>& library, const std::string& instance,
                                  const std::string& subcircuit);

class Gauss {
public:
    explicit Gauss(std::uint64_t seed);
    double next();

private:
    std::uint64_t uniform_bits();
    std::uint64_t state_;
    bool spare_ready_ = false;
    double spare_ = 0;
};

std::string mismatch_commands(const std::vector<Device>& devices, std::uint64_t seed, double sigma_one_fin);

}
