#include "tap.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>

namespace meas {

namespace {

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

}

FigureList read_figure_list(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");

    static const std::regex line_form(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*))");
    FigureList figures;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::smatch match;
        if (!std::regex_search(line, match, line_form))
            continue;
        std::string text = match[2];
        const char* begin = text.c_str();
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(begin, &end);
        if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw Error(path + ":" + std::to_string(number) + ": " + std::string(match[1]) + " has no number ('" +
                        text + "')");
        figures[match[1]] = value;
    }
    if (figures.empty())
        throw Error(path + ": no figures");
    return figures;
}

double figure_of(const FigureList& figures, const std::string& name)
{
    auto found = figures.find(name);
    if (found == figures.end())
        throw Error("figure " + name + " missing");
    return found->second;
}

LineRange line_range(const EdgeTimes& edge, int tap_low, int tap_high, double gap)
{
    if (tap_high <= tap_low)
        throw Error("tap " + std::to_string(tap_high) + " is not above tap " + std::to_string(tap_low));
    if (!(gap > 0))
        throw Error("gap between lock points must be positive");

    LineRange result;
    result.range = edge.out_high - edge.out_low;
    result.cell = (edge.tap_high - edge.tap_low) / (tap_high - tap_low);
    if (!(result.cell > 0) || !(result.range > 0))
        throw Error("tap " + std::to_string(tap_high) + " is not later than tap " + std::to_string(tap_low) +
                    " (cell " + format(result.cell) + " s, range " + format(result.range) + " s)");
    result.overlap = (result.range - gap) / result.cell;
    return result;
}

std::vector<Pulse> pulses(const Signal& signal, double level, double t_from, double t_to)
{
    std::vector<double> rises = crossings(signal, level, Edge::Rise, t_from, t_to);
    std::vector<double> falls = crossings(signal, level, Edge::Fall, t_from, t_to);

    // crossings alternate, so merge them and pair each with the next
    std::vector<std::pair<double, bool>> edges;
    for (double t : rises)
        edges.push_back({t, true});
    for (double t : falls)
        edges.push_back({t, false});
    std::sort(edges.begin(), edges.end());

    std::vector<Pulse> list;
    for (std::size_t i = 0; i + 1 < edges.size(); ++i) {
        if (edges[i].second == edges[i + 1].second)
            throw Error(signal.name + ": two " + (edges[i].second ? "rising" : "falling") + " crossings in a row at " +
                        format(edges[i].first));
        list.push_back({edges[i].first, edges[i + 1].first - edges[i].first, edges[i].second});
    }
    return list;
}

PulseSummary summarize_pulses(const std::vector<Pulse>& list, double period, double t_from, double t_to)
{
    if (!(period > 0))
        throw Error("period must be positive");
    if (list.empty())
        throw Error("no whole pulse between " + format(t_from) + " and " + format(t_to));

    // a stuck or missing output leaves fewer pulses than the window holds
    std::size_t expected = static_cast<std::size_t>(std::floor(2 * (t_to - t_from) / period));
    if (list.size() + 2 < expected)
        throw Error(std::to_string(list.size()) + " pulses between " + format(t_from) + " and " + format(t_to) +
                    ", expected about " + std::to_string(expected));

    PulseSummary summary{list.front(), list.front(), INFINITY, INFINITY, list.size()};
    for (const Pulse& pulse : list) {
        if (pulse.width < summary.shortest.width)
            summary.shortest = pulse;
        if (pulse.width > summary.longest.width)
            summary.longest = pulse;
        double& side = pulse.high ? summary.shortest_high : summary.shortest_low;
        side = std::min(side, pulse.width);
    }
    if (!std::isfinite(summary.shortest_high) || !std::isfinite(summary.shortest_low))
        throw Error("no high or no low pulse between " + format(t_from) + " and " + format(t_to));
    return summary;
}

}
