#include "figures.hpp"

#include <cmath>
#include <ctime>
#include <set>
#include <sstream>

namespace model {

namespace {

const double clocks[] = {1.2e9, 1.4e9, 1.6e9};
const double duties[] = {0.4, 0.5, 0.6};
const double logic_delays[] = {0, 1.0e-9};
constexpr int phases = 16;
constexpr long lock_run_cycles = 4096;

// a dither of two, three, four, six or eight updates repeats whole within 48 updates
constexpr std::size_t dither_window = 48;

std::string describe(const Case& run)
{
    std::ostringstream text;
    text << "fin " << run.clock / 1e9 << " GHz, duty " << run.duty * 100 << "%, phase " << run.phase / ps
         << " ps, lclk and code delay " << run.logic_delay / 1e-9 << " ns";
    if (run.inverted_skew != 0)
        text << ", inverted path " << run.inverted_skew / ps << " ps";
    return text.str();
}

// the last rise of the lock flag, if the flag is still high at the end
double lock_time(const Simulation& simulation)
{
    const auto& changes = simulation.lock_changes;
    if (changes.empty() || !changes.back().second)
        return -1;
    return changes.back().first;
}

double seeded_reg_phase(std::uint64_t seed, double reg_period)
{
    std::mt19937_64 draw(seed * 7919 + 17);
    return std::uniform_real_distribution<double>(0, reg_period)(draw);
}

}

void Worst::offer(double candidate, const std::string& where, double rank)
{
    if (empty || rank > key) {
        value = candidate;
        key = rank;
        label = where;
        empty = false;
    }
}

double dither_mean(const Simulation& simulation, std::size_t first_update)
{
    // the bin after the last update is still filling
    std::size_t end = std::min(simulation.updates.size(), simulation.phase_sum.size());
    if (end <= first_update + 1)
        throw Error("no whole update after lock to average the phase over");
    std::size_t available = end - first_update - 1;
    std::size_t used = available >= dither_window ? available / dither_window * dither_window : available;
    double sum = 0;
    long count = 0;
    for (std::size_t bin = end - used; bin < end; ++bin) {
        sum += simulation.phase_sum[bin];
        count += simulation.phase_count[bin];
    }
    if (count == 0)
        throw Error("no output edges after lock");
    return sum / count;
}

LockRun run_lock(const Blocks& blocks, const Case& run)
{
    Simulation simulation(blocks, run);
    simulation.run_until(run.cycles * simulation.period());

    LockRun result;
    result.updates = long(simulation.updates.size());
    double locked = lock_time(simulation);
    if (locked < 0)
        return result;
    result.lock_cycle = long(std::ceil(locked / simulation.period()));

    std::size_t first = 0;
    while (first < simulation.updates.size() && simulation.updates[first].time < locked)
        ++first;
    result.phase_error = dither_mean(simulation, first);

    std::set<int> codes;
    const auto& updates = simulation.updates;
    std::size_t from = std::max(first, updates.size() - std::min(updates.size(), dither_window));
    for (std::size_t i = from; i < updates.size(); ++i)
        codes.insert(updates[i].position);
    result.dither_codes = int(codes.size());
    return result;
}

double lol_reg_cycles(const Blocks& blocks, const Case& run, long stop_after_lock)
{
    Simulation simulation(blocks, run);
    const double T = simulation.period();
    long cycle = 0;
    while (cycle < run.cycles && !simulation.lock()) {
        cycle += 8;
        simulation.run_until(cycle * T);
    }
    if (!simulation.lock())
        throw Error("lol case never locked: " + describe(run));

    simulation.run_until((cycle + stop_after_lock) * T);
    simulation.stop_reference();
    constexpr long quiet_reg_cycles = 100;
    simulation.run_until(simulation.now() + T + quiet_reg_cycles * run.reg_period);

    double last_ref = simulation.last_ref_rise();
    for (const auto& [time, level] : simulation.lock_changes)
        if (!level && time > last_ref) {
            // register clock rising edges after the last reference edge, up to the one that drops the flag
            double after_last = std::floor((last_ref - run.reg_phase) / run.reg_period);
            double at_drop = std::floor((time - run.reg_phase) / run.reg_period + 1e-6);
            return at_drop - after_last;
        }
    return quiet_reg_cycles;
}

long false_alarms(const Blocks& blocks, const Case& run, long cycles_after_lock)
{
    Simulation simulation(blocks, run);
    const double T = simulation.period();
    long cycle = 0;
    while (cycle < run.cycles && !simulation.lock()) {
        cycle += 8;
        simulation.run_until(cycle * T);
    }
    if (!simulation.lock())
        throw Error("false-alarm case never locked: " + describe(run));

    double start = simulation.now();
    simulation.run_until((cycle + cycles_after_lock) * T);
    long drops = 0;
    for (const auto& [time, level] : simulation.lock_changes)
        if (!level && time > start)
            ++drops;
    return drops;
}

long duty_cycles(const Blocks& blocks, const Case& run)
{
    Simulation simulation(blocks, run);
    simulation.run_until(run.cycles * simulation.period());
    if (simulation.output_pulses == 0)
        throw Error("duty case has no output pulses: " + describe(run));
    return long(std::ceil(simulation.last_bad_duty / simulation.period()));
}

PhaseFigures phase_figures(const Blocks& blocks)
{
    PhaseFigures figures;
    std::uint64_t seed = 1;

    for (double clock : clocks)
        for (double duty : duties)
            for (double logic_delay : logic_delays)
                for (int k = 0; k <= phases; ++k) {
                    Case run;
                    run.clock = clock;
                    run.duty = duty;
                    run.logic_delay = logic_delay;
                    run.cycles = lock_run_cycles;
                    run.seed = seed++;
                    run.reg_phase = seeded_reg_phase(run.seed, run.reg_period);
                    double T = 1 / clock;
                    bool s1 = k == phases;
                    if (s1) {
                        // fb just past the ref rising edge, the inverted path 3 ps faster
                        run.phase = 2 * ps;
                        run.inverted_skew = -3 * ps;
                    } else {
                        run.phase = -T / 2 + (k + 0.5) * T / phases;
                    }

                    LockRun result = run_lock(blocks, run);
                    double cycles = result.lock_cycle < 0 ? double(lock_run_cycles) : double(result.lock_cycle);
                    if (result.lock_cycle < 0)
                        ++figures.lock_misses;
                    figures.lock.offer(cycles, describe(run));
                    if (s1)
                        figures.s1.offer(cycles, describe(run));
                    if (result.lock_cycle >= 0) {
                        figures.phase_error.offer(result.phase_error, describe(run), std::fabs(result.phase_error));
                        figures.dither_codes.offer(result.dither_codes, describe(run));
                    }
                }
    figures.lock_cycles = figures.lock.value;

    // loss of reference, stopped at every input cycle of two logic periods
    Worst lol;
    for (double clock : clocks)
        for (long stop = 0; stop < 16; ++stop) {
            Case run;
            run.clock = clock;
            run.phase = 0.3 / clock;
            run.cycles = lock_run_cycles;
            run.seed = seed++;
            run.reg_phase = seeded_reg_phase(run.seed, run.reg_period);
            lol.offer(lol_reg_cycles(blocks, run, 64 + stop), describe(run));
        }
    figures.lol_reg_cycles = lol.value;

    // reference present, register clock 100 ppm either side of 200 MHz
    constexpr long alarm_cycles = 100000;
    std::clock_t started = std::clock();
    for (double clock : {1.2e9, 1.3e9, 1.4e9, 1.5e9, 1.6e9})
        for (double ppm : {100.0, -100.0}) {
            Case run;
            run.clock = clock;
            run.phase = 0.3 / clock;
            run.cycles = lock_run_cycles;
            run.reg_period = 5e-9 * (1 + ppm * 1e-6);
            run.seed = seed++;
            run.reg_phase = seeded_reg_phase(run.seed, run.reg_period);
            figures.lol_false_alarms += false_alarms(blocks, run, alarm_cycles);
            figures.false_alarm_cycles += alarm_cycles;
        }
    double seconds = double(std::clock() - started) / CLOCKS_PER_SEC;
    figures.rate = seconds > 0 ? figures.false_alarm_cycles / seconds : 0;
    return figures;
}

DutyFigures duty_figures(const Blocks& blocks)
{
    DutyFigures figures;
    std::uint64_t seed = 1;
    for (double clock : clocks)
        for (double duty : duties) {
            Case run;
            run.clock = clock;
            run.duty = duty;
            run.cycles = 20000;
            run.seed = seed++;
            run.reg_phase = seeded_reg_phase(run.seed, run.reg_period);
            std::ostringstream label;
            label << "fin " << clock / 1e9 << " GHz, duty " << duty * 100 << "%";
            figures.duty_cycles.offer(double(duty_cycles(blocks, run)), label.str());
        }

    // the loop at 1.6 GHz and 50% input for five time constants of the comparator's stored zero, so that a
    // zero kept only by the sync auto-zero has gone; the pump output over the last 1,000 updates
    constexpr long window_cycles = 1000 * 48;
    Case run;
    run.clock = 1.6e9;
    run.seed = seed++;
    run.reg_phase = seeded_reg_phase(run.seed, run.reg_period);
    double T = 1 / run.clock;
    long cycles = long(std::ceil(5 * blocks.comparator.hold_tau / T)) + window_cycles;
    Simulation simulation(blocks, run);
    simulation.run_until(double(cycles - window_cycles) * T);
    simulation.clear_pump();
    simulation.run_until(double(cycles) * T);
    if (simulation.pump_count == 0)
        throw Error("the long duty run has no output cycles in its last 1,000 updates");
    figures.hold_ms = cycles * T * 1e3;
    figures.hold_vdiff_mv = simulation.pump_peak * 1e3;
    figures.hold_vdiff_mean_mv = simulation.pump_sum / double(simulation.pump_count) * 1e3;
    figures.hold_zero_mv = simulation.zero_peak * 1e3;
    figures.hold_last_bad_us = simulation.last_bad_duty * 1e6;
    return figures;
}

}
