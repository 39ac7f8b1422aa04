#include "check.hpp"
#include "figures.hpp"

#include <cmath>
#include <string>

using check::near;
using model::ps;

namespace {

model::Params tt_params;

void test_worst()
{
    model::Worst rising;
    rising.offer(700, "1.6 GHz");
    rising.offer(900, "1.2 GHz");
    check::that(rising.value == 900 && rising.label == "1.2 GHz", "lock_cycles worst, larger second");

    model::Worst falling;
    falling.offer(900, "1.2 GHz");
    falling.offer(700, "1.6 GHz");
    check::that(falling.value == 900 && falling.label == "1.2 GHz", "lock_cycles worst, larger first");

    // phase error ranks by size and keeps its sign
    model::Worst error;
    error.offer(1.0, "small", 1.0);
    error.offer(-2.0, "large", 2.0);
    error.offer(1.5, "middle", 1.5);
    check::that(error.value == -2.0 && error.label == "large", "phase error keeps the sign of the largest");
}

void test_fixed_delay(const model::Blocks& blocks)
{
    model::Case run;
    run.clock = 1.2e9;
    run.phase = 100 * ps;
    double T = 1 / run.clock;
    double fixed = model::fixed_delay(blocks, run);
    const model::Receiver& rx = blocks.receiver;
    double feedback = rx.true_rise + blocks.gate.rise + blocks.line.delay(run.start_code, true) + fixed +
                      rx.true_rise + rx.replica_mismatch;
    near(model::wrap(feedback - rx.true_rise, T), 100 * ps, 1e-16, "fixed delay sets the start phase");
    check::that(fixed >= 0 && fixed < T, "fixed delay within one period without a duty corrector");
}

model::LockRun lock_case(const model::Blocks& blocks, double clock, double duty, double phase, double skew,
                         double logic_delay)
{
    model::Case run;
    run.clock = clock;
    run.duty = duty;
    run.phase = phase;
    run.inverted_skew = skew;
    run.logic_delay = logic_delay;
    run.cycles = 4096;
    return model::run_lock(blocks, run);
}

void test_lock(const model::Blocks& blocks)
{
    for (double logic_delay : {0.0, 1.0e-9}) {
        std::string name = "lock at 1.6 GHz with " + std::to_string(logic_delay * 1e9) + " ns of code delay";
        model::LockRun result = lock_case(blocks, 1.6e9, 0.5, -100 * ps, 0, logic_delay);
        check::that(result.lock_cycle > 0 && result.lock_cycle <= 1024, name,
                    "lock at cycle " + std::to_string(result.lock_cycle));
        check::that(std::fabs(result.phase_error) < 1 * ps, name + ": phase error within a fine step",
                    std::to_string(result.phase_error / ps) + " ps");
    }

    // the S1 start: fb 2 ps past the ref rising edge and the inverted path 3 ps faster
    model::LockRun s1 = lock_case(blocks, 1.2e9, 0.5, 2 * ps, -3 * ps, 0);
    check::that(s1.lock_cycle > 0 && s1.lock_cycle <= 1024, "S1 start phase locks",
                "lock at cycle " + std::to_string(s1.lock_cycle));
}

void test_replica_sign()
{
    model::Blocks nominal = model::Blocks::phase(tt_params);
    model::Blocks slow_replica = model::Blocks::phase(tt_params);
    slow_replica.receiver.replica_mismatch = 5 * ps;

    model::LockRun before = lock_case(nominal, 1.4e9, 0.5, -150 * ps, 0, 0);
    model::LockRun after = lock_case(slow_replica, 1.4e9, 0.5, -150 * ps, 0, 0);
    check::that(before.lock_cycle > 0 && after.lock_cycle > 0, "replica cases lock");
    near(after.phase_error - before.phase_error, -5 * ps, 1.2 * ps, "a slow replica puts the output early");
}

void test_duty()
{
    model::Blocks blocks = model::Blocks::duty(tt_params);
    model::Case run;
    run.clock = 1.2e9;
    run.duty = 0.6;
    run.cycles = 20000;
    long cycles = model::duty_cycles(blocks, run);
    check::that(cycles > 0 && cycles <= 2048, "duty within 2% from 60% input", std::to_string(cycles) + " cycles");

    run.duty = 0.4;
    cycles = model::duty_cycles(blocks, run);
    check::that(cycles > 0 && cycles <= 2048, "duty within 2% from 40% input", std::to_string(cycles) + " cycles");

    // dac current on the wrong side of the adjuster: the counter runs away
    blocks.adjuster.dac_up = -blocks.adjuster.dac_up;
    blocks.adjuster.dac_down = -blocks.adjuster.dac_down;
    cycles = model::duty_cycles(blocks, run);
    check::that(cycles > 2048, "reversed dac never settles", std::to_string(cycles) + " cycles");

    // comparator inputs swapped: the counter runs away from 40% and from 60% input
    model::Blocks swapped = model::Blocks::duty(tt_params);
    swapped.comparator.polarity = -1;
    for (double duty : {0.4, 0.6}) {
        run.duty = duty;
        cycles = model::duty_cycles(swapped, run);
        std::string name = "reversed comparator never settles from " + std::to_string(std::lround(duty * 100)) + "%";
        check::that(cycles > 2048, name, std::to_string(cycles) + " cycles");
    }
}

void test_step(const model::Blocks& blocks)
{
    // started on the lock point, the code stays within two fine steps of it
    model::Case run;
    run.clock = 1.6e9;
    run.phase = 0;
    run.start_code = model::Code::from_position(300);
    run.preset = model::Preset{300, 0, 32, 1};
    model::Simulation simulation(blocks, run);
    simulation.run_until(128 / run.clock);
    check::that(simulation.updates.size() == 16, "128 cycles give 16 updates",
                std::to_string(simulation.updates.size()));
    bool held = true;
    for (const auto& update : simulation.updates)
        held = held && std::abs(update.position - 300) <= 2 && update.inv == 0 && update.dac >= 31;
    check::that(held, "preset on the lock point holds it");

    // five steps late, the first updates step down
    run.start_code = model::Code::from_position(305);
    run.phase = 5 * blocks.line.tap_rise[1] / 16;
    run.preset = model::Preset{305, 0, 32, 1};
    model::Simulation late(blocks, run);
    late.run_until(128 / run.clock);
    check::that(late.updates.size() > 6 && late.updates[5].position < 305, "late start steps down",
                std::to_string(late.updates.size() > 5 ? late.updates[5].position : -1));
}

}

void test_loop(const std::string& cases)
{
    test_worst();
    try {
        tt_params = model::read_params({cases + "/model_tt.dat"});
    } catch (const std::exception& error) {
        check::that(false, "tt parameters", error.what());
        return;
    }
    model::Blocks blocks = model::Blocks::phase(tt_params);
    test_fixed_delay(blocks);
    check::runs([&] { test_lock(blocks); }, "lock cases");
    check::runs(test_replica_sign, "replica sign");
    check::runs(test_duty, "duty cases");
    check::runs([&] { test_step(blocks); }, "step cases");
}
