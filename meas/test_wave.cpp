#include "check.hpp"
#include "wave.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace {

const double ps = 1e-12;
const double ns = 1e-9;

std::string dllmeas;
std::string cases;

using check::fails;
using check::near;


// piecewise-linear logic waveform from mid-level transition times, sampled on a uniform grid
struct Transition {
    double mid;
    bool rising;
};

meas::Signal waveform(const std::string& name, const std::vector<Transition>& transitions, double ramp, double low,
                      double high, double stop, double step = 1 * ps)
{
    meas::Signal signal{name, {}, {}};
    std::size_t count = static_cast<std::size_t>(std::llround(stop / step));
    for (std::size_t i = 0; i <= count; ++i) {
        double t = static_cast<double>(i) * step;
        double v = transitions.empty() || transitions.front().rising ? low : high;
        for (const Transition& transition : transitions) {
            double start = transition.mid - ramp / 2;
            double target = transition.rising ? high : low;
            if (t < start)
                break;
            if (t < start + ramp) {
                v += (target - v) * (t - start) / ramp;
                break;
            }
            v = target;
        }
        signal.time.push_back(t);
        signal.value.push_back(v);
    }
    return signal;
}

std::vector<Transition> clock(double period, double high_time, double first_rise, double stop,
                              const std::function<double(int)>& shift = nullptr)
{
    std::vector<Transition> transitions;
    for (int k = 0; first_rise + k * period < stop; ++k) {
        double rise = first_rise + k * period + (shift ? shift(k) : 0.0);
        transitions.push_back({rise, true});
        transitions.push_back({rise + high_time, false});
    }
    return transitions;
}

meas::Signal logic_clock(const std::string& name, double period, double high_time, double first_rise, double stop,
                         const std::function<double(int)>& shift = nullptr)
{
    return waveform(name, clock(period, high_time, first_rise, stop, shift), 10 * ps, 0, 0.7, stop);
}

meas::Table table_from(const std::string& text)
{
    std::istringstream input(text);
    return meas::Table::parse(input, "inline");
}

using check::Result;
using check::value_of;

Result cli(const std::string& arguments, bool merge_stderr = false)
{
    return check::run(dllmeas, arguments, merge_stderr);
}

std::string path(const std::string& file)
{
    return "'" + cases + "/" + file + "'";
}

void test_edges()
{
    meas::Signal signal = logic_clock("clk", 800 * ps, 320 * ps, 100 * ps, 4 * ns);
    std::vector<double> rises = meas::crossings(signal, 0.35, meas::Edge::Rise, 0, 4 * ns);
    std::vector<double> falls = meas::crossings(signal, 0.35, meas::Edge::Fall, 0, 4 * ns);
    check::that(rises.size() == 5 && falls.size() == 5, "edge count");
    near(rises.at(0) / ps, 100, 1e-6, "first rise");
    near(falls.at(0) / ps, 420, 1e-6, "first fall");
    near(rises.at(4) / ps, 3300, 1e-6, "last rise");

    std::vector<double> windowed = meas::crossings(signal, 0.35, meas::Edge::Rise, 0.5 * ns, 2.5 * ns);
    check::that(windowed.size() == 3, "edges inside window");

    meas::Signal offset = logic_clock("clk", 800 * ps, 320 * ps, 100 * ps, 4 * ns);
    for (double& v : offset.value)
        v = v * 0.6 / 0.7;
    near(meas::crossings(offset, 0.15, meas::Edge::Rise, 0, 4 * ns).at(0) / ps, 100 - 5 + 2.5, 1e-6,
         "crossing follows level");
}

void test_duty()
{
    meas::Signal signal = logic_clock("clk", 800 * ps, 320 * ps, 100 * ps, 8 * ns);
    std::vector<double> duties = meas::duty(signal, 0.35, 0, 8 * ns);
    check::that(duties.size() == 9, "duty periods");
    near(100 * meas::mean(duties), 40.0, 0.1, "duty mean 40");
    near(100 * meas::minimum(duties), 40.0, 0.1, "duty min 40");
    near(100 * meas::maximum(duties), 40.0, 0.1, "duty max 40");
    near(1 / meas::mean_period(signal, 0.35, 0, 8 * ns) / 1e9, 1.25, 1e-6, "frequency 1.25 GHz");

    auto pair = [](double first, double second) {
        std::vector<Transition> transitions{{100 * ps, true}, {100 * ps + first * 800 * ps, false},
                                            {900 * ps, true}, {900 * ps + second * 800 * ps, false},
                                            {1700 * ps, true}};
        return meas::duty(waveform("clk", transitions, 10 * ps, 0, 0.7, 2 * ns), 0.35, 0, 2 * ns);
    };
    std::vector<double> rising = pair(0.45, 0.55);
    std::vector<double> falling = pair(0.55, 0.45);
    near(100 * meas::minimum(rising), 45, 1e-6, "duty min, 45 then 55");
    near(100 * meas::maximum(rising), 55, 1e-6, "duty max, 45 then 55");
    near(100 * meas::minimum(falling), 45, 1e-6, "duty min, 55 then 45");
    near(100 * meas::maximum(falling), 55, 1e-6, "duty max, 55 then 45");
    near(100 * meas::mean(falling), 50, 1e-6, "duty mean, 55 then 45");

    check::that(meas::minimum({3, 1, 2}) == 1 && meas::minimum({1, 3}) == 1 && meas::minimum({3, 1}) == 1, "minimum");
    check::that(meas::maximum({1, 3, 2}) == 3 && meas::maximum({1, 3}) == 3 && meas::maximum({3, 1}) == 3, "maximum");
    fails([] { meas::mean({}); }, "mean of nothing");
    fails([&] { meas::duty(signal, 0.35, 0.2 * ns, 0.8 * ns); }, "duty without a whole period");
}

void test_ratio()
{
    meas::Signal ref = logic_clock("ref", 800 * ps, 400 * ps, 100 * ps, 20 * ns);
    meas::Signal divided = logic_clock("lclk", 6400 * ps, 3200 * ps, 200 * ps, 20 * ns);
    near(meas::period_ratio(divided, ref, 0.35, 0, 20 * ns), 8.0, 1e-3, "divider ratio 8");
    near(meas::period_ratio(ref, divided, 0.35, 0, 20 * ns), 0.125, 1e-5, "ratio orientation");
    fails([&] { meas::period_ratio(divided, ref, 0.35, 0, 6 * ns); }, "ratio with one divider edge");
}

void test_phase()
{
    const double period = 800 * ps;
    const double stop = 10 * ns;
    meas::Signal ref = logic_clock("ref", period, 400 * ps, 100 * ps, stop);
    meas::Window window{1 * ns, 9 * ns};

    meas::Signal late = logic_clock("out", period, 400 * ps, 103 * ps, stop);
    meas::Signal early = logic_clock("out", period, 400 * ps, 97 * ps, stop);
    meas::Signal wrapped = logic_clock("out", period, 400 * ps, 100 * ps + period / 2 + 2 * ps, stop);
    near(meas::phase_error(ref, 0.35, late, 0.35, window) / ps, 3, 1e-6, "phase +3 ps");
    near(meas::phase_error(ref, 0.35, early, 0.35, window) / ps, -3, 1e-6, "phase -3 ps");
    near(meas::phase_error(ref, 0.35, wrapped, 0.35, window) / ps, -398, 1e-6, "phase wraps past T/2");
    meas::Signal ref_stops = waveform("ref", clock(period, 400 * ps, 100 * ps, 9.5 * ns), 10 * ps, 0, 0.7, stop);
    near(meas::phase_error(ref_stops, 0.35, wrapped, 0.35, meas::Window{1 * ns, stop}) / ps, -398, 1e-6,
         "phase wraps after the last ref edge");

    // a differential reference at 0.35 V common mode and 0.3 V swing, crossing through zero
    std::vector<Transition> input = clock(period, 320 * ps, 100 * ps, stop);
    std::vector<Transition> inverse;
    for (const Transition& transition : input)
        inverse.push_back({transition.mid, !transition.rising});
    meas::Signal ckp = waveform("ckp", input, 40 * ps, 0.2, 0.5, stop);
    meas::Signal ckn = waveform("ckn", inverse, 40 * ps, 0.2, 0.5, stop);
    near(meas::phase_error(meas::difference(ckp, ckn), 0, late, 0.35, window) / ps, 3, 1e-6,
         "phase against differential ref");

    // dither: +4 ps for a short window, -2 ps for a long one, weighted equally
    meas::Signal dither = logic_clock("out", period, 400 * ps, 100 * ps, 12.5 * ns,
                                      [](int k) { return k < 6 ? 4 * ps : -2 * ps; });
    meas::Signal ref_long = logic_clock("ref", period, 400 * ps, 100 * ps, 12.5 * ns);
    meas::PhaseError error =
        meas::phase_error(ref_long, 0.35, dither, 0.35, {{0.5 * ns, 3.3 * ns}, {4.95 * ns, 12 * ns}});
    check::that(error.windows.size() == 2, "two window means");
    near(error.windows.at(0) / ps, 4, 1e-6, "first window +4 ps");
    near(error.windows.at(1) / ps, -2, 1e-6, "second window -2 ps");
    near(error.mean / ps, 1, 1e-6, "mean over windows +1 ps");

    fails([&] { meas::phase_error(ref, 0.35, late, 0.35, meas::Window{1 * ns, 1.5 * ns}); },
          "phase window with one ref edge");
    fails([&] { meas::phase_error(ref, 0.35, late, 0.35, std::vector<meas::Window>{}); }, "phase without windows");
    fails([&] { meas::phase_error(ref, 0.35, late, 0.35, meas::Window{1 * ns, 11 * ns}); },
          "phase window past the record");
}

void test_bus()
{
    std::string header = "time v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)\n";
    meas::Table bus = table_from(header +
                                 "0 0.7 0 0.7 0 0 0.7\n"
                                 "1e-9 0.7 0 0.7 0 0 0.7\n"
                                 "1.01e-9 0 0.7 0 0.7 0.7 0\n"
                                 "2e-9 0 0.7 0 0.7 0.7 0\n");
    check::that(meas::bus_value(bus, "code", 6, 0.5 * ns, 0.35, 0.7) == 37, "bus holds 37");
    check::that(meas::bus_value(bus, "code", 6, 1.5 * ns, 0.35, 0.7) == 26, "bus holds 26");
    fails([&] { meas::bus_value(bus, "code", 6, 1.005 * ns, 0.35, 0.7); }, "undecided bus bit");
    fails([&] { meas::bus_value(bus, "code", 7, 0.5 * ns, 0.35, 0.7); }, "bus bit missing");

    meas::Table marginal = table_from("time v(b0)\n0 0.43\n1e-9 0.41\n");
    check::that(meas::bus_value(marginal, "b", 1, 0, 0.35, 0.7) == 1, "bit 80 mV over threshold");
    fails([&] { meas::bus_value(marginal, "b", 1, 1 * ns, 0.35, 0.7); }, "bit 60 mV over threshold");
}

void test_settle()
{
    auto flag = [](const std::vector<Transition>& transitions) {
        return waveform("lock", transitions, 20 * ps, 0, 0.7, 5 * ns);
    };
    near(meas::settle_time(flag({{2 * ns, true}}), 0.35, 0, 5 * ns) / ns, 2, 1e-9, "lock settles");
    near(meas::settle_time(flag({{1 * ns, true}, {2 * ns, false}, {3 * ns, true}}), 0.35, 0, 5 * ns) / ns, 3, 1e-9,
         "lock settles after one drop");
    near(meas::settle_time(flag({{1 * ns, true}}), 0.35, 2 * ns, 5 * ns) / ns, 2, 1e-9, "lock high from the start");
    fails([&] { meas::settle_time(flag({{1 * ns, true}, {3 * ns, false}}), 0.35, 0, 5 * ns); }, "lock drops again");
    fails([&] { meas::settle_time(flag({}), 0.35, 0, 5 * ns); }, "lock never set");
}

void test_table()
{
    meas::Table table = table_from("time v(dqs) v(xdut.n1) i(vdd)\n0 0 0.1 -1e-6\n1e-9 0.7 0.2 -2e-6\n");
    near(table.signal("dqs").value.at(1), 0.7, 0, "column without v()");
    near(table.signal("v(dqs)").value.at(1), 0.7, 0, "column with v()");
    near(table.signal("xdut.n1").value.at(0), 0.1, 0, "hierarchical column");
    near(table.signal("i(vdd)").value.at(1), -2e-6, 0, "current column");
    near(meas::value_at(table.signal("dqs"), 0.25 * ns), 0.175, 1e-12, "interpolated value");

    fails([] { meas::Table::read(cases + "/no_such_file.dat"); }, "missing file");
    fails([&] { table.signal("dqs_b"); }, "missing column");
    fails([] { table_from("time v(a)\n0 0\n1e-9 0.3x\n"); }, "garbled number");
    fails([] { table_from("time v(a)\n0 0\n1e-9 nan\n"); }, "nan value");
    fails([] { table_from("time v(a)\n0 0\n1e-9\n"); }, "short row");
    fails([] { table_from("time v(a)\n0 0\n1e-9 0\n1e-9 0.7\n"); }, "repeated time");
    fails([] { table_from("time v(a)\n0 0\n2e-9 0\n1e-9 0.7\n"); }, "decreasing time");
    fails([] { table_from("time v(a)\n0 0\n"); }, "one row");
    fails([] { table_from(""); }, "empty file");
    fails([] { table_from("time v(a) time v(b)\n0 0 0 0\n1e-9 0 1e-9 0\n"); }, "time per vector");
    fails([] { table_from("v(a) v(b)\n0 0\n1 1\n"); }, "no time column");
    fails([] { meas::Table::read(cases + "/garbled.dat"); }, "garbled file");
    fails([] { meas::Table::read(cases + "/nonincreasing.dat"); }, "non-increasing file");
}

void test_cli()
{
    if (dllmeas.empty() || cases.empty()) {
        check::that(false, "cli", "run as test_wave DLLMEAS CASES_DIR");
        return;
    }

    Result phase = cli("phase " + path("loop.dat") +
                       " --ref ckp,ckn --out dqs --level 0.35 --window 0.1e-9:3.3e-9 --window 3.3e-9:7.2e-9");
    check::that(phase.status == 0, "cli phase status");
    near(value_of(phase, "window_0_ps"), 4, 1e-3, "cli window_0_ps");
    near(value_of(phase, "window_1_ps"), -2, 1e-3, "cli window_1_ps");
    near(value_of(phase, "phase_error_ps"), 1, 1e-3, "cli phase_error_ps");

    Result input = cli("duty " + path("loop.dat") + " \"v(ckp)\" --level 0.35 --from 0 --to 7.2e-9");
    near(value_of(input, "duty_min_pct"), 40, 0.01, "cli input duty min");
    near(value_of(input, "duty_max_pct"), 40, 0.01, "cli input duty max");
    near(value_of(input, "periods"), 8, 0, "cli input periods");
    Result output = cli("duty " + path("loop.dat") + " dqs --level 0.35 --from 3.3e-9 --to 7.2e-9");
    near(value_of(output, "duty_mean_pct"), 50, 0.01, "cli output duty");

    Result falls = cli("edges " + path("loop.dat") + " dqs --level 0.35 --fall --from 1e-9 --to 2e-9");
    near(value_of(falls, "edges"), 1, 0, "cli edge count");
    near(value_of(falls, "edge_0") / ns, 1.404, 1e-6, "cli falling edge");

    Result settled = cli("settle " + path("loop.dat") + " xdut.lock --level 0.35 --from 0 --to 7.2e-9");
    near(value_of(settled, "settle_time") / ns, 2.4, 1e-6, "cli settle_time");

    Result bus = cli("bus " + path("bus.dat") + " code 6 --at 1.5e-9 --level 0.35 --vdd 0.7");
    near(value_of(bus, "value"), 26, 0, "cli bus value");

    Result ratio = cli("ratio " + path("loop.dat") + " dqs ckp --level 0.35 --from 0 --to 7.2e-9");
    check::that(ratio.status == 0 && ratio.values.count("ratio") == 1, "cli ratio printed");

    // every failure must exit non-zero with a message and no figure
    const std::vector<std::pair<std::string, std::string>> bad = {
        {"missing file", "duty " + path("no_such_file.dat") + " dqs --level 0.35 --from 0 --to 1e-9"},
        {"missing column", "duty " + path("loop.dat") + " dqs_b --level 0.35 --from 0 --to 7e-9"},
        {"garbled number", "duty " + path("garbled.dat") + " dqs --level 0.35 --from 0 --to 3e-10"},
        {"non-increasing time", "edges " + path("nonincreasing.dat") + " dqs --level 0.35"},
        {"one row", "edges " + path("short.dat") + " dqs --level 0.35"},
        {"undecided bus", "bus " + path("bus.dat") + " code 6 --at 1.005e-9 --level 0.35"},
        {"lock drops", "settle " + path("loop.dat") + " xdut.lock --level 0.35 --from 0 --to 2e-9"},
        {"phase window past the record",
         "phase " + path("loop.dat") + " --ref ckp,ckn --out dqs --level 0.35 --window 3.3e-9:9e-9"},
        {"three reference names",
         "phase " + path("loop.dat") + " --ref ckp,ckn,dqs --out dqs --level 0.35 --window 0.1e-9:3.3e-9"},
        {"garbled option", "duty " + path("loop.dat") + " dqs --level 0.35 --from 0 --to 7.2n"},
        {"missing option", "duty " + path("loop.dat") + " dqs --level 0.35 --from 0"},
    };
    for (const auto& [name, arguments] : bad) {
        Result result = cli(arguments, true);
        check::that(result.status > 0 && result.output.find("dllmeas: ") != std::string::npos && result.values.empty(),
              "cli fails on " + name, "status " + std::to_string(result.status) + ", output " + result.output);
    }
}

}

int main(int argc, char** argv)
{
    if (argc > 1)
        dllmeas = argv[1];
    if (argc > 2)
        cases = argv[2];

    check::runs(test_edges, "edges");
    check::runs(test_duty, "duty");
    check::runs(test_ratio, "ratio");
    check::runs(test_phase, "phase");
    check::runs(test_bus, "bus");
    check::runs(test_settle, "settle");
    check::runs(test_table, "table");
    check::runs(test_cli, "cli");

    return check::summary();
}
