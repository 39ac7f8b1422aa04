#include "check.hpp"
#include "power.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>

namespace {

const double ps = 1e-12;
const double period = 625 * ps;

std::string powermeas;
std::string cases;

using check::fails;
using check::near;

// i(vdd) of a block that draws 1 mA and a 4 mA, 50 ps triangle once a period: 1.16 mA on average.
// the samples fall at uneven steps, with the triangle's corners on samples
meas::Signal supply_current(int periods, double scale = 1)
{
    meas::Signal signal{"i(vdd)", {}, {}};
    for (int k = 0; k < periods; ++k)
        for (auto [t, i] : {std::pair{0.0, -1e-3}, {100 * ps, -1e-3}, {125 * ps, -5e-3}, {150 * ps, -1e-3},
                            {400 * ps, -1e-3}}) {
            signal.time.push_back(k * period + t);
            signal.value.push_back(scale * i);
        }
    signal.time.push_back(periods * period);
    signal.value.push_back(-scale * 1e-3);
    return signal;
}

void test_integral()
{
    meas::Signal ramp{"ramp", {0, 1, 3}, {0, 1, 3}};
    near(meas::integral(ramp, 0, 3), 4.5, 1e-12, "ramp over the record");
    near(meas::integral(ramp, 0.5, 2), 2 - 0.125, 1e-12, "ramp between samples");
    fails([&] { meas::integral(ramp, 2, 1); }, "reversed window fails");
    fails([&] { meas::integral(ramp, -1, 2); }, "window before the record fails");
}

void test_supply()
{
    meas::Signal current = supply_current(6);
    meas::SupplyPower result = meas::supply_power(current, 0.7, period, {period, 5 * period});
    near(result.current * 1e3, 1.16, 1e-9, "mean supply current");
    near(result.power * 1e3, 0.812, 1e-9, "power at 0.7 V");
    check::that(result.periods == 4, "four periods");
    near(result.period_power.front() * 1e3, 0.812, 1e-9, "each period alike");

    // whole periods from any phase give the same answer
    result = meas::supply_power(current, 0.7, period, {1.37 * period, 5.37 * period});
    near(result.power * 1e3, 0.812, 1e-9, "window off the sample grid");

    // a window that ends inside the triangle would miss part of its charge
    fails([&] { meas::supply_power(current, 0.7, period, {period, 4.2 * period}); }, "part of a period fails");
    fails([&] { meas::supply_power(current, 0.7, period, {period, 1.5 * period}); }, "half a period fails");
    fails([&] { meas::supply_power(current, 0.7, period, {period, 7 * period}); }, "window past the record fails");
    fails([&] { meas::supply_power(current, 0.7, 0, {period, 5 * period}); }, "zero period fails");
    fails([&] { meas::supply_power(current, 0, period, {period, 5 * period}); }, "zero supply fails");

    // a current into the source, as from a swapped sign or the wrong source, must not read as power
    fails([&] { meas::supply_power(supply_current(6, -1), 0.7, period, {period, 5 * period}); },
          "reversed sign fails");
}

using check::Result;
using check::value_of;

Result cli(const std::string& arguments) { return check::run(powermeas, arguments); }

void test_cli()
{
    std::string file = "'" + cases + "/power_supply.dat'";
    std::string options = " --vdd 0.7 --period 625e-12 --window 3.125e-10:2.8125e-09";

    Result result = cli("supply " + file + " --current 'i(vdd)'" + options + " --min-periods 4");
    check::that(result.status == 0, "supply runs");
    near(value_of(result, "power_mw"), 0.812, 1e-6, "power from a file");
    near(value_of(result, "supply_ma"), 1.16, 1e-6, "current from a file");
    near(value_of(result, "periods"), 4, 0, "periods from a file");

    check::that(cli("supply " + file + " --current 'i(vdd)'" + options + " --min-periods 5").status != 0,
                "too few periods fails");
    check::that(cli("supply " + file + " --current 'i(vss)'" + options).status != 0, "missing column fails");
    check::that(cli("supply '" + cases + "/power_garbled.dat' --current 'i(vdd)'" + options).status != 0,
                "garbled file fails");
    check::that(cli("supply '" + cases + "/no_such_file.dat' --current 'i(vdd)'" + options).status != 0,
                "missing file fails");
    check::that(cli("supply " + file + " --current 'i(vdd)' --vdd 0.7 --period 625e-12 --window 3.125e-10").status !=
                    0,
                "window without an end fails");
}

}

int main(int argc, char** argv)
{
    if (argc > 1)
        powermeas = argv[1];
    if (argc > 2)
        cases = argv[2];

    test_integral();
    test_supply();
    if (!powermeas.empty() && !cases.empty())
        test_cli();
    else
        check::that(false, "cli", "usage: test_power POWERMEAS CASES");
    return check::summary();
}
