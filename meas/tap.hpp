#pragma once

#include "wave.hpp"

#include <map>
#include <string>
#include <vector>

namespace meas {

using FigureList = std::map<std::string, double>;

FigureList read_figure_list(const std::string& path);
double figure_of(const FigureList& figures, const std::string& name);

// coarse range between two taps, through the selectors and interpolator
struct EdgeTimes {
    double tap_low;
    double tap_high;
    double out_low;
    double out_high;
};

struct LineRange {
    double range;
    double cell;
    double overlap;
};

LineRange line_range(const EdgeTimes& edge, int tap_low, int tap_high, double gap);

// whole pulses between consecutive mid-level crossings
struct Pulse {
    double start;
    double width;
    bool high;
};

std::vector<Pulse> pulses(const Signal& signal, double level, double t_from, double t_to);

struct PulseSummary {
    Pulse shortest;
    Pulse longest;
    double shortest_high;
    double shortest_low;
    std::size_t count;
};

PulseSummary summarize_pulses(const std::vector<Pulse>& list, double period, double t_from, double t_to);

}
