#include "check.hpp"
#include "duty.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace {

const double ps = 1e-12;

std::string dutycheck;
std::string cases;
std::string scratch;

using check::fails;
using check::near;

// logic clock with 20 ps linear edges, high times listed one a period
meas::Signal clock(double period, const std::vector<double>& high_times, double first_rise, double step = 1 * ps)
{
    meas::Signal signal{"dqs", {}, {}};
    double stop = first_rise + period * static_cast<double>(high_times.size() + 1);
    const double edge = 20 * ps;
    std::size_t samples = static_cast<std::size_t>(std::llround(stop / step));
    for (std::size_t i = 0; i <= samples; ++i) {
        double t = static_cast<double>(i) * step;
        double v = 0;
        double k = std::floor((t - first_rise + edge / 2) / period);
        if (k >= 0 && k < static_cast<double>(high_times.size())) {
            double local = t - first_rise - k * period;
            double high = high_times[static_cast<std::size_t>(k)];
            if (local < edge / 2)
                v = 0.35 + 0.7 * local / edge;
            else if (local < high - edge / 2)
                v = 0.7;
            else if (local < high + edge / 2)
                v = 0.35 - 0.7 * (local - high) / edge;
        }
        signal.time.push_back(t);
        signal.value.push_back(std::min(0.7, std::max(0.0, v)));
    }
    return signal;
}

void write_wave(const std::string& path, const meas::Signal& signal)
{
    std::ofstream output(path);
    output << "time v(dqs)\n";
    for (std::size_t i = 0; i < signal.time.size(); ++i)
        output << signal.time[i] << " " << signal.value[i] << "\n";
}

struct Result {
    int status;
    std::map<std::string, double> values;
};

Result cli(const std::string& arguments)
{
    Result result{-1, {}};
    std::string command = "'" + dutycheck + "' " + arguments + " 2>/dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return result;
    std::string output;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name, equals;
        double value = 0;
        if (fields >> name >> equals >> value && equals == "=")
            result.values[name] = value;
    }
    return result;
}

double value_of(const Result& result, const std::string& name)
{
    auto found = result.values.find(name);
    return found == result.values.end() ? NAN : found->second;
}

std::string in_cases(const std::string& file)
{
    return "'" + cases + "/" + file + "'";
}

void test_duty_range()
{
    const double period = 625 * ps;
    meas::Signal forty = clock(period, std::vector<double>(12, 250 * ps), 100 * ps);
    meas::DutyRange range = meas::duty_range(forty, 0.35, 0, forty.time.back());
    near(100 * range.low, 40, 0.01, "40% clock, lowest");
    near(100 * range.high, 40, 0.01, "40% clock, highest");
    check::that(range.periods == 11, "40% clock, periods", std::to_string(range.periods));

    // unequal periods in both orders
    meas::Signal rising = clock(period, {300 * ps, 320 * ps, 310 * ps, 300 * ps}, 100 * ps);
    meas::Signal falling = clock(period, {320 * ps, 300 * ps, 310 * ps, 320 * ps}, 100 * ps);
    meas::DutyRange up = meas::duty_range(rising, 0.35, 0, rising.time.back());
    meas::DutyRange down = meas::duty_range(falling, 0.35, 0, falling.time.back());
    near(100 * up.low, 48, 0.01, "lowest, short pulse first");
    near(100 * up.high, 51.2, 0.01, "highest, short pulse first");
    near(100 * down.low, 48, 0.01, "lowest, long pulse first");
    near(100 * down.high, 51.2, 0.01, "highest, long pulse first");

    near(meas::high_time_after(rising, 0.35, 700 * ps) / ps, 320, 0.01, "high time of the second pulse");
    near(meas::high_time_after(rising, 0.35, 0) / ps, 300, 0.01, "high time of the first pulse");
    fails([&] { meas::high_time_after(rising, 0.35, rising.time.back() - 50 * ps); }, "no pulse after the end");

    meas::Signal flat{"dqs", {0, 1e-9, 2e-9}, {0.7, 0.7, 0.7}};
    fails([&] { meas::duty_range(flat, 0.35, 0, 2e-9); }, "duty of a flat output");
}

void test_worst()
{
    meas::DutyRange a{0.491, 0.502, 0.498, 20};
    meas::DutyRange b{0.487, 0.514, 0.501, 10};
    meas::DutyRange ab = meas::worst({a, b});
    meas::DutyRange ba = meas::worst({b, a});
    near(ab.low, 0.487, 1e-12, "worst low, a then b");
    near(ab.high, 0.514, 1e-12, "worst high, a then b");
    near(ba.low, 0.487, 1e-12, "worst low, b then a");
    near(ba.high, 0.514, 1e-12, "worst high, b then a");
    check::that(ab.periods == 30, "periods summed");
    fails([] { meas::worst({}); }, "worst of no cases");
}

void test_code()
{
    // 380 ps at code 0 and 2.5 ps a code, swept at 1.2 GHz and 50% input
    std::vector<int> codes{0, 16, 32, 48, 63};
    std::vector<double> highs;
    for (int c : codes)
        highs.push_back((380 + 2.5 * c) * ps);

    const double sweep = 1 / 1.2e9;
    near(meas::target_high_time(sweep, 0.5, 1 / 1.6e9, 0.4) / ps, 479.1667, 1e-3, "target, 1.6 GHz at 40%");
    near(meas::target_high_time(sweep, 0.5, sweep, 0.6) / ps, 333.3333, 1e-3, "target, 1.2 GHz at 60%");
    near(meas::target_high_time(1 / 1.6e9, 0.4, 1 / 1.6e9, 0.4) / ps, 312.5, 1e-3, "target, swept at the case");
    check::that(meas::settled_code(codes, highs, meas::target_high_time(sweep, 0.5, 1 / 1.6e9, 0.4)) == 40,
                "code, 1.6 GHz at 40%");
    check::that(meas::settled_code(codes, highs, meas::target_high_time(sweep, 0.5, sweep, 0.4)) == 48,
                "code, 1.2 GHz at 40%");
    check::that(meas::settled_code(codes, highs, meas::target_high_time(sweep, 0.5, sweep, 0.6)) == 0,
                "code stops at 0");
    check::that(meas::settled_code(codes, highs, 600 * ps) == 63, "code stops at 63");

    // a bent sweep is read between its neighbours, and a falling one gives the mirrored code
    std::vector<double> bent{490 * ps, 434 * ps, 410 * ps, 402 * ps, 400 * ps};
    check::that(meas::settled_code(codes, bent, 462 * ps) == 8, "code on a bent sweep");
    check::that(meas::settled_code(codes, bent, 406 * ps) == 40, "code on the flat end");
    std::vector<double> falling;
    for (int c : codes)
        falling.push_back((540 - 2.5 * c) * ps);
    check::that(meas::settled_code(codes, falling, 500 * ps) == 16, "code with a falling slope");

    // a kink is passed over when the target lies beyond it
    std::vector<double> kinked{380 * ps, 420 * ps, 410 * ps, 460 * ps, 500 * ps};
    check::that(meas::settled_code(codes, kinked, 450 * ps) == 45, "code past a kink");
    check::that(meas::settled_code(codes, kinked, 400 * ps) == 8, "code before a kink");
    check::that(!meas::monotonic(kinked) && meas::monotonic(bent) && meas::monotonic(falling), "monotonic");
    fails([&] { meas::settled_code(codes, std::vector<double>(5, 400 * ps), 400 * ps); }, "flat sweep");
    fails([&] { meas::settled_code({0}, {380 * ps}, 380 * ps); }, "one code only");
    fails([&] { meas::settled_code({0, 32, 16}, {380 * ps, 460 * ps, 420 * ps}, 400 * ps); }, "codes out of order");
    fails([] { meas::target_high_time(1e-9, 0.5, 1e-9, 40); }, "duty given in percent");
}

void test_updates()
{
    std::vector<meas::Update> updates = meas::read_updates(cases + "/duty_log.txt");
    check::that(updates.size() == 2, "two updates");
    near(updates.at(0).time / ps, 20625, 1e-6, "first update time in ps");
    check::that(updates.at(1).code == 31 && updates.at(1).decision == 1, "second update");
    fails([] { meas::read_updates(cases + "/duty_log_garbled.txt"); }, "garbled log");
    fails([] { meas::read_updates(cases + "/duty_log_backwards.txt"); }, "log going back in time");
    fails([] { meas::read_updates(cases + "/duty_log_empty.txt"); }, "empty log");
    fails([] { meas::read_updates(cases + "/duty_log_absent.txt"); }, "missing log");
}

void test_mismatch()
{
    std::map<std::string, meas::Subcircuit> library = meas::read_subcircuits({cases + "/duty_cells.sp"});
    std::vector<meas::Device> devices = meas::devices_below(library, "xA", "pair");
    check::that(devices.size() == 5, "devices below the pair", std::to_string(devices.size()));
    std::vector<std::string> paths;
    for (const meas::Device& device : devices)
        paths.push_back(device.path);
    check::that(paths == std::vector<std::string>{"xa.nkeep", "xa.xfirst.nup", "xa.xfirst.ndown", "xa.xsecond.nup",
                                                  "xa.xsecond.ndown"},
                "device paths");
    check::that(devices.at(2).fins == 1 && devices.at(1).fins == 4, "fins, continuation line read");
    std::map<std::string, meas::Subcircuit> nofin = meas::read_subcircuits({cases + "/duty_cells_nofin.sp"});
    fails([&] { meas::devices_below(nofin, "xa", "leaf"); }, "device without fins");
    fails([&] { meas::devices_below(library, "xa", "missing"); }, "unknown subcircuit");

    // the draw is a unit normal
    meas::Gauss gauss(7);
    double sum = 0, squares = 0;
    const int count = 20000;
    for (int i = 0; i < count; ++i) {
        double g = gauss.next();
        sum += g;
        squares += g * g;
    }
    near(sum / count, 0, 0.03, "draw mean");
    near(std::sqrt(squares / count), 1, 0.03, "draw sigma");

    // each offset is sigma / sqrt(nfin) times the draw of its turn
    std::string text = meas::mismatch_commands(devices, 3, 0.03);
    meas::Gauss same(3);
    std::vector<double> draws;
    for (int i = 0; i < 5; ++i)
        draws.push_back(same.next());
    std::istringstream lines(text);
    std::string line;
    std::vector<double> offsets;
    while (std::getline(lines, line))
        if (line.rfind("alter @n.", 0) == 0)
            offsets.push_back(std::stod(line.substr(line.find('=') + 1)));
    check::that(offsets.size() == 5, "one alter a device");
    if (offsets.size() == 5) {
        near(offsets[0], 0.03 / std::sqrt(2.0) * draws[0], 1e-8, "2-fin offset");
        near(offsets[1], 0.015 * draws[1], 1e-8, "4-fin offset");
        near(offsets[2], 0.03 * draws[2], 1e-8, "1-fin offset");
    }
    check::that(text.find("alter @n.xa.xsecond.ndown[delvtrand]") != std::string::npos, "alter names the instance");
    check::that(text == meas::mismatch_commands(devices, 3, 0.03), "same seed, same offsets");
    check::that(text != meas::mismatch_commands(devices, 4, 0.03), "another seed, other offsets");
    fails([&] { meas::mismatch_commands({}, 3, 0.03); }, "no devices");
}

void test_cli()
{
    const double period = 625 * ps;

    // the first update sits at 20.625 ns; the pulses after it alternate 48.8% and 50.4%
    std::vector<double> highs(40, 250 * ps);
    for (std::size_t k = 33; k < highs.size(); ++k)
        highs[k] = (k % 2 ? 305 : 315) * ps;
    std::string wave = scratch + "/duty_wave.dat";
    write_wave(wave, clock(period, highs, 0));

    Result result = cli("case '" + wave + "' " + in_cases("duty_log.txt") + " --signal dqs --level 0.35");
    check::that(result.status == 0, "case runs");
    near(value_of(result, "duty_min_pct"), 48.8, 0.01, "case lowest duty, 40% before the update left out");
    near(value_of(result, "duty_max_pct"), 50.4, 0.01, "case highest duty");
    near(value_of(result, "settled_code"), 31, 0, "code after the last update");

    check::that(cli("case '" + wave + "' " + in_cases("duty_log_garbled.txt") + " --signal dqs --level 0.35").status != 0,
                "case with a garbled log fails");
    check::that(cli("case '" + wave + "' " + in_cases("duty_log.txt") + " --signal dqs --level 0.35 --min-periods 10")
                        .status != 0,
                "case with too few periods fails");
    check::that(cli("case " + in_cases("garbled.dat") + " " + in_cases("duty_log.txt") + " --signal dqs --level 0.35")
                        .status != 0,
                "case with a garbled waveform fails");

    Result ab = cli("worst " + in_cases("duty_case_a.txt") + " " + in_cases("duty_case_b.txt"));
    Result ba = cli("worst " + in_cases("duty_case_b.txt") + " " + in_cases("duty_case_a.txt"));
    near(value_of(ab, "duty_min_pct"), 48.7, 1e-9, "worst lowest, a then b");
    near(value_of(ab, "duty_max_pct"), 51.4, 1e-9, "worst highest, a then b");
    near(value_of(ba, "duty_min_pct"), 48.7, 1e-9, "worst lowest, b then a");
    near(value_of(ba, "duty_max_pct"), 51.4, 1e-9, "worst highest, b then a");
    check::that(cli("worst " + in_cases("duty_case_a.txt") + " " + in_cases("duty_case_missing.txt")).status != 0,
                "worst with a missing figure fails");
    check::that(cli("worst").status != 0, "worst of nothing fails");

    Result code = cli("code " + in_cases("duty_sweep.txt") +
                      " --sweep-period 8.33333333e-10 --sweep-duty 0.5 --period 6.25e-10 --duty 0.4");
    near(value_of(code, "code"), 40, 0, "code from a sweep file");
    check::that(cli("code " + in_cases("duty_sweep_flat.txt") +
                    " --sweep-period 8.33e-10 --sweep-duty 0.5 --period 6.25e-10 --duty 0.4")
                        .status != 0,
                "code from a flat sweep fails");

    check::that(cli("mismatch --seed 2 --sigma 0.03 --netlist " + in_cases("duty_cells.sp") + " --instance xa=pair")
                        .status == 0,
                "mismatch runs");
    check::that(cli("mismatch --seed 2 --sigma 0.03 --netlist " + in_cases("duty_cells.sp") + " --instance xa").status != 0,
                "mismatch instance without a subcircuit fails");
}

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: test_duty DUTYCHECK CASES SCRATCH\n";
        return 2;
    }
    dutycheck = argv[1];
    cases = argv[2];
    scratch = argv[3];

    test_duty_range();
    test_worst();
    test_code();
    test_updates();
    test_mismatch();
    test_cli();
    return check::summary();
}
