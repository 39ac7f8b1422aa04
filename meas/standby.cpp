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

double shift_from(double t, double reference, double period)
{
    return t - reference - std::round((t - reference) / period) * period;
}

}

StandbyExit judge_exit(const Signal& stby, const Signal& out, const Signal& twin, double level, double period,
                       double dither_offset, int cycles)
{
    if (!(period > 0))
        throw Error("period must be positive");
    if (cycles < 1)
        throw Error("the window must start at least one cycle after stby falls");

    StandbyExit result;
    double start = out.time.front(), stop = out.time.back();

    std::vector<double> falls = crossings(stby, level, Edge::Fall, stby.time.front(), stby.time.back());
    if (falls.size() != 1)
        throw Error(stby.name + ": expected one falling edge, found " + std::to_string(falls.size()));
    result.stby_fall = falls.front();

    // the always-on twin over the exit, against its own last edge
    std::vector<double> twin_rises = crossings(twin, level, Edge::Rise, twin.time.front(), twin.time.back());
    if (twin_rises.empty() || twin_rises.front() >= result.stby_fall)
        throw Error(twin.name + ": no rising edge before stby falls");
    std::vector<double> twin_shifts;
    for (double t : twin_rises)
        if (t >= result.stby_fall - period)
            twin_shifts.push_back(shift_from(t, twin_rises.back(), period));
    result.twin_shift = worst_by_size(twin_shifts);

    // the gate holds the output low through standby
    double closed_from = start + period;
    if (closed_from >= result.stby_fall)
        throw Error("stby falls within the first period");
    result.closed_max = 0;
    for (std::size_t i = 0; i < out.time.size(); ++i)
        if (out.time[i] >= closed_from && out.time[i] <= result.stby_fall)
            result.closed_max = std::max(result.closed_max, out.value[i]);

    std::vector<double> rises = crossings(out, level, Edge::Rise, result.stby_fall, stop);
    std::vector<double> lows = crossings(out, level, Edge::Fall, result.stby_fall, stop);
    if (rises.empty())
        throw Error(out.name + ": no rising edge after stby falls");
    result.first_edge_cycles = (rises.front() - result.stby_fall) / period;

    double window = result.stby_fall + (cycles - 1) * period;
    std::vector<double> inside;
    for (double t : rises)
        if (t >= window)
            inside.push_back(t);
    if (inside.size() < 2)
        throw Error(out.name + ": fewer than two rising edges from " + std::to_string(cycles) +
                    " cycles after stby falls");

    // lock edge: the last output edge, where the gate is open as in lock and the code is the lower
    // one of the dither, moved to the middle of the dither
    result.reference = inside.back() + dither_offset;
    result.output_twin = shift_from(inside.back(), twin_rises.back(), period);
    result.last_period = inside.back() - inside[inside.size() - 2];
    for (double t : inside)
        result.shifts.push_back(shift_from(t, result.reference, period));

    // a cycle without an output pulse has no duty, counted as 0
    if (inside.front() >= window + period)
        result.duties.push_back(0);
    for (std::size_t i = 0; i + 1 < inside.size(); ++i)
        if (inside[i + 1] - inside[i] > 1.5 * period)
            result.duties.push_back(0);
    for (std::size_t i = 0; i + 1 < inside.size(); ++i) {
        auto fall = std::upper_bound(lows.begin(), lows.end(), inside[i]);
        if (fall == lows.end() || *fall >= inside[i + 1])
            throw Error(out.name + ": no falling edge in the period from " + std::to_string(inside[i]));
        result.duties.push_back((*fall - inside[i]) / (inside[i + 1] - inside[i]));
    }

    result.shift_worst = worst_by_size(result.shifts);
    result.duty_min = minimum(result.duties);
    result.duty_max = maximum(result.duties);
    return result;
}

}
