#include "bias.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace {

std::string biascheck;
std::string cases;

using check::fails;
using check::near;

meas::BiasLog parse(const std::string& text)
{
    std::istringstream input(text);
    return meas::read_bias_log(input, "text");
}

meas::BiasLog from_case(const std::string& file)
{
    std::ifstream input(cases + "/" + file);
    return meas::read_bias_log(input, file);
}

using check::Result;
using check::value_of;

Result cli(const std::string& arguments) { return check::run(biascheck, arguments); }

std::string in_cases(const std::string& file)
{
    return "'" + cases + "/" + file + "'";
}

// nbias offsets of +2, -2, +5 and -3%, pbias offsets of 0, +5, -1 and -3%
void test_spread()
{
    meas::BiasLog log = from_case("bias_log.txt");
    check::that(log.seeds.size() == 4, "four seeds read", std::to_string(log.seeds.size()));
    meas::Spread nbias = meas::spread(log, false);
    near(nbias.mean_pct, 0.5, 1e-9, "nbias mean");
    near(nbias.sigma_pct, std::sqrt(41.0 / 3), 1e-9, "nbias sigma, sample");
    near(nbias.worst_pct, 5, 1e-9, "nbias worst");
    check::that(nbias.worst_seed == 3, "nbias worst seed", std::to_string(nbias.worst_seed));
    meas::Spread pbias = meas::spread(log, true);
    near(pbias.mean_pct, 0.25, 1e-9, "pbias mean");
    near(pbias.sigma_pct, std::sqrt(34.75 / 3), 1e-9, "pbias sigma, sample");
    near(pbias.worst_pct, 5, 1e-9, "pbias worst");
    check::that(pbias.worst_seed == 2, "pbias worst seed", std::to_string(pbias.worst_seed));

    meas::BiasLog reversed = from_case("bias_log_reversed.txt");
    near(meas::spread(reversed, false).sigma_pct, nbias.sigma_pct, 1e-9, "nbias sigma, seeds reversed");
    check::that(meas::spread(reversed, false).worst_seed == 3, "nbias worst seed, seeds reversed");
    check::that(meas::spread(reversed, true).worst_seed == 2, "pbias worst seed, seeds reversed");

    // a larger fall wins over a smaller rise, in either order
    meas::BiasLog fall_last = parse("bias_nominal 1 1\nbias_seed 1 1.01 1\nbias_seed 2 0.96 1\n");
    meas::BiasLog fall_first = parse("bias_nominal 1 1\nbias_seed 2 0.96 1\nbias_seed 1 1.01 1\n");
    near(meas::spread(fall_last, false).worst_pct, -4, 1e-9, "worst fall, last");
    near(meas::spread(fall_first, false).worst_pct, -4, 1e-9, "worst fall, first");
    near(meas::spread(fall_last, false).mean_pct, -1.5, 1e-9, "mean below nominal");

    fails([&] { meas::spread(from_case("bias_log_one_seed.txt"), false); }, "one seed");
    fails([&] { from_case("bias_log_no_nominal.txt"); }, "no nominal");
    fails([&] { from_case("bias_log_garbled.txt"); }, "seed line without its pbias current");
    fails([&] { from_case("bias_log_empty_value.txt"); }, "seed line with nan");
    fails([&] { from_case("bias_log_repeated_seed.txt"); }, "seed given twice");
    fails([&] { parse("bias_nominal 1 1\nbias_nominal 1 1\n"); }, "two nominal lines");
    fails([&] { parse("bias_nominal 1 -1\n"); }, "negative current");
    fails([&] { parse("bias_nominal 1 1\nbias_seed x 1 1\n"); }, "seed that is not a number");
    fails([&] { parse(""); }, "empty log");
}

void test_shifts()
{
    check::that(meas::device_group("xbias.nnbias_14") == "nnbias", "stack index dropped");
    check::that(meas::device_group("nstart1") == "nstart1", "plain name kept");
    check::that(meas::device_group("xa.xb.npair_bias") == "npair_bias", "word after the underscore kept");
    check::that(meas::device_group("xbias.nq_") == "nq_", "trailing underscore kept");

    std::vector<meas::GroupShift> groups = meas::group_shifts(from_case("bias_log.txt"));
    check::that(groups.size() == 4, "three groups and the total", std::to_string(groups.size()));
    if (groups.size() == 4) {
        check::that(groups[0].group == "nvgs" && groups[0].devices == 2, "first group");
        near(groups[0].nbias_pct, std::sqrt(5.0), 1e-9, "group nbias, root sum of squares");
        near(groups[0].pbias_pct, 1, 1e-9, "group pbias");
        near(groups[1].nbias_pct, 3, 1e-9, "single device nbias");
        near(groups[1].pbias_pct, 1, 1e-9, "single device pbias, a fall counts");
        check::that(groups[3].group == "total" && groups[3].devices == 4, "total");
        near(groups[3].nbias_pct, std::sqrt(14.0), 1e-9, "total nbias");
        near(groups[3].pbias_pct, std::sqrt(2.0), 1e-9, "total pbias");
    }
    fails([&] { meas::group_shifts(from_case("bias_log_reversed.txt")); }, "no shift lines");
    fails([&] { parse("bias_nominal 1 1\nbias_shift xbias.na 1\n"); }, "shift line without its pbias current");
    fails([&] { parse("bias_nominal 1 1\nbias_shift xbias.na 1 1\nbias_shift xbias.na 1 1\n"); },
          "device shifted twice");
}

void test_offsets()
{
    std::map<std::string, meas::Subcircuit> library = meas::read_subcircuits({cases + "/duty_cells.sp"});
    std::vector<meas::UnitOffset> offsets = meas::unit_offsets(meas::devices_below(library, "xa", "pair"), 0.03);
    check::that(offsets.size() == 5, "one offset a device");
    if (offsets.size() == 5) {
        check::that(offsets[0].path == "xa.nkeep", "device path");
        near(offsets[0].offset, 0.03 / std::sqrt(2.0), 1e-12, "2 fins");
        near(offsets[1].offset, 0.015, 1e-12, "4 fins");
        near(offsets[2].offset, 0.03, 1e-12, "1 fin");
    }
    fails([&] { meas::unit_offsets({}, 0.03); }, "no devices");
    fails([&] { meas::unit_offsets(meas::devices_below(library, "xa", "pair"), 0); }, "zero sigma");
}

void test_cli()
{
    Result result = cli("spread " + in_cases("bias_log.txt"));
    check::that(result.status == 0, "spread runs");
    near(value_of(result, "bias_seeds"), 4, 0, "spread seeds");
    near(value_of(result, "nbias_nominal_ua"), 5, 1e-9, "spread nbias nominal in uA");
    near(value_of(result, "nbias_sigma_pct"), std::sqrt(41.0 / 3), 1e-5, "spread nbias sigma");
    near(value_of(result, "pbias_sigma_pct"), std::sqrt(34.75 / 3), 1e-5, "spread pbias sigma");
    near(value_of(result, "pbias_worst_seed"), 2, 0, "spread pbias worst seed");
    check::that(cli("spread " + in_cases("bias_log_garbled.txt")).status != 0, "spread of a garbled log fails");
    check::that(cli("spread " + in_cases("bias_log_one_seed.txt")).status != 0, "spread of one seed fails");
    check::that(cli("spread " + in_cases("no_such_file.txt")).status != 0, "spread of a missing log fails");

    Result shifts = cli("shifts " + in_cases("bias_log.txt"));
    check::that(shifts.status == 0, "shifts runs");
    near(value_of(shifts, "shift_nvgs_nbias_pct"), std::sqrt(5.0), 1e-5, "shifts group");
    near(value_of(shifts, "rss_nbias_pct"), std::sqrt(14.0), 1e-5, "shifts total");
    check::that(cli("shifts " + in_cases("bias_log_reversed.txt")).status != 0, "shifts without shift lines fails");

    Result offsets = cli("offsets --sigma 0.03 --netlist " + in_cases("duty_cells.sp") + " --instance xa=pair");
    check::that(offsets.status == 0, "offsets runs");
    check::that(offsets.output.find("xa.xsecond.ndown 3.000000e-02") != std::string::npos, "offsets line",
                offsets.output);
    check::that(cli("offsets --sigma 0.03 --netlist " + in_cases("duty_cells.sp") + " --instance xa").status != 0,
                "offsets instance without a subcircuit fails");
    check::that(cli("offsets --netlist " + in_cases("duty_cells.sp") + " --instance xa=pair").status != 0,
                "offsets without a sigma fails");
    check::that(cli("nothing").status != 0, "unknown subcommand fails");
}

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: test_bias BIASCHECK CASES\n";
        return 2;
    }
    biascheck = argv[1];
    cases = argv[2];

    test_spread();
    test_shifts();
    test_offsets();
    test_cli();
    return check::summary();
}
