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

using check::Result;
using check::value_of;

Result cli(const std::string& arguments) { return check::run(dutycheck, arguments); }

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

// the samples of one period of a clock made by clock() pulled low, which loses its pulse
meas::Signal lose_pulse(meas::Signal signal, double period, double first_rise, std::size_t index)
{
    double from = first_rise + period * static_cast<double>(index) - period / 4;
    for (std::size_t i = 0; i < signal.time.size(); ++i)
        if (signal.time[i] >= from && signal.time[i] < from + period)
            signal.value[i] = 0;
    return signal;
}

void test_pulse_within()
{
    const double period = 625 * ps;
    meas::Signal out = clock(period, {300 * ps, 310 * ps, 320 * ps, 330 * ps}, 100 * ps);
    near(meas::pulse_within(out, 0.35, 700 * ps, period / 2, 700 * ps + period) / ps, 310, 0.01, "pulse in its window");
    near(meas::pulse_within(out, 0.35, 50 * ps, period / 2, 50 * ps + period) / ps, 300, 0.01, "first pulse");
    check::that(meas::pulse_within(out, 0.35, 500 * ps, 100 * ps, 500 * ps + period) < 0,
                "a pulse rising after the window is not taken");
    meas::Signal lost = lose_pulse(out, period, 100 * ps, 1);
    check::that(meas::pulse_within(lost, 0.35, 700 * ps, period / 2, 700 * ps + period) < 0, "lost pulse");
    near(meas::pulse_within(lost, 0.35, 1325 * ps, period / 2, 1325 * ps + period) / ps, 320, 0.01,
         "the pulse after a lost one");
    fails([&] { meas::pulse_within(out, 0.35, 700 * ps, 0, 800 * ps); }, "empty rise window");
}

void test_average()
{
    meas::Signal ramp{"ramp", {0, 1e-9}, {0, 1}};
    near(meas::average(ramp, 0.25e-9, 0.75e-9), 0.5, 1e-12, "mean of a ramp between samples");
    near(meas::average(ramp, 0, 0.5e-9), 0.25, 1e-12, "mean of its first half");

    // 10 mV under a 30 mV square ripple of two input periods, as the chopped pump gives
    const double period = 625 * ps;
    meas::Signal chopped{"diff", {}, {}};
    for (int i = 0; i <= 8000; ++i) {
        double t = i * 1 * ps;
        chopped.time.push_back(t);
        chopped.value.push_back(10e-3 + (std::fmod(t, 2 * period) < period ? 30e-3 : -30e-3));
    }
    near(meas::average(chopped, 1000 * ps, 1000 * ps + 2 * period), 10e-3, 0.05e-3, "ripple averages out");
    near(meas::average(chopped, 0, period), 40e-3, 0.05e-3, "one period holds the ripple");
    fails([&] { meas::average(ramp, 0.5e-9, 1.5e-9); }, "window past the record");
    fails([&] { meas::average(ramp, 0.5e-9, 0.5e-9); }, "empty window");
}

std::vector<meas::Update> walk_of(const std::vector<int>& codes)
{
    std::vector<meas::Update> updates;
    for (std::size_t k = 0; k < codes.size(); ++k)
        updates.push_back({(16 + 48 * static_cast<double>(k)) * 625 * ps, codes[k], 1});
    return updates;
}

void test_walk()
{
    meas::Walk up = meas::judge_walk(13, walk_of({14, 15}), 16, 1, 2);
    check::that(up.reason.empty() && up.judged == 2 && up.away == 0, "two steps up toward the code", up.reason);
    meas::Walk down = meas::judge_walk(19, walk_of({18, 17}), 16, 1, 2);
    check::that(down.reason.empty() && down.judged == 2, "two steps down toward the code", down.reason);

    meas::Walk away = meas::judge_walk(13, walk_of({12, 11}), 16, 1, 2);
    check::that(!away.reason.empty() && away.away == 2, "a walk away fails");
    meas::Walk turned = meas::judge_walk(13, walk_of({14, 13}), 16, 1, 2);
    check::that(!turned.reason.empty() && turned.away == 1, "a step back outside the tolerance fails");
    meas::Walk stuck = meas::judge_walk(63, walk_of({63, 63}), 58, 1, 2);
    check::that(!stuck.reason.empty(), "a counter held at its end fails");

    meas::Walk arrived = meas::judge_walk(15, walk_of({16, 17}), 16, 1, 2);
    check::that(arrived.reason.empty() && arrived.judged == 0, "steps within the tolerance are not judged");
    meas::Walk wide = meas::judge_walk(13, walk_of({14, 13}), 16, 3, 2);
    check::that(wide.reason.empty() && wide.judged == 0, "a wider tolerance judges nothing here");

    meas::Walk short_run = meas::judge_walk(13, walk_of({14}), 16, 1, 2);
    check::that(!short_run.reason.empty(), "one update where two are needed fails");
    fails([] { meas::judge_walk(13, walk_of({15}), 16, 1, 1); }, "a jump of two codes");
    fails([] { meas::judge_walk(13, walk_of({14}), 16, -1, 1); }, "negative tolerance");
}

void test_differential()
{
    // 20 mV until the first update settles, 15 mV after it, 11 mV after the second, under the ripple
    const double period = 625 * ps;
    std::vector<meas::Update> updates = walk_of({14, 15});
    meas::Signal diff{"diff", {}, {}};
    for (int i = 0; i <= 68 * 625; ++i) {
        double t = i * 1 * ps;
        double level = t < 30 * period ? 20e-3 : t < 66 * period ? 15e-3 : 11e-3;
        diff.time.push_back(t);
        diff.value.push_back(level + (std::fmod(t, 2 * period) < period ? 30e-3 : -30e-3));
    }
    meas::Differential pump = meas::pump_differential(diff, updates, period, 8 * period);
    check::that(pump.at_strobes.size() == 2, "one reading a strobe");
    near(pump.at_strobes.at(0), 20e-3, 0.05e-3, "before the first strobe");
    near(pump.at_strobes.at(1), 15e-3, 0.05e-3, "before the second strobe");
    near(pump.at_end, 11e-3, 0.05e-3, "at the end");

    // the same with the sign reversed
    meas::Signal negative = diff;
    for (double& v : negative.value)
        v = -v;
    meas::Differential reversed = meas::pump_differential(negative, updates, period, 8 * period);
    near(reversed.at_strobes.at(1), -15e-3, 0.05e-3, "negative differential before the second strobe");
    near(reversed.at_end, -11e-3, 0.05e-3, "negative differential at the end");

    std::vector<meas::Update> early{{4 * period, 14, 1}};
    fails([&] { meas::pump_differential(diff, early, period, 8 * period); }, "strobe before the record");
    fails([&] { meas::pump_differential(diff, {}, period, 8 * period); }, "no update");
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

    // a sweep of five codes, two periods each, read from the third pulse on
    std::vector<double> swept{250 * ps, 260 * ps, 270 * ps, 280 * ps, 290 * ps, 300 * ps, 310 * ps, 320 * ps,
                              330 * ps, 340 * ps, 350 * ps, 360 * ps};
    meas::Signal sweep_wave = clock(period, swept, 100 * ps);
    std::string sweep_path = scratch + "/duty_sweep_wave.dat";
    write_wave(sweep_path, sweep_wave);
    std::string sweep_options = " --signal dqs --level 0.35 --from 1.3e-9 --stride 1.25e-9 --codes 0,8,16,24,32";
    Result full = cli("sweep '" + sweep_path + "'" + sweep_options);
    check::that(full.status == 0, "sweep runs");
    near(value_of(full, "high_code_0_s") / ps, 270, 0.01, "sweep, first code");
    near(value_of(full, "high_code_8_s") / ps, 290, 0.01, "sweep, second code two pulses later");
    near(value_of(full, "high_code_32_s") / ps, 350, 0.01, "sweep, last code");
    near(value_of(full, "lost_pulses"), 0, 0, "sweep, no pulse lost");

    write_wave(sweep_path, lose_pulse(sweep_wave, period, 100 * ps, 4));
    Result lost = cli("sweep '" + sweep_path + "'" + sweep_options);
    check::that(lost.status == 0, "sweep with a lost pulse still prints");
    near(value_of(lost, "lost_pulses"), 1, 0, "one pulse lost");
    near(value_of(lost, "first_lost_code"), 8, 0, "at code 8");
    check::that(std::isnan(value_of(lost, "high_code_8_s")), "no high time for the lost code");
    std::string lost_figures = scratch + "/duty_sweep_lost.txt";
    std::ofstream(lost_figures) << "high_code_0_s = 2.9e-10\nhigh_code_16_s = 3.3e-10\nhigh_code_32_s = 3.5e-10\n"
                                   "lost_pulses = 1\nfirst_lost_code = 8\n";
    check::that(cli("code '" + lost_figures + "' --sweep-period 6.25e-10 --sweep-duty 0.4 --period 6.25e-10 --duty 0.4")
                        .status != 0,
                "code from a sweep with a lost pulse fails");
    std::string old_figures = scratch + "/duty_sweep_old.txt";
    std::ofstream(old_figures) << "high_code_0_s = 2.9e-10\nhigh_code_32_s = 3.5e-10\n";
    check::that(cli("code '" + old_figures + "' --sweep-period 6.25e-10 --sweep-duty 0.4 --period 6.25e-10 --duty 0.4")
                        .status != 0,
                "code from a sweep that does not say whether it lost a pulse fails");

    // walk of the counter, with vp - vn at 20, 15 and 11 mV under a 30 mV ripple
    std::string walk_wave = scratch + "/duty_walk.dat";
    {
        std::ofstream output(walk_wave);
        output << "time v(dqs) v(vp) v(vn)\n";
        for (int i = 0; i <= 68 * 625; i += 2) {
            double t = i * 1 * ps;
            double level = t < 30 * period ? 20e-3 : t < 66 * period ? 15e-3 : 11e-3;
            double ripple = std::fmod(t, 2 * period) < period ? 30e-3 : -30e-3;
            output << t << " 0 " << 0.35 + (level + ripple) / 2 << " " << 0.35 - (level + ripple) / 2 << "\n";
        }
    }
    auto log_of = [&](const std::string& name, const std::vector<int>& codes, int decision = 1) {
        std::string path = scratch + "/" + name;
        std::ofstream output(path);
        for (std::size_t k = 0; k < codes.size(); ++k)
            output << (16 + 48 * k) * 625 << ".0 " << codes[k] << " " << decision << "\n";
        return path;
    };
    std::string walk_options = " --plus vp --minus vn --start 13 --target 16 --tolerance 1 --min-updates 2"
                               " --period 6.25e-10 --strobe-cycles 8 --min-drop 0.5e-3";
    Result toward = cli("walk '" + walk_wave + "' '" + log_of("walk_up.txt", {14, 15}) + "'" + walk_options);
    check::that(toward.status == 0, "walk runs");
    near(value_of(toward, "converging"), 1, 0, "two steps toward the code converge");
    near(value_of(toward, "steps_judged"), 2, 0, "both steps judged");
    near(value_of(toward, "diff_strobe_2_mv"), 15, 0.05, "differential at the second strobe");
    near(value_of(toward, "diff_end_mv"), 11, 0.05, "differential at the end");
    near(value_of(toward, "diff_drop_mv"), 4, 0.1, "drop after the last step");
    near(value_of(toward, "code_after_update_2"), 15, 0, "code after the second update");

    // from above the code, low decisions stepping down must raise the differential, which here falls
    Result wrong_way = cli("walk '" + walk_wave + "' '" + log_of("walk_from_above.txt", {18, 17}, 0) + "'" +
                           " --plus vp --minus vn --start 19 --target 16 --tolerance 1 --min-updates 2"
                           " --period 6.25e-10 --strobe-cycles 8 --min-drop 0.5e-3");
    near(value_of(wrong_way, "diff_drop_mv"), -4, 0.1, "drop against a low decision");
    near(value_of(wrong_way, "converging"), 0, 0, "a differential moving with the decision does not converge");

    // the same walk seen with vp and vn exchanged: low decisions, a rising negative differential
    Result negative = cli("walk '" + walk_wave + "' '" + log_of("walk_negative.txt", {14, 15}, 0) + "'" +
                          " --plus vn --minus vp --start 13 --target 16 --tolerance 1 --min-updates 2"
                          " --period 6.25e-10 --strobe-cycles 8 --min-drop 0.5e-3");
    near(value_of(negative, "diff_end_mv"), -11, 0.05, "negative differential at the end");
    near(value_of(negative, "diff_drop_mv"), 4, 0.1, "drop after a low decision");
    near(value_of(negative, "converging"), 1, 0, "a negative differential rising after low decisions converges");

    Result away = cli("walk '" + walk_wave + "' '" + log_of("walk_down.txt", {12, 11}) + "'" + walk_options);
    check::that(away.status == 0 && value_of(away, "converging") == 0 && value_of(away, "steps_away") == 2,
                "a walk away does not converge");
    Result flat = cli("walk '" + walk_wave + "' '" + log_of("walk_up2.txt", {14, 15}) + "'" +
                      " --plus vp --minus vn --start 13 --target 16 --tolerance 1 --min-updates 2"
                      " --period 6.25e-10 --strobe-cycles 8 --min-drop 5e-3");
    near(value_of(flat, "converging"), 0, 0, "a drop under the bound does not converge");
    Result one = cli("walk '" + walk_wave + "' '" + log_of("walk_one.txt", {14}) + "'" + walk_options);
    near(value_of(one, "converging"), 0, 0, "one update where two are needed does not converge");
    check::that(cli("walk '" + walk_wave + "' " + in_cases("duty_log_garbled.txt") + walk_options).status != 0,
                "walk with a garbled log fails");
    check::that(cli("walk '" + wave + "' '" + log_of("walk_up3.txt", {14, 15}) + "'" + walk_options).status != 0,
                "walk on a record without vp fails");
    check::that(cli("walk '" + walk_wave + "' '" + log_of("walk_up4.txt", {14, 15}) + "' --plus vp --minus vn"
                    " --start 13 --target 16 --min-updates 2 --period 6.25e-10 --strobe-cycles 8 --min-drop 0.5e-3")
                        .status != 0,
                "walk without a tolerance fails");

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
    test_pulse_within();
    test_average();
    test_walk();
    test_differential();
    test_mismatch();
    test_cli();
    return check::summary();
}
