#include "check.hpp"
#include "logic_loop.hpp"

#include <iostream>
#include <string>

using check::fails;
using check::near;
using logicbench::Selection;
using model::ps;

namespace {

// even_index selects t(2 even_index), odd_index t(2 odd_index + 1), legs on the odd selector
Selection code(int even_index, int odd_index, int odd_legs)
{
    return Selection{std::uint64_t(1) << even_index, std::uint32_t(1) << odd_index,
                     std::uint16_t((1u << odd_legs) - 1)};
}

void test_decode()
{
    logicbench::Decoded decoded = logicbench::decode(code(5, 7, 8));
    check::that(decoded.valid && decoded.even_tap == 10 && decoded.odd_tap == 15 && decoded.odd_weight == 8,
                "decode of t10, t15 and 8 legs");
    check::that(logicbench::decode(code(32, 31, 16)).even_tap == 64, "decode of the last even tap");
    check::that(!logicbench::decode(Selection{0x3, 0x1, 0}).valid, "two even selects are not a code");
    check::that(!logicbench::decode(Selection{std::uint64_t(1) << 33, 0x1, 0}).valid, "sel_even past 33 bits");
    check::that(!logicbench::decode(Selection{0x1, 0x0, 0}).valid, "no odd select is not a code");
    check::that(!logicbench::decode(Selection{0x1, 0x1, 0x5}).valid, "therm with a gap is not a code");
}

void test_monitor()
{
    // a coarse step as dll_ctrl takes it: weight onto the leading odd tap, then the even one advances
    logicbench::SelectorMonitor good;
    good.observe(code(3, 3, 0), code(3, 3, 16), false, 0);
    good.observe(code(3, 3, 16), code(4, 3, 16), false, 1e-9);
    good.observe(code(4, 3, 16), code(4, 3, 0), false, 2e-9);
    good.observe(code(4, 3, 0), code(4, 4, 0), false, 3e-9);
    check::that(good.violations() == 0 && good.moves() == 2, "coarse steps with free selectors",
                std::to_string(good.violations()) + " violations, " + std::to_string(good.moves()) + " moves");

    // the selector and the weight change at the same edge
    logicbench::SelectorMonitor early;
    early.observe(code(3, 3, 0), code(3, 4, 16), false, 0);
    check::that(early.violations() == 1, "selector moved as the weight arrived");

    // weight leaving at the same edge as the move is no better
    logicbench::SelectorMonitor leaving;
    leaving.observe(code(3, 3, 16), code(3, 4, 0), false, 0);
    check::that(leaving.violations() == 1, "selector moved as the weight left");

    logicbench::SelectorMonitor shared;
    shared.observe(code(3, 3, 8), code(4, 3, 8), false, 0);
    check::that(shared.violations() == 1, "even selector moved with half the legs");

    // full weight on odd frees even and loads odd, never the other way round
    logicbench::SelectorMonitor roles;
    roles.observe(code(3, 3, 16), code(4, 3, 16), false, 0);
    check::that(roles.violations() == 0, "even selector free with 16 legs on odd");
    roles.observe(code(4, 3, 16), code(4, 4, 16), false, 1e-9);
    check::that(roles.violations() == 1, "odd selector moved with 16 legs on it");
    roles.observe(code(4, 4, 0), code(4, 5, 0), false, 2e-9);
    check::that(roles.violations() == 1, "odd selector free with no legs on it");
    roles.observe(code(4, 5, 0), code(5, 5, 0), false, 3e-9);
    check::that(roles.violations() == 2, "even selector moved with 16 legs on it");

    logicbench::SelectorMonitor idle;
    idle.observe(code(3, 3, 8), code(20, 3, 0), true, 0);
    check::that(idle.violations() == 0 && idle.moves() == 1, "a move with the line empty is allowed and counted");

    logicbench::SelectorMonitor apart;
    apart.observe(code(4, 2, 8), code(4, 2, 8), false, 0);
    check::that(apart.violations() == 1, "weight split over taps two cells apart");

    logicbench::SelectorMonitor broken;
    broken.observe(code(3, 3, 0), Selection{0x18, 0x8, 0}, false, 0);
    check::that(broken.violations() == 1 && !broken.first_violation().empty(), "two even selects at once");
}

void test_lock_trace()
{
    logicbench::LockTrace trace;
    trace.record(1e-9, true);
    trace.record(2e-9, true);
    trace.record(5e-9, false);
    trace.record(9e-9, true);
    near(trace.first_rise_after(0), 1e-9, 1e-18, "first rise");
    near(trace.first_rise_after(1e-9), 9e-9, 1e-18, "a rise at the start instant is not after it");
    near(trace.first_fall_after(0), 5e-9, 1e-18, "first fall");
    check::that(trace.first_fall_after(5e-9) < 0, "no fall after the last one");
    check::that(trace.falls_between(0, 10e-9) == 1, "one fall, a repeated level is no change");
    check::that(!trace.level_at(0.5e-9) && trace.level_at(1e-9) && !trace.level_at(6e-9) && trace.level_at(9.5e-9),
                "levels between changes");
    check::that(trace.held_after(9e-9) && !trace.held_after(2e-9) && !trace.held_after(6e-9), "held after");
    fails([&] { trace.record(8e-9, false); }, "a change earlier than the last");
}

void test_counters()
{
    double T = 1 / 1.2e9;
    check::that(logicbench::cycles_between(20e-9, 20e-9 + 712 * T, T) == 712, "whole cycles");
    check::that(logicbench::cycles_between(20e-9, 20e-9 + 712.4 * T, T) == 713, "a started cycle counts");
    check::that(logicbench::cycles_between(20e-9, 20e-9, T) == 0, "no cycle");
    fails([&] { logicbench::cycles_between(30e-9, 20e-9, T); }, "end before start");

    // register clock rising edges at 1.3, 6.3, 11.3, 16.3 and 21.3 ns
    double P = 5e-9, phase = 1.3e-9;
    check::that(logicbench::reg_cycles_to_drop(5.0e-9, 21.3e-9, phase, P) == 4, "edges after the reference");
    check::that(logicbench::reg_cycles_to_drop(6.3e-9, 21.3e-9, phase, P) == 3,
                "an edge at the last reference edge is not after it");
    check::that(logicbench::reg_cycles_to_drop(5.0e-9, 21.2e-9, phase, P) == 3, "the drop edge counts, not the next");
    check::that(logicbench::reg_cycles_to_drop(5.0e-9, 31.3e-9, phase, 2 * P) == 3, "edges of a doubled period");
    fails([&] { logicbench::reg_cycles_to_drop(30e-9, 20e-9, phase, P); }, "drop before the reference");

    std::vector<double> edges{0, 833 * ps, 1666 * ps};
    near(logicbench::offset_to_nearest(835 * ps, edges), 2 * ps, 1e-18, "sample after the edge is positive");
    near(logicbench::offset_to_nearest(830 * ps, edges), -3 * ps, 1e-18, "sample before the edge is negative");
    near(logicbench::offset_to_nearest(1240 * ps, edges), 407 * ps, 1e-18, "nearest of two edges");
    fails([] { logicbench::offset_to_nearest(0, {}); }, "no edge");
}

void test_parameters(const std::string& cases)
{
    fails([&] { logicbench::closed_blocks(model::read_params({cases + "/absent.dat"})); }, "missing parameter file");
    fails([&] { logicbench::closed_blocks(model::read_params({cases + "/logic_params_garbled.dat"})); },
          "garbled parameter file");
    fails([&] { logicbench::closed_blocks(model::read_params({cases + "/logic_params_short.dat"})); },
          "parameter file without the whole line");

    check::runs(
        [&] {
            model::Blocks ss = logicbench::closed_blocks(model::read_params({cases + "/model_ss.dat"}));
            model::Blocks ff = logicbench::closed_blocks(model::read_params({cases + "/model_ff.dat"}));
            near(ss.line.tap_rise[1], 17.53 * ps, 1e-18, "ss cell");
            near(ff.line.tap_rise[1], 10.29 * ps, 1e-18, "ff cell");
            near(ss.divider.lclk_delay, 99.0 * ps, 1e-18, "ss lclk delay");
        },
        "ss and ff sets");
}

// registers through the closed loop: reset value, then a read one clock after the address
void test_bus(const std::string& cases)
{
    model::Blocks tt = logicbench::closed_blocks(model::read_params({cases + "/model_tt.dat"}));
    logicbench::Setup setup;
    logicbench::ClosedLoop loop(tt, setup);
    loop.run_until(loop.reset_release() + 32 * loop.period());
    logicbench::BusOp first, second;
    first.address = logicbench::ctrl;
    second.address = logicbench::override_duty;
    auto done = loop.transact({first, second});
    check::that(done.size() == 2 && done[0].value == 0x0009 && done[1].before == 0x0009 && done[1].value == 0x0020,
                "CTRL then the duty override, each one clock after its address");
    loop.write(logicbench::override_duty, 0x8015);
    check::that(loop.read(logicbench::override_duty) == 0x8015, "write then read back");
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: logic_bench_test CASES_DIR\n";
        return 2;
    }
    test_decode();
    test_monitor();
    test_lock_trace();
    test_counters();
    test_parameters(argv[1]);
    check::runs([&] { test_bus(argv[1]); }, "register bus");
    std::cout << "logic bench: " << check::passed << " passed, " << check::failed << " failed" << std::endl;
    return check::failed > 0 ? 1 : 0;
}
