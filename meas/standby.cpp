#include "standby.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace meas {

LinePoint line_point(const LineFit& fit, int position)
{
    LinePoint point;
    point.rise = line_delay(fit, position, true);
    point.fall = line_delay(fit, position, false);
    point.step_rise = line_delay(fit, position + 1, true) - point.rise;
    return point;
}

namespace {

double worst_by_size(const std::vector<double>& values)
{
    double worst = 0;
    for (double value : values)
        if (std::fabs(value) > std::fabs(worst))
            worst = value;
    return worst;
}

// into -period/2 .. period/2
double folded(double t, double period)
{
    return t - std::round(t / period) * period;
}

std::vector<double> pin_crossings(const Signal& pins)
{
    std::vector<double> found = crossings(pins, 0, Edge::Rise, pins.time.front(), pins.time.back());
    if (found.size() < 2)
        throw Error(pins.name + ": fewer than two rising crossings at the pins");
    return found;
}

// time from the last pin crossing at or before t
double after_pins(const std::vector<double>& pins, double t, const std::string& name)
{
    auto next = std::upper_bound(pins.begin(), pins.end(), t);
    if (next == pins.begin())
        throw Error(name + ": rising edge at " + std::to_string(t) + " s comes before the first pin crossing");
    return t - *(next - 1);
}

double nearest_edge(const std::vector<double>& edges, double t)
{
    double nearest = NAN;
    for (double edge : edges)
        if (std::isnan(nearest) || std::fabs(edge - t) < std::fabs(nearest - t))
            nearest = edge;
    return nearest;
}

}

ExitWindow exit_window(const ExitRun& exit, double level, double period, int cycles)
{
    if (!(period > 0))
        throw Error("period must be positive");
    if (cycles < 1)
        throw Error("the window must start at least one cycle after stby falls");

    const Signal& stby = exit.stby;
    std::vector<double> falls = crossings(stby, level, Edge::Fall, stby.time.front(), stby.time.back());
    if (falls.size() != 1)
        throw Error(stby.name + ": expected one falling edge, found " + std::to_string(falls.size()));

    ExitWindow window;
    window.stby_fall = falls.front();
    window.start = window.stby_fall + (cycles - 1) * period;
    window.edges = crossings(exit.out, level, Edge::Rise, window.start, exit.out.time.back());
    if (window.edges.size() < 2)
        throw Error(exit.out.name + ": fewer than two rising edges from " + std::to_string(cycles) +
                    " cycles after stby falls");
    return window;
}

StandbyExit judge_exit(const ExitRun& exit, const LockRun& lock, double level, double period, double dither_offset,
                       int cycles)
{
    StandbyExit result;
    result.window = exit_window(exit, level, period, cycles);
    const ExitWindow& window = result.window;
    const std::vector<double>& inside = window.edges;

    // the gate holds the output low through standby, while its input pulses
    double closed_from = exit.out.time.front() + period;
    if (closed_from >= window.stby_fall)
        throw Error("stby falls within the first period");
    bool input_high = false;
    for (std::size_t i = 0; i < exit.out.time.size(); ++i) {
        double t = exit.out.time[i];
        if (t < closed_from || t > window.stby_fall)
            continue;
        result.closed_max = std::max(result.closed_max, exit.out.value[i]);
        input_high = input_high || value_at(exit.twin, t) > level;
    }
    if (!input_high)
        throw Error(exit.twin.name + ": the twin, on the gate's input, never rises while the gate is closed");

    std::vector<double> rises = crossings(exit.out, level, Edge::Rise, window.stby_fall, exit.out.time.back());
    result.first_edge_cycles = (rises.front() - window.stby_fall) / period;

    std::vector<double> exit_pins = pin_crossings(exit.pins);
    std::vector<double> lock_pins = pin_crossings(lock.pins);
    std::vector<double> exit_twin = crossings(exit.twin, level, Edge::Rise, exit.twin.time.front(),
                                              exit.twin.time.back());
    std::vector<double> lock_twin = crossings(lock.twin, level, Edge::Rise, lock.twin.time.front(),
                                              lock.twin.time.back());
    std::vector<double> lock_out = crossings(lock.out, level, Edge::Rise, lock.out.time.front(),
                                             lock.out.time.back());

    // each cycle against the lock run's own cycle, so that what both runs share from their start cancels
    for (double t : inside) {
        double twin = nearest_edge(lock_twin, t);
        if (!(std::fabs(twin - t) < period / 2))
            throw Error(lock.twin.name + ": no rising edge within half a period of the output's at " +
                        std::to_string(t) + " s");
        double offset = after_pins(lock_pins, twin, lock.twin.name);
        if (!result.lock_offsets.empty())
            offset = result.lock_offsets.front() + folded(offset - result.lock_offsets.front(), period);
        result.lock_offsets.push_back(offset);
        result.shifts.push_back(folded(after_pins(exit_pins, t, exit.out.name) - offset - dither_offset, period));

        double out = nearest_edge(lock_out, twin);
        if (!(std::fabs(out - twin) < period / 2))
            throw Error(lock.out.name + ": no rising edge within half a period of the twin's at " +
                        std::to_string(twin) + " s");
        result.output_twin.push_back(out - twin);

        double moved = nearest_edge(exit_twin, twin);
        if (!(std::fabs(moved - twin) < period / 2))
            throw Error(exit.twin.name + ": no rising edge within half a period of the lock run's at " +
                        std::to_string(twin) + " s");
        result.twin_shifts.push_back(
            folded(after_pins(exit_pins, moved, exit.twin.name) - after_pins(lock_pins, twin, lock.twin.name),
                   period));
    }
    result.last_period = inside.back() - inside[inside.size() - 2];

    // a cycle without an output pulse has no duty, counted as 0
    std::vector<double> lows = crossings(exit.out, level, Edge::Fall, window.stby_fall, exit.out.time.back());
    if (inside.front() >= window.start + period)
        result.duties.push_back(0);
    for (std::size_t i = 0; i + 1 < inside.size(); ++i)
        if (inside[i + 1] - inside[i] > 1.5 * period)
            result.duties.push_back(0);
    for (std::size_t i = 0; i + 1 < inside.size(); ++i) {
        auto fall = std::upper_bound(lows.begin(), lows.end(), inside[i]);
        if (fall == lows.end() || *fall >= inside[i + 1])
            throw Error(exit.out.name + ": no falling edge in the period from " + std::to_string(inside[i]));
        result.duties.push_back((*fall - inside[i]) / (inside[i + 1] - inside[i]));
    }

    result.shift_worst = worst_by_size(result.shifts);
    result.output_twin_worst = worst_by_size(result.output_twin);
    result.twin_shift_worst = worst_by_size(result.twin_shifts);
    result.lock_spread = maximum(result.lock_offsets) - minimum(result.lock_offsets);
    result.duty_min = minimum(result.duties);
    result.duty_max = maximum(result.duties);
    return result;
}

}
