#pragma once

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

namespace logicbench {

// selector and interpolator outputs of dll_ctrl as the line sees them
struct Selection {
    std::uint64_t even = 1;     // sel_even, 33 bits, one-hot
    std::uint32_t odd = 1;      // sel_odd, one-hot
    std::uint16_t therm = 0;    // legs on the odd selector, thermometer from bit 0
};

struct Decoded {
    bool valid = false;
    int even_tap = 0;
    int odd_tap = 1;
    int odd_weight = 0;
};

Decoded decode(const Selection& selection);

// a selector may move only while all 16 legs sit on the other one, unless no edge is in the line
class SelectorMonitor {
public:
    void observe(const Selection& before, const Selection& after, bool line_idle, double time);

    long moves() const { return move_count; }
    long violations() const { return violation_count; }
    const std::string& first_violation() const { return first; }

private:
    long move_count = 0;
    long violation_count = 0;
    std::string first;

    void flag(const std::string& what, double time);
};

// lock flag as seen at the register clock edges where it changed
class LockTrace {
public:
    void record(double time, bool level);

    bool level_at(double time) const;
    double first_rise_after(double time) const;
    double first_fall_after(double time) const;
    int falls_between(double from, double to) const;
    bool held_after(double time) const;

private:
    std::vector<std::pair<double, bool>> changes;
};

// input cycles from one instant to a later one, a started cycle counting whole
long cycles_between(double from, double to, double period);

// register clock rising edges after the last reference edge, up to and including the one at the drop
long reg_cycles_to_drop(double last_reference, double drop, double reg_phase, double reg_period);

// sample instant minus the nearest ref rising edge, positive when the sample is after it
double offset_to_nearest(double sample, const std::vector<double>& rising_edges);

}
