#pragma once

#include "wave.hpp"

#include <vector>

namespace meas {

// average power drawn from a supply over whole periods. ngspice gives i(vdd) as the current into the
// source's positive terminal, so a supply that delivers power shows a negative current
struct SupplyPower {
    double current;
    double power;
    int periods;
    std::vector<double> period_power;
};

double integral(const Signal& signal, double t_from, double t_to);
SupplyPower supply_power(const Signal& source_current, double vdd, double period, Window window);

}
