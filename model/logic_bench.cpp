#include "logic_loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <random>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace {

using logicbench::ClosedLoop;
using logicbench::Setup;
using logicbench::Update;
using model::ps;

constexpr long lock_limit = 1024;           // input cycles from reset, the specification's
constexpr long lol_limit = 8;               // register cycles after the last reference edge
constexpr long cycles_per_update = 8;
constexpr std::size_t phase_window = 48;    // updates averaged for the phase at the detector
constexpr int first_window_position = 5 * 16;
constexpr int last_window_position = 58 * 16;
constexpr int top_position = 64 * 16;
constexpr int state_track = 5;
constexpr int state_fail = 6;
constexpr double drift_per_cycle = 0.01 * ps;
constexpr long false_alarm_cycles = 100000;

struct ParameterSet {
    std::string name;
    model::Blocks blocks;
    double step = 0;                        // one sixteenth of a rising cell
};

// status register fields
bool locked(std::uint16_t status) { return status & 0x1; }
bool lol_sticky(std::uint16_t status) { return status & 0x2; }
bool cal_fail(std::uint16_t status) { return status & 0x4; }
int state_of(std::uint16_t status) { return (status >> 5) & 0x7; }

std::string number(double value, int digits = 0)
{
    std::ostringstream text;
    text.setf(std::ios::fixed);
    text.precision(digits);
    text << value;
    return text.str();
}

std::string hex(unsigned value)
{
    std::ostringstream text;
    text << "0x" << std::hex << value;
    return text.str();
}

class Checks {
public:
    void expect(bool condition, const std::string& miss)
    {
        if (!condition)
            misses.push_back(miss);
    }
    bool passed() const { return misses.empty(); }
    std::string text() const
    {
        std::string joined;
        for (const auto& miss : misses)
            joined += (joined.empty() ? "" : "; ") + miss;
        return joined;
    }

private:
    std::vector<std::string> misses;
};

struct Tally {
    long cases = 0;
    long failures = 0;
    long runs = 0;
    double cycles = 0;
    long moves = 0;
    long violations = 0;
    std::string first_violation;
    long worst_lock = -1;
    long worst_lol = -1;
} tally;

std::uint64_t next_seed = 1;

void report(const std::string& name, const Checks& checks, const std::string& summary)
{
    ++tally.cases;
    if (checks.passed()) {
        std::printf("pass %s: %s\n", name.c_str(), summary.c_str());
    } else {
        ++tally.failures;
        std::printf("MISS %s: %s\n", name.c_str(), checks.text().c_str());
    }
    std::fflush(stdout);
}

// register clock phase and divider start drawn from the run's own seed
Setup seeded(double clock, double duty, double phase, double reg_period = 5e-9)
{
    Setup setup;
    setup.clock = clock;
    setup.duty = duty;
    setup.phase = phase;
    setup.reg_period = reg_period;
    setup.seed = next_seed++;
    std::mt19937_64 draw(setup.seed * 7919 + 17);
    setup.reg_phase = std::uniform_real_distribution<double>(0, reg_period)(draw);
    setup.divider_start = int(draw() % 8);
    return setup;
}

std::string label(const ParameterSet& set, double clock)
{
    return set.name + " " + number(clock / 1e9, 1) + " GHz";
}

void finish(const ClosedLoop& loop, Checks& checks)
{
    const auto& monitor = loop.monitor();
    ++tally.runs;
    tally.cycles += loop.now() * loop.settings().clock;
    tally.moves += monitor.moves();
    tally.violations += monitor.violations();
    if (tally.first_violation.empty())
        tally.first_violation = monitor.first_violation();
    checks.expect(monitor.violations() == 0, "selector moved under weight (" + monitor.first_violation() + ")");
}

long cycles(const ClosedLoop& loop, double from, double to)
{
    return logicbench::cycles_between(from, to, loop.period());
}

int position_at(const ClosedLoop& loop, double time)
{
    int position = -1;
    for (const Update& update : loop.updates()) {
        if (update.time > time)
            break;
        position = update.position;
    }
    return position;
}

std::size_t first_update_after(const ClosedLoop& loop, double time)
{
    const auto& updates = loop.updates();
    std::size_t index = 0;
    while (index < updates.size() && updates[index].time <= time)
        ++index;
    return index;
}

long restarts_after(const ClosedLoop& loop, double time)
{
    const auto& restarts = loop.restarts();
    return long(std::count_if(restarts.begin(), restarts.end(), [&](double restart) { return restart > time; }));
}

// runs in steps of one update until the lock flag is high, at most bound input cycles
double run_to_lock(ClosedLoop& loop, double from, long bound)
{
    for (long done = 0; done < bound && !loop.lock(); done += cycles_per_update)
        loop.run_cycles(cycles_per_update);
    return loop.lock() ? loop.lock_trace().first_rise_after(from) : -1;
}

void check_phase(const ClosedLoop& loop, double step, Checks& checks)
{
    std::size_t count = loop.updates().size();
    std::size_t from = count > phase_window + 1 ? count - phase_window - 1 : 0;
    double offset = loop.mean_offset(from);
    checks.expect(std::fabs(offset) <= step, "phase at the detector " + number(offset / ps, 2) +
                                                 " ps over the last 48 updates, over one fine step");
}

void check_window(int position, Checks& checks, const std::string& when)
{
    checks.expect(position >= first_window_position && position <= last_window_position,
                  when + " at position " + std::to_string(position) + ", outside cells 5 to 58");
}

// a run from reset that must lock, hold lock and stay in tracking
long lock_run(const ParameterSet& set, const Setup& setup, Checks& checks, const std::string& run)
{
    ClosedLoop loop(set.blocks, setup);
    double release = loop.reset_release();
    loop.run_until(release + 2 * lock_limit * loop.period());
    double rise = loop.lock_trace().first_rise_after(release);
    long taken = -1;
    checks.expect(rise >= 0, run + ": no lock in " + std::to_string(2 * lock_limit) + " cycles");
    if (rise >= 0) {
        taken = cycles(loop, release, rise);
        tally.worst_lock = std::max(tally.worst_lock, taken);
        checks.expect(taken <= lock_limit, run + ": lock at " + std::to_string(taken) + " cycles");
        checks.expect(loop.lock_trace().held_after(rise), run + ": lock fell after it set");
        check_window(position_at(loop, rise), checks, run + ": lock");
        check_phase(loop, set.step, checks);
    }
    if (!loop.restarts().empty())
        checks.expect(false, run + ": search restarted " + std::to_string(cycles(loop, release, loop.restarts().front())) +
                                 " cycles from reset");
    std::uint16_t status = loop.read(logicbench::status);
    checks.expect(!cal_fail(status) && state_of(status) == state_track,
                  run + ": status " + hex(status) + " is not tracking without cal_fail");
    checks.expect(!lol_sticky(status), run + ": sticky loss flag set with the reference present");
    finish(loop, checks);
    return taken;
}

void cold_start(const ParameterSet& set, double clock, double duty, double delay)
{
    constexpr int phases = 8;
    Checks checks;
    long fastest = -1, slowest = -1;
    for (int k = 0; k < phases; ++k) {
        double T = 1 / clock;
        Setup setup = seeded(clock, duty, -T / 2 + (k + 0.5) * T / phases);
        setup.logic_delay = delay;
        std::string run = "phase " + number(setup.phase / ps) + " ps";
        try {
            long taken = lock_run(set, setup, checks, run);
            if (taken >= 0) {
                fastest = fastest < 0 ? taken : std::min(fastest, taken);
                slowest = std::max(slowest, taken);
            }
        } catch (const std::exception& error) {
            checks.expect(false, run + ": " + error.what());
        }
    }
    report("cold_start " + label(set, clock) + " duty " + number(duty * 100) + "% delay " + number(delay / 1e-9, 1) +
               " ns",
           checks, "8 start phases, lock at " + std::to_string(fastest) + " to " + std::to_string(slowest) +
                       " cycles from reset");
}

// fb just past the ref rising edge at cell 6, the inverted path 3 ps faster
void s1_start(const ParameterSet& set, double clock)
{
    Checks checks;
    long slowest = -1;
    for (double duty : {0.4, 0.5, 0.6})
        for (double delay : {0.0, 1.0e-9}) {
            Setup setup = seeded(clock, duty, 2 * ps);
            setup.inverted_skew = -3 * ps;
            setup.logic_delay = delay;
            std::string run = "duty " + number(duty * 100) + "% delay " + number(delay / 1e-9, 1) + " ns";
            try {
                slowest = std::max(slowest, lock_run(set, setup, checks, run));
            } catch (const std::exception& error) {
                checks.expect(false, run + ": " + error.what());
            }
        }
    report("s1_start " + label(set, clock), checks,
           "3 duties, 2 delays, lock by " + std::to_string(slowest) + " cycles from reset");
}

// the lock point moved onto a coarse boundary (all sixteen legs on one selector): in tracking the free
// selector stays on the tap the code came from, so every reversal of the dither moves the code at the
// next update and the lock flag sets. A step on past the boundary waits one update for the free selector,
// and decisions that alternate at the boundary code itself hold it there, which is its lock point. The fixed path is shifted from the lock point of a cold start by
// whole fine steps to the nearest boundary, then by a quarter and a half step either way
void boundary_case(const ParameterSet& set, double clock)
{
    Checks checks;
    // a quarter period from the window's start, so that the search finds the same lock point after the shift
    double base = 0.25 / clock;
    int found = -1;
    {
        ClosedLoop loop(set.blocks, seeded(clock, 0.5, base));
        loop.run_until(loop.reset_release() + 2 * lock_limit * loop.period());
        checks.expect(loop.lock(), "no lock from the unshifted start");
        found = loop.position();
        finish(loop, checks);
    }
    int boundary = 16 * int(std::lround(found / 16.0));
    int low = top_position, high = 0;
    long worst = -1, other_holds = 0;
    for (double part : {-0.5, -0.25, 0.0, 0.25, 0.5}) {
        Setup setup = seeded(clock, 0.5, base + (found - boundary + part) * set.step);
        std::string run = "shift " + number(part, 2) + " step";
        try {
            ClosedLoop loop(set.blocks, setup);
            double release = loop.reset_release();
            loop.run_until(release + 2 * lock_limit * loop.period());
            double rise = loop.lock_trace().first_rise_after(release);
            checks.expect(rise >= 0 && loop.lock_trace().held_after(rise), run + ": lock not set and held");
            if (rise >= 0)
                worst = std::max(worst, cycles(loop, release, rise));
            // an update holds the decision taken at its edge and the code after that edge
            const auto& updates = loop.updates();
            std::size_t from = updates.size() > phase_window + 2 ? updates.size() - phase_window : 2;
            long reversal_holds = 0;
            for (std::size_t i = from; i < updates.size(); ++i) {
                int came = updates[i - 1].position - updates[i - 2].position;
                int asked = updates[i].late ? -1 : 1;
                bool held = updates[i].position == updates[i - 1].position;
                reversal_holds += held && came == -asked;
                other_holds += held && came != -asked;
                low = std::min(low, updates[i].position);
                high = std::max(high, updates[i].position);
            }
            checks.expect(reversal_holds == 0, run + ": " + std::to_string(reversal_holds) +
                                                   " reversals right after a step moved no code in the last 48 "
                                                   "updates");
            checks.expect(std::abs(loop.position() - boundary) <= 2,
                          run + ": tracking at " + std::to_string(loop.position()) + ", boundary at " +
                              std::to_string(boundary));
            finish(loop, checks);
        } catch (const std::exception& error) {
            checks.expect(false, run + ": " + error.what());
        }
    }
    report("boundary_dither " + label(set, clock), checks,
           "lock point at the boundary " + std::to_string(boundary) + ", codes " + std::to_string(low) + " to " +
               std::to_string(high) + " over the last 48 updates, every reversal after a step taken, " +
               std::to_string(other_holds) + " other decisions held at the boundary, lock by " +
               std::to_string(worst) + " cycles from reset");
}

// a line of 1 ps cells leaves no lock point between cells 6 and 58 for fb between T/8 and 3T/8
void cal_fail_case(const ParameterSet& set, double clock)
{
    ParameterSet short_line = set;
    for (auto* table : {&short_line.blocks.line.tap_rise, &short_line.blocks.line.tap_fall}) {
        double origin = (*table)[0];
        double scale = 1 * ps / ((*table)[1] - origin);
        for (auto& tap : *table)
            tap = origin + (tap - origin) * scale;
    }

    Checks checks;
    long slowest = -1;
    for (int k = 1; k <= 3; ++k) {
        Setup setup = seeded(clock, 0.5, k / (8 * clock));
        std::string run = "phase " + number(setup.phase / ps) + " ps";
        try {
            ClosedLoop loop(short_line.blocks, setup);
            double release = loop.reset_release();
            loop.run_until(release);
            long seen = -1;
            double failed = -1;
            for (long done = 0; done < 4 * lock_limit && seen < 0; done += 64) {
                loop.run_cycles(64);
                if (cal_fail(loop.read(logicbench::status))) {
                    failed = loop.now();
                    seen = cycles(loop, release, failed);
                }
            }
            loop.run_until(release + 4 * lock_limit * loop.period());
            std::uint16_t status = loop.read(logicbench::status);
            checks.expect(seen >= 0 && cal_fail(status) && state_of(status) == state_fail,
                          run + ": status " + hex(status) + " shows no calibration failure");
            checks.expect(loop.lock_trace().first_rise_after(0) < 0, run + ": lock set");
            checks.expect(failed < 0 || restarts_after(loop, failed) == 0, run + ": searched again after cal_fail");
            slowest = std::max(slowest, seen);
            finish(loop, checks);
        } catch (const std::exception& error) {
            checks.expect(false, run + ": " + error.what());
        }
    }
    report("cal_fail short line " + label(set, clock), checks,
           "3 start phases, cal_fail read by " + std::to_string(slowest) + " cycles, no lock in 4096");
}

// after lock the path drifts at 0.01 ps a cycle until tracking sits at an end of the line
void drift_case(const ParameterSet& set, double clock, bool slower)
{
    Checks checks;
    std::string summary;
    Setup setup = seeded(clock, 0.5, 0.3 / clock);
    if (!slower)
        setup.fixed_reserve = top_position * set.step + 16 * set.step;
    try {
        ClosedLoop loop(set.blocks, setup);
        double release = loop.reset_release();
        double rise = run_to_lock(loop, release, 2 * lock_limit);
        checks.expect(rise >= 0, "no lock before the drift");
        if (rise >= 0) {
            loop.run_cycles(256);
            int start = loop.position();
            int end = slower ? 0 : top_position;
            double distance = std::abs(end - start) * set.step;
            long bound = long(1.5 * distance / drift_per_cycle) + 4096;
            loop.ramp_fixed_delay((slower ? 1 : -1) * drift_per_cycle * clock);
            double drift_from = loop.now();
            for (long done = 0; done < bound && restarts_after(loop, drift_from) == 0; done += cycles_per_update)
                loop.run_cycles(cycles_per_update);
            loop.ramp_fixed_delay(0);
            const auto& updates = loop.updates();

            double reached = -1;
            for (const Update& update : updates)
                if (update.time > drift_from && update.position == end) {
                    reached = update.time;
                    break;
                }
            checks.expect(reached >= 0, "code never reached position " + std::to_string(end));
            checks.expect(restarts_after(loop, drift_from) > 0, "no new search");
            if (reached >= 0 && restarts_after(loop, drift_from) > 0) {
                double restart = loop.restarts().back();

                // decisions at the end that asked for more, up to the one that started the search
                std::size_t edge = first_update_after(loop, restart - 1e-15);
                long waited = 0;
                while (edge > 0 && edge < updates.size() && updates[edge - 1].position == end &&
                       updates[edge].late == slower) {
                    ++waited;
                    --edge;
                }
                checks.expect(waited == 8, "search after " + std::to_string(waited) + " decisions at the end, not 8");
                for (int update = 0; update < 16 && loop.lock(); ++update)
                    loop.run_cycles(cycles_per_update);
                double fall = loop.lock_trace().first_fall_after(rise);
                if (fall >= 0 && fall < reached)
                    checks.expect(false, "lock fell at position " + std::to_string(position_at(loop, fall)) + ", " +
                                             std::to_string(cycles(loop, fall, reached)) +
                                             " cycles before the code reached the end");
                checks.expect(fall >= 0 && fall <= restart + 3 * setup.reg_period, "lock not cleared by the search");
                double relock = run_to_lock(loop, restart, 2 * lock_limit);
                checks.expect(relock >= 0, "no lock after the new search");
                if (relock >= 0) {
                    long taken = cycles(loop, restart, relock);
                    checks.expect(taken <= lock_limit, "lock " + std::to_string(taken) + " cycles after the search");
                    check_window(position_at(loop, relock), checks, "new lock");
                    loop.run_cycles(512);
                    check_phase(loop, set.step, checks);
                    checks.expect(loop.lock_trace().held_after(relock), "new lock fell");
                    summary = "lock at " + std::to_string(start) + ", end after " +
                              number((reached - drift_from) * clock) + " cycles, search after " +
                              std::to_string(waited) + " decisions at the end, lock again in " + std::to_string(taken) + " cycles at " +
                              std::to_string(position_at(loop, relock));
                }
                long searches = restarts_after(loop, drift_from);
                checks.expect(searches == 1, std::to_string(searches) + " new searches");
            }
        }
        finish(loop, checks);
    } catch (const std::exception& error) {
        checks.expect(false, error.what());
    }
    report(std::string("drift ") + (slower ? "slower path " : "faster path ") + label(set, clock), checks, summary);
}

struct Held {
    int lowest = 0, highest = 0;
    bool inv = false;
};

Held recent_codes(const ClosedLoop& loop, std::size_t count)
{
    const auto& updates = loop.updates();
    Held held;
    held.lowest = held.highest = updates.back().position;
    held.inv = updates.back().inv;
    for (std::size_t i = updates.size() - std::min(count, updates.size()); i < updates.size(); ++i) {
        held.lowest = std::min(held.lowest, updates[i].position);
        held.highest = std::max(held.highest, updates[i].position);
    }
    return held;
}

// checks over the updates of one standby stay, from stby rising to stby falling
void check_standby(const ClosedLoop& loop, double entry, double exit, const Held& before, Checks& checks)
{
    const auto& updates = loop.updates();
    std::size_t first = first_update_after(loop, entry);
    std::size_t last = first_update_after(loop, exit);
    long frozen_at = -1;
    int held_position = -1, held_dac = -1;
    bool moved = false, outside = false, loose = false, flipped = false;
    for (std::size_t i = first; i < last; ++i) {
        const Update& update = updates[i];
        outside = outside || update.position < before.lowest || update.position > before.highest;
        flipped = flipped || update.inv != before.inv;
        if (!update.frozen)
            continue;
        if (frozen_at < 0) {
            frozen_at = long(i - first) + 1;
            held_position = update.position;
            held_dac = update.dac;
            checks.expect(i > 0 && updates[i - 1].pump_eq, "frozen rose before the pump was equalised");
        }
        loose = loose || !update.pump_eq || update.cmp_clk;
        moved = moved || update.position != held_position || update.dac != held_dac;
    }
    checks.expect(frozen_at >= 1 && frozen_at <= 5, "frozen at update " + std::to_string(frozen_at) +
                                                        " of standby, 5 allowed");
    checks.expect(!outside, "code left the last dither (" + std::to_string(before.lowest) + " to " +
                                std::to_string(before.highest) + ") in standby");
    checks.expect(!flipped, "inv changed in standby");
    checks.expect(!loose, "pump not equalised or comparator clocked while frozen");
    checks.expect(!moved, "code or dac moved while frozen");

    // the duty loop runs again soon after exit
    std::size_t after = first_update_after(loop, exit);
    bool released = false;
    for (std::size_t i = after; i < std::min(updates.size(), after + 6); ++i)
        released = released || (!updates[i].pump_eq && !updates[i].frozen);
    checks.expect(released, "pump still equalised or frozen 6 updates after exit");
}

void standby_case(double clock, long stay_updates, const ParameterSet& set)
{
    Checks checks;
    std::string summary;
    Setup setup = seeded(clock, 0.5, -0.2 / clock);
    try {
        ClosedLoop loop(set.blocks, setup);
        double rise = run_to_lock(loop, loop.reset_release(), 2 * lock_limit);
        checks.expect(rise >= 0, "no lock before standby");
        if (rise >= 0) {
            loop.run_cycles(256);
            std::mt19937_64 draw(setup.seed);
            loop.run_until(loop.now() + std::uniform_real_distribution<double>(0, 8)(draw) * loop.period());
            Held before = recent_codes(loop, 4);

            double entry = loop.now();
            loop.set_stby(true);
            checks.expect(loop.gate_stby(), "gate_stby low with stby high");
            loop.run_cycles(stay_updates * cycles_per_update);
            double exit = loop.now();
            loop.set_stby(false);
            checks.expect(!loop.gate_stby(), "gate_stby high with stby low");
            loop.run_cycles(64 * cycles_per_update);

            check_standby(loop, entry, exit, before, checks);
            checks.expect(restarts_after(loop, rise) == 0, "searched again");
            checks.expect(loop.lock_trace().held_after(rise), "lock fell");
            check_phase(loop, set.step, checks);
            summary = "codes held at " + std::to_string(position_at(loop, exit)) + " for " +
                      std::to_string(stay_updates) + " updates, lock held, no search";
        }
        finish(loop, checks);
    } catch (const std::exception& error) {
        checks.expect(false, error.what());
    }
    report("standby " + label(set, clock) + " for " + std::to_string(stay_updates) + " updates", checks, summary);
}

// the reference stops in standby and returns, and stby falls some time later
void standby_loss_case(double clock, double after_return, const ParameterSet& set)
{
    Checks checks;
    std::string summary;
    Setup setup = seeded(clock, 0.5, -0.2 / clock);
    try {
        ClosedLoop loop(set.blocks, setup);
        double rise = run_to_lock(loop, loop.reset_release(), 2 * lock_limit);
        checks.expect(rise >= 0, "no lock before standby");
        if (rise >= 0) {
            loop.run_cycles(256);
            Held before = recent_codes(loop, 4);
            double entry = loop.now();
            loop.set_stby(true);
            loop.run_cycles(16 * cycles_per_update);
            int held_position = loop.updates().back().position;
            int held_dac = loop.updates().back().dac;

            double stop = loop.now();
            loop.stop_reference();
            double last_pin = loop.last_pin_rise();
            loop.run_until(stop + 20 * setup.reg_period + 0.37 * loop.period());
            double back = loop.now();
            loop.start_reference();
            loop.run_until(back + after_return);
            double exit = loop.now();
            loop.set_stby(false);
            loop.run_cycles(64 * cycles_per_update);

            double drop = loop.lock_trace().first_fall_after(stop);
            long reg_cycles = drop < 0 ? -1
                                       : logicbench::reg_cycles_to_drop(last_pin, drop, setup.reg_phase,
                                                                        setup.reg_period);
            checks.expect(drop >= 0 && reg_cycles <= lol_limit,
                          "lock dropped " + std::to_string(reg_cycles) + " register cycles after the reference");
            tally.worst_lol = std::max(tally.worst_lol, reg_cycles);
            check_standby(loop, entry, exit, before, checks);
            std::size_t first_back = first_update_after(loop, back);
            checks.expect(first_back < loop.updates().size() &&
                              loop.updates()[first_back].position == held_position &&
                              loop.updates()[first_back].dac == held_dac,
                          "codes not held over the gap");
            checks.expect(restarts_after(loop, rise) == 0, "searched again");
            double relock = loop.lock_trace().first_rise_after(std::max(drop, exit));
            long taken = relock < 0 ? -1 : cycles(loop, exit, relock);
            checks.expect(relock >= 0 && loop.lock_trace().held_after(relock), "lock not set again after exit");
            checks.expect(lol_sticky(loop.read(logicbench::status)), "sticky loss flag not set");
            check_phase(loop, set.step, checks);
            summary = "lock dropped after " + std::to_string(reg_cycles) + " register cycles, set again " +
                      std::to_string(taken) + " cycles after exit, codes held, no search";
        }
        finish(loop, checks);
    } catch (const std::exception& error) {
        checks.expect(false, error.what());
    }
    report("standby_loss " + label(set, clock) + " stby low " + number(after_return / 1e-9) +
               " ns after the reference returns",
           checks, summary);
}

// the reference stops at 16 successive input cycles after lock and returns 20 register cycles later
void loss_case(const ParameterSet& set, double clock)
{
    Checks checks;
    long worst_drop = -1, worst_relock = -1;
    for (long stop_after = 64; stop_after < 80; ++stop_after) {
        Setup setup = seeded(clock, 0.5, -0.2 / clock);
        std::string run = "stop " + std::to_string(stop_after) + " cycles after lock";
        try {
            ClosedLoop loop(set.blocks, setup);
            double rise = run_to_lock(loop, loop.reset_release(), 2 * lock_limit);
            checks.expect(rise >= 0, run + ": no lock");
            if (rise < 0) {
                finish(loop, checks);
                continue;
            }
            loop.run_until(rise + stop_after * loop.period());
            double stop = loop.now();
            loop.stop_reference();
            double last_pin = loop.last_pin_rise();
            loop.run_until(stop + 20 * setup.reg_period + 0.37 * loop.period());
            double back = loop.now();
            loop.start_reference();
            double relock = run_to_lock(loop, back, 2 * lock_limit);
            loop.run_cycles(512);

            double drop = loop.lock_trace().first_fall_after(stop);
            long reg_cycles = drop < 0 ? -1
                                       : logicbench::reg_cycles_to_drop(last_pin, drop, setup.reg_phase,
                                                                        setup.reg_period);
            checks.expect(drop >= 0 && drop <= back && reg_cycles <= lol_limit,
                          run + ": lock dropped " + std::to_string(reg_cycles) + " register cycles after the reference");
            checks.expect(restarts_after(loop, stop) == 1 && loop.restarts().back() > back,
                          run + ": " + std::to_string(restarts_after(loop, stop)) + " new searches after the return");
            long taken = relock < 0 ? -1 : cycles(loop, back, relock);
            checks.expect(relock >= 0 && taken <= lock_limit,
                          run + ": lock " + std::to_string(taken) + " cycles after the return");
            checks.expect(lol_sticky(loop.read(logicbench::status)), run + ": sticky loss flag not set");
            check_phase(loop, set.step, checks);
            worst_drop = std::max(worst_drop, reg_cycles);
            tally.worst_lol = std::max(tally.worst_lol, reg_cycles);
            worst_relock = std::max(worst_relock, taken);
            finish(loop, checks);
        } catch (const std::exception& error) {
            checks.expect(false, run + ": " + error.what());
        }
    }
    report("loss " + label(set, clock), checks,
           "16 stop points, lock dropped within " + std::to_string(worst_drop) +
               " register cycles, searched again and locked within " + std::to_string(worst_relock) +
               " cycles of the return");
}

// a window wider than the model's 50 ps makes many more crossings resolve at random
void false_alarm_case(const ParameterSet& set, double clock, double ppm, double window)
{
    Checks checks;
    std::string summary;
    Setup setup = seeded(clock, 0.5, -0.2 / clock, 5e-9 * (1 + ppm * 1e-6));
    model::Blocks blocks = set.blocks;
    blocks.synchroniser.window = window;
    try {
        ClosedLoop loop(blocks, setup);
        double rise = run_to_lock(loop, loop.reset_release(), 2 * lock_limit);
        checks.expect(rise >= 0, "no lock");
        if (rise >= 0) {
            // a loss flagged at start-up belongs to the cold_start cases, so the flag starts clear
            loop.write(logicbench::status, 0x0002);
            checks.expect(!lol_sticky(loop.read(logicbench::status)), "sticky loss flag not cleared before the run");
            loop.run_cycles(false_alarm_cycles);
            int falls = loop.lock_trace().falls_between(rise, loop.now());
            checks.expect(falls == 0, std::to_string(falls) + " falls of the lock flag");
            checks.expect(restarts_after(loop, rise) == 0, "searched again");
            checks.expect(!lol_sticky(loop.read(logicbench::status)), "sticky loss flag set");
            check_phase(loop, set.step, checks);
            summary = std::to_string(false_alarm_cycles) + " cycles after lock, " + std::to_string(loop.close_edges()) +
                      " lclk edges resolved at random against reg_clk, no fall of the lock flag";
        }
        finish(loop, checks);
    } catch (const std::exception& error) {
        checks.expect(false, error.what());
    }
    report("false_alarm " + label(set, clock) + " reg_clk 200 MHz " + (ppm > 0 ? "+" : "") + number(ppm) +
               " ppm, window " + number(window / ps) + " ps",
           checks, summary);
}

// registers: a fresh loop for each, locked first where the access needs it
ClosedLoop& locked_loop(ClosedLoop& loop, Checks& checks)
{
    double rise = run_to_lock(loop, loop.reset_release(), 2 * lock_limit);
    checks.expect(rise >= 0, "no lock");
    loop.run_cycles(256);
    return loop;
}

void register_case(const std::string& name, const ParameterSet& set,
                   void (*body)(ClosedLoop&, Checks&, std::string&))
{
    Checks checks;
    std::string summary;
    try {
        ClosedLoop loop(set.blocks, seeded(1.6e9, 0.5, -0.2 / 1.6e9));
        body(loop, checks, summary);
        finish(loop, checks);
    } catch (const std::exception& error) {
        checks.expect(false, error.what());
    }
    report("registers " + name, checks, summary);
}

void reset_values(ClosedLoop& loop, Checks& checks, std::string& summary)
{
    loop.run_until(loop.reset_release() + 32 * loop.period());
    struct Expected {
        int address;
        std::uint16_t value;
    };
    for (Expected expected : {Expected{logicbench::ctrl, 0x0009}, Expected{logicbench::code, 0x0060},
                              Expected{logicbench::duty, 0x0020}, Expected{logicbench::override_code, 0x0000},
                              Expected{logicbench::override_duty, 0x0020}, Expected{6, 0}, Expected{15, 0}}) {
        std::uint16_t value = loop.read(expected.address);
        checks.expect(value == expected.value, "address " + std::to_string(expected.address) + " reads " +
                                                   hex(value) + ", expected " + hex(expected.value));
    }
    checks.expect(!loop.lock(), "lock high after reset");
    summary = "CTRL, CODE, DUTY, both overrides and unused addresses read their reset values";
}

void read_latency(ClosedLoop& loop, Checks& checks, std::string& summary)
{
    loop.run_until(loop.reset_release() + 32 * loop.period());
    logicbench::BusOp first, second, third;
    first.address = logicbench::ctrl;
    second.address = logicbench::override_duty;
    third.address = logicbench::ctrl;
    auto done = loop.transact({first, second, third});
    checks.expect(done.size() == 3, "accesses lost");
    if (done.size() == 3) {
        checks.expect(done[1].before == 0x0009 && done[2].before == 0x0020,
                      "read data changed before the register clock edge");
        checks.expect(done[0].value == 0x0009 && done[1].value == 0x0020 && done[2].value == 0x0009,
                      "read data not valid one register clock after the address");
    }
    summary = "back-to-back reads, data one register clock after the address and not before";
}

void status_and_code(ClosedLoop& loop, Checks& checks, std::string& summary)
{
    locked_loop(loop, checks);
    std::uint16_t status = loop.read(logicbench::status);
    checks.expect(locked(status) && !lol_sticky(status) && !cal_fail(status) && state_of(status) == state_track,
                  "STATUS reads " + hex(status) + " in lock");
    std::uint16_t code = loop.read(logicbench::code);
    std::uint16_t duty = loop.read(logicbench::duty);
    const auto& updates = loop.updates();
    std::set<int> positions, dacs;
    for (std::size_t i = updates.size() - 8; i < updates.size(); ++i) {
        positions.insert(updates[i].position | (updates[i].inv ? 0x800 : 0));
        dacs.insert(updates[i].dac);
    }
    checks.expect(positions.count(code) == 1, "CODE reads " + hex(code) + ", not a code of the last 8 updates");
    checks.expect(dacs.count(duty) == 1, "DUTY reads " + std::to_string(duty) + ", not a dac of the last 8 updates");
    summary = "STATUS " + hex(status) + ", CODE " + hex(code) + " and DUTY " + std::to_string(duty) +
              " agree with the outputs";
}

void hold_bit(ClosedLoop& loop, Checks& checks, std::string& summary)
{
    locked_loop(loop, checks);
    loop.write(logicbench::ctrl, 0x0019);
    loop.run_cycles(4 * cycles_per_update);
    std::size_t from = loop.updates().size();
    int held = loop.position();
    loop.run_cycles(16 * cycles_per_update);
    bool still = true;
    for (std::size_t i = from; i < loop.updates().size(); ++i)
        still = still && loop.updates()[i].position == held;
    checks.expect(still, "code moved with hold set");
    std::uint16_t code = loop.read(logicbench::code) & 0x7ff;
    checks.expect(code == held, "CODE reads " + std::to_string(code) + " with the code held at " + std::to_string(held));
    loop.write(logicbench::ctrl, 0x0009);
    from = loop.updates().size();
    loop.run_cycles(16 * cycles_per_update);
    bool resumed = false;
    for (std::size_t i = from; i < loop.updates().size(); ++i)
        resumed = resumed || loop.updates()[i].position != held;
    checks.expect(resumed, "tracking did not resume after hold");
    summary = "code held at " + std::to_string(held) + " for 16 updates and read back, tracking resumed";
}

void dcc_enable_bit(ClosedLoop& loop, Checks& checks, std::string& summary)
{
    locked_loop(loop, checks);
    loop.write(logicbench::ctrl, 0x0001);
    loop.run_cycles(4 * cycles_per_update);
    std::size_t from = loop.updates().size();
    int dac = loop.updates().back().dac;
    loop.run_cycles(16 * cycles_per_update);
    bool held = true;
    for (std::size_t i = from; i < loop.updates().size(); ++i)
        held = held && loop.updates()[i].pump_eq && loop.updates()[i].dac == dac;
    checks.expect(held, "pump not equalised or dac moved with the duty loop disabled");
    std::uint16_t duty = loop.read(logicbench::duty);
    checks.expect(duty == dac, "DUTY reads " + std::to_string(duty) + " with dac held at " + std::to_string(dac));
    loop.write(logicbench::ctrl, 0x0009);
    loop.run_cycles(8 * cycles_per_update);
    checks.expect(!loop.updates().back().pump_eq, "pump still equalised after the duty loop was enabled");
    summary = "dac held at " + std::to_string(dac) + " with the pump equalised, released again";
}

void code_override(ClosedLoop& loop, Checks& checks, std::string& summary)
{
    locked_loop(loop, checks);
    double start_time = loop.now();
    int start = loop.position();
    bool inv = loop.updates().back().inv;
    for (int offset : {40, -40}) {
        int target = start + offset;
        std::uint16_t word = std::uint16_t(0x8000 | (inv ? 0x800 : 0) | target);
        int distance = std::abs(target - loop.position());
        loop.write(logicbench::override_code, word);
        std::size_t from = loop.updates().size();
        // one step an update, one update more at each coarse boundary crossed (the free selector moves
        // only when a step asks for it in tracking), then the code snapshot's handshake into reg_clk
        int boundaries = distance / 16 + 1;
        loop.run_cycles((distance + boundaries + 8) * cycles_per_update);
        const auto& updates = loop.updates();
        bool single_steps = true;
        for (std::size_t i = from + 1; i < updates.size(); ++i)
            single_steps = single_steps && std::abs(updates[i].position - updates[i - 1].position) <= 1;
        checks.expect(single_steps, "override moved more than one step an update");
        checks.expect(loop.position() == target && updates.back().inv == inv,
                      "code at " + std::to_string(loop.position()) + " with override " + std::to_string(target));
        std::uint16_t back = loop.read(logicbench::override_code);
        checks.expect(back == word, "override reads back " + hex(back) + ", written " + hex(word));
        std::uint16_t code = loop.read(logicbench::code);
        checks.expect((code & 0x7ff) == target, "CODE reads " + hex(code) + " under override");
    }
    loop.write(logicbench::override_code, 0);
    double released = loop.now();
    loop.run_cycles(128 * cycles_per_update);
    checks.expect(std::abs(loop.position() - start) <= 3, "tracking returned to " + std::to_string(loop.position()) +
                                                              ", lock was at " + std::to_string(start));
    double relock = loop.lock_trace().first_rise_after(released);
    checks.expect(loop.lock() && (relock < 0 || cycles(loop, released, relock) <= lock_limit),
                  "lock not set after the override was released");
    checks.expect(restarts_after(loop, start_time) == 0, "searched again");
    summary = "code walked to " + std::to_string(start + 40) + " and " + std::to_string(start - 40) +
              " one step an update, read back, and tracked back to " + std::to_string(loop.position());
}

void duty_override(ClosedLoop& loop, Checks& checks, std::string& summary)
{
    locked_loop(loop, checks);
    loop.write(logicbench::override_duty, 0x8015);
    loop.run_cycles(4 * cycles_per_update);
    std::size_t from = loop.updates().size();
    loop.run_cycles(8 * cycles_per_update);
    bool forced = true;
    for (std::size_t i = from; i < loop.updates().size(); ++i)
        forced = forced && loop.updates()[i].dac == 21;
    checks.expect(forced, "dac not 21 under override");
    std::uint16_t back = loop.read(logicbench::override_duty);
    checks.expect(back == 0x8015, "override reads back " + hex(back));
    loop.write(logicbench::override_duty, 0x0020);
    loop.run_cycles(4 * cycles_per_update);
    int dac = loop.updates().back().dac;
    int counter = loop.read(logicbench::duty);
    checks.expect(std::abs(dac - counter) <= 1, "dac " + std::to_string(dac) + " after release, counter reads " +
                                                    std::to_string(counter));
    summary = "dac forced to 21 and read back, counter value " + std::to_string(dac) + " after release";
}

void relock_bit(ClosedLoop& loop, Checks& checks, std::string& summary)
{
    locked_loop(loop, checks);
    double written = loop.now();
    loop.write(logicbench::ctrl, 0x000d);
    for (int update = 0; update < 16 && loop.lock(); ++update)
        loop.run_cycles(cycles_per_update);
    double relock = run_to_lock(loop, written, 2 * lock_limit);
    loop.run_cycles(256);
    checks.expect(restarts_after(loop, written) == 1, std::to_string(restarts_after(loop, written)) +
                                                          " searches after relock");
    checks.expect(loop.lock_trace().first_fall_after(written) >= 0, "lock not cleared by relock");
    long taken = relock < 0 ? -1 : cycles(loop, written, relock);
    checks.expect(relock >= 0 && taken <= lock_limit, "lock " + std::to_string(taken) + " cycles after relock");
    std::uint16_t ctrl = loop.read(logicbench::ctrl);
    checks.expect(ctrl == 0x0009, "CTRL reads " + hex(ctrl) + " after relock");
    summary = "new search and lock " + std::to_string(taken) + " cycles after the write, relock reads 0";
}

void enable_bit(ClosedLoop& loop, Checks& checks, std::string& summary)
{
    locked_loop(loop, checks);
    loop.write(logicbench::ctrl, 0x0008);
    loop.run_cycles(4 * cycles_per_update);
    std::size_t from = loop.updates().size();
    loop.run_cycles(16 * cycles_per_update);
    bool idle = true;
    for (std::size_t i = from; i < loop.updates().size(); ++i)
        idle = idle && !loop.updates()[i].gate_en;
    checks.expect(idle && !loop.lock(), "line input or lock still on with enable low");
    double written = loop.now();
    loop.write(logicbench::ctrl, 0x0009);
    double relock = run_to_lock(loop, written, 2 * lock_limit);
    long taken = relock < 0 ? -1 : cycles(loop, written, relock);
    checks.expect(relock >= 0 && taken <= lock_limit, "lock " + std::to_string(taken) + " cycles after enable");
    summary = "line input off for 16 updates, lock " + std::to_string(taken) + " cycles after enable";
}

void standby_bit(ClosedLoop& loop, Checks& checks, std::string& summary)
{
    locked_loop(loop, checks);
    double rise = loop.lock_trace().first_rise_after(loop.reset_release());
    Held before = recent_codes(loop, 4);
    double entry = loop.now();
    loop.write(logicbench::ctrl, 0x000b);
    checks.expect(loop.gate_stby(), "gate_stby low after the standby bit was written");
    loop.run_cycles(16 * cycles_per_update);
    double exit = loop.now();
    loop.write(logicbench::ctrl, 0x0009);
    checks.expect(!loop.gate_stby(), "gate_stby high after the standby bit was cleared");
    loop.run_cycles(32 * cycles_per_update);
    check_standby(loop, entry, exit, before, checks);
    checks.expect(restarts_after(loop, entry) == 0, "searched again");
    checks.expect(rise >= 0 && loop.lock_trace().held_after(rise), "lock fell");
    summary = "standby through CTRL, codes held, lock held";
}

void sticky_clear(ClosedLoop& loop, Checks& checks, std::string& summary)
{
    locked_loop(loop, checks);
    double stop = loop.now();
    loop.stop_reference();
    loop.run_until(stop + 20 * loop.settings().reg_period);
    double back = loop.now();
    loop.start_reference();
    run_to_lock(loop, back, 2 * lock_limit);
    std::uint16_t first = loop.read(logicbench::status);
    loop.run_cycles(64);
    std::uint16_t second = loop.read(logicbench::status);
    loop.write(logicbench::status, 0x0002);
    std::uint16_t cleared = loop.read(logicbench::status);
    checks.expect(lol_sticky(first) && lol_sticky(second), "sticky loss flag not held (" + hex(first) + ", " +
                                                               hex(second) + ")");
    checks.expect(!lol_sticky(cleared), "sticky loss flag not cleared by writing 1");
    summary = "loss flag held over two reads and cleared by a write of 1";
}

ParameterSet load(const std::string& argument)
{
    auto split = argument.find('=');
    if (split == std::string::npos || split == 0)
        throw model::Error("argument '" + argument + "' is not NAME=FILE");
    ParameterSet set;
    set.name = argument.substr(0, split);
    model::Params params = model::read_params({argument.substr(split + 1)});
    set.blocks = logicbench::closed_blocks(params);
    set.step = params.get("cell_rise") / model::legs;
    return set;
}

}

int main(int argc, char** argv)
{
    std::vector<ParameterSet> sets;
    try {
        if (argc != 4)
            throw model::Error("usage: logic_bench tt=FILE ss=FILE ff=FILE");
        for (int i = 1; i < argc; ++i)
            sets.push_back(load(argv[i]));
        if (sets[0].name != "tt" || sets[1].name != "ss" || sets[2].name != "ff")
            throw model::Error("usage: logic_bench tt=FILE ss=FILE ff=FILE");
    } catch (const std::exception& error) {
        std::cerr << "logic_bench: " << error.what() << '\n';
        return 2;
    }
    const ParameterSet& tt = sets[0];

    std::printf("# dll_ctrl, Verilated, closed around the block equations of the event model\n");
    std::printf("# the tt, ss and ff sets are test inputs typed from the block figures, not bench figures of a corner\n");

    for (const auto& set : sets)
        for (double clock : {1.2e9, 1.4e9, 1.6e9})
            for (double duty : {0.4, 0.5, 0.6})
                for (double delay : {0.0, 1.0e-9})
                    cold_start(set, clock, duty, delay);

    for (const auto& set : sets)
        for (double clock : {1.2e9, 1.4e9, 1.6e9})
            s1_start(set, clock);

    for (const auto& set : sets)
        for (double clock : {1.2e9, 1.6e9})
            boundary_case(set, clock);

    for (double clock : {1.2e9, 1.6e9})
        cal_fail_case(tt, clock);

    for (const auto& set : {sets[0], sets[2]})
        for (double clock : {1.2e9, 1.6e9})
            for (bool slower : {true, false})
                drift_case(set, clock, slower);

    for (double clock : {1.2e9, 1.4e9, 1.6e9})
        for (long stay : {6L, 40L, 400L})
            standby_case(clock, stay, tt);

    for (double clock : {1.2e9, 1.6e9})
        for (double after : {0.0, 5e-9, 10e-9, 20e-9, 30e-9, 40e-9, 60e-9, 100e-9, 200e-9})
            standby_loss_case(clock, after, tt);

    for (double clock : {1.2e9, 1.4e9, 1.6e9})
        loss_case(tt, clock);

    for (double clock : {1.2e9, 1.6e9})
        for (double ppm : {100.0, -100.0})
            for (double window : {50 * ps, 1000 * ps})
                false_alarm_case(tt, clock, ppm, window);

    register_case("reset values", tt, reset_values);
    register_case("read latency", tt, read_latency);
    register_case("status and code", tt, status_and_code);
    register_case("hold", tt, hold_bit);
    register_case("dcc enable", tt, dcc_enable_bit);
    register_case("code override", tt, code_override);
    register_case("duty override", tt, duty_override);
    register_case("relock", tt, relock_bit);
    register_case("enable", tt, enable_bit);
    register_case("standby bit", tt, standby_bit);
    register_case("sticky loss flag", tt, sticky_clear);

    // the monitor must have seen selectors move, or it checked nothing
    Checks monitor;
    monitor.expect(tally.violations == 0, std::to_string(tally.violations) + " moves under weight, first: " +
                                              tally.first_violation);
    monitor.expect(tally.moves >= 1000, "only " + std::to_string(tally.moves) + " selector moves seen");
    report("selector_monitor", monitor, std::to_string(tally.moves) + " selector moves over " +
                                            std::to_string(tally.runs) + " runs, none under weight");

    std::printf("# lock from reset within %ld cycles (1,024 allowed), lock dropped within %ld register cycles of the "
                "last reference edge (8 allowed)\n",
                tally.worst_lock, tally.worst_lol);
    std::printf("# %ld cases, %ld runs, %.0f input cycles\n", tally.cases, tally.runs, tally.cycles);
    std::printf("failures = %ld\n", tally.failures);
    return 0;
}
