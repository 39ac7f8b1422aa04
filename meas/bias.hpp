#pragma once

#include "duty.hpp"
#include "wave.hpp"

#include <istream>
#include <string>
#include <vector>

namespace meas {

// mirror currents read from offset-free probes on nbias and pbias
struct BiasCurrents {
    double nbias;
    double pbias;
};

struct BiasSeed {
    long seed;
    BiasCurrents current;
};

struct BiasShift {
    std::string device;
    BiasCurrents current;
};

// lines bias_nominal, bias_seed and bias_shift of a run log; every other line is skipped
struct BiasLog {
    bool has_nominal = false;
    BiasCurrents nominal{0, 0};
    std::vector<BiasSeed> seeds;
    std::vector<BiasShift> shifts;
};

BiasLog read_bias_log(std::istream& input, const std::string& source);

// spread of one output over the seeds, in percent of its nominal current
struct Spread {
    double mean_pct;
    double sigma_pct;
    double worst_pct;
    long worst_seed;
};

Spread spread(const BiasLog& log, bool pbias);

// one-sigma shift of each device, and their root sum of squares by group (the device name
// without its stack index) and over the block
struct GroupShift {
    std::string group;
    int devices;
    double nbias_pct;
    double pbias_pct;
};

std::vector<GroupShift> group_shifts(const BiasLog& log);
std::string device_group(const std::string& device);

// one-sigma threshold offset of every device below an instance, sigma / sqrt(nfin)
struct UnitOffset {
    std::string path;
    double offset;
};

std::vector<UnitOffset> unit_offsets(const std::vector<Device>& devices, double sigma_one_fin);

}
