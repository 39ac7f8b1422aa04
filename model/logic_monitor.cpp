#include "logic_monitor.hpp"

#include "params.hpp"

#include <cmath>
#include <cstdlib>
#include <sstream>

namespace logicbench {

namespace {

constexpr int legs = 16;

std::string at(double time)
{
    std::ostringstream text;
    text.precision(6);
    text << " at " << time * 1e9 << " ns";
    return text.str();
}

}

Decoded decode(const Selection& selection)
{
    Decoded result;
    bool even_one_hot = selection.even != 0 && (selection.even & (selection.even - 1)) == 0 &&
                        selection.even < (std::uint64_t(1) << 33);
    bool odd_one_hot = selection.odd != 0 && (selection.odd & (selection.odd - 1)) == 0;
    bool thermometer = (unsigned(selection.therm) & (unsigned(selection.therm) + 1)) == 0;
    if (!even_one_hot || !odd_one_hot || !thermometer)
        return result;
    result.valid = true;
    result.even_tap = 2 * __builtin_ctzll(selection.even);
    result.odd_tap = 2 * __builtin_ctz(selection.odd) + 1;
    result.odd_weight = __builtin_popcount(selection.therm);
    return result;
}

void SelectorMonitor::flag(const std::string& what, double time)
{
    if (violation_count == 0)
        first = what + at(time);
    ++violation_count;
}

void SelectorMonitor::observe(const Selection& before, const Selection& after, bool line_idle, double time)
{
    Decoded old_code = decode(before);
    Decoded new_code = decode(after);
    if (!new_code.valid) {
        std::ostringstream what;
        what << std::hex << "selects not one-hot or therm not a thermometer (sel_even 0x" << after.even
             << ", sel_odd 0x" << after.odd << ", therm 0x" << after.therm << ")";
        flag(what.str(), time);
        return;
    }
    if (!old_code.valid)
        return;

    bool even_moved = new_code.even_tap != old_code.even_tap;
    bool odd_moved = new_code.odd_tap != old_code.odd_tap;
    move_count += int(even_moved) + int(odd_moved);
    if (line_idle)
        return;

    // legs on the even selector are the ones not on the odd one
    int even_before = legs - old_code.odd_weight;
    int even_after = legs - new_code.odd_weight;
    if (even_moved && (even_before > 0 || even_after > 0)) {
        std::ostringstream what;
        what << "even selector moved from t" << old_code.even_tap << " to t" << new_code.even_tap << " with "
             << even_before << " legs on it before and " << even_after << " after";
        flag(what.str(), time);
    }
    if (odd_moved && (old_code.odd_weight > 0 || new_code.odd_weight > 0)) {
        std::ostringstream what;
        what << "odd selector moved from t" << old_code.odd_tap << " to t" << new_code.odd_tap << " with "
             << old_code.odd_weight << " legs on it before and " << new_code.odd_weight << " after";
        flag(what.str(), time);
    }
    if (new_code.odd_weight > 0 && new_code.odd_weight < legs && std::abs(new_code.even_tap - new_code.odd_tap) != 1) {
        std::ostringstream what;
        what << "weight split over t" << new_code.even_tap << " and t" << new_code.odd_tap << ", which are not adjacent";
        flag(what.str(), time);
    }
}

void LockTrace::record(double time, bool level)
{
    if (!changes.empty() && time < changes.back().first)
        throw model::Error("lock trace: changes out of order");
    if (changes.empty() ? level : level != changes.back().second)
        changes.emplace_back(time, level);
}

bool LockTrace::level_at(double time) const
{
    bool level = false;
    for (const auto& [when, value] : changes) {
        if (when > time)
            break;
        level = value;
    }
    return level;
}

double LockTrace::first_rise_after(double time) const
{
    for (const auto& [when, value] : changes)
        if (when > time && value)
            return when;
    return -1;
}

double LockTrace::first_fall_after(double time) const
{
    for (const auto& [when, value] : changes)
        if (when > time && !value)
            return when;
    return -1;
}

int LockTrace::falls_between(double from, double to) const
{
    int falls = 0;
    for (const auto& [when, value] : changes)
        if (when > from && when <= to && !value)
            ++falls;
    return falls;
}

bool LockTrace::held_after(double time) const
{
    return level_at(time) && first_fall_after(time) < 0;
}

long cycles_between(double from, double to, double period)
{
    if (period <= 0 || to < from)
        throw model::Error("cycle count: the end lies before the start or the period is not positive");
    return long(std::ceil((to - from) / period - 1e-9));
}

long reg_cycles_to_drop(double last_reference, double drop, double reg_phase, double reg_period)
{
    if (reg_period <= 0 || drop < last_reference)
        throw model::Error("register cycle count: the drop lies before the last reference edge");
    // a drop is recorded at a register clock edge, so a few femtoseconds of rounding must not lose it
    double at_drop = std::floor((drop - reg_phase) / reg_period + 1e-6);
    double at_last = std::floor((last_reference - reg_phase) / reg_period + 1e-6);
    return long(at_drop - at_last);
}

double offset_to_nearest(double sample, const std::vector<double>& rising_edges)
{
    if (rising_edges.empty())
        throw model::Error("phase at the detector: no ref rising edge to compare with");
    double best = sample - rising_edges.front();
    for (double edge : rising_edges)
        if (std::fabs(sample - edge) < std::fabs(best))
            best = sample - edge;
    return best;
}

}
