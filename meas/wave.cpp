#include "wave.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>

namespace meas {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string bare(const std::string& name)
{
    std::string key = lower(name);
    if (key.size() > 3 && key.compare(0, 2, "v(") == 0 && key.back() == ')')
        key = key.substr(2, key.size() - 3);
    return key;
}

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

bool parse_number(const std::string& text, double& value)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE)
        return false;
    return std::isfinite(value);
}

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

// ngspice prints the stop time with limited digits, so allow a window to end a hair past the last row.
double slack(const Signal& signal)
{
    return 1e-6 * (signal.time.back() - signal.time.front());
}

void check_window(const Signal& signal, double t_from, double t_to)
{
    if (!(t_from < t_to))
        throw Error("empty window " + format(t_from) + ":" + format(t_to));
    if (signal.time.size() < 2)
        throw Error(signal.name + ": fewer than two samples");
    double margin = slack(signal);
    if (t_from < signal.time.front() - margin || t_to > signal.time.back() + margin)
        throw Error(signal.name + ": window " + format(t_from) + ":" + format(t_to) + " is outside the record " +
                    format(signal.time.front()) + ":" + format(signal.time.back()));
}

std::vector<double> rising_within(const std::vector<double>& edges, double t_from, double t_to)
{
    std::vector<double> inside;
    for (double t : edges)
        if (t >= t_from && t <= t_to)
            inside.push_back(t);
    return inside;
}

}

Table::Table(std::string source, std::vector<std::string> names, std::vector<std::vector<double>> columns)
    : source_(std::move(source)), names_(std::move(names)), columns_(std::move(columns))
{
    if (names_.size() < 2)
        throw Error(source_ + ": no signal columns");
    if (lower(names_.front()) != "time")
        throw Error(source_ + ": first column is '" + names_.front() + "', not time");
    if (columns_.size() != names_.size())
        throw Error(source_ + ": " + std::to_string(names_.size()) + " names for " +
                    std::to_string(columns_.size()) + " columns");

    // a repeated name means wr_singlescale was off and every vector came with its own time column
    for (std::size_t i = 0; i < names_.size(); ++i)
        for (std::size_t j = i + 1; j < names_.size(); ++j)
            if (lower(names_[i]) == lower(names_[j]))
                throw Error(source_ + ": column '" + names_[i] + "' appears twice");

    std::size_t rows = columns_.front().size();
    for (const auto& column : columns_)
        if (column.size() != rows)
            throw Error(source_ + ": columns of unequal length");
    if (rows < 2)
        throw Error(source_ + ": fewer than two rows");

    const auto& time = columns_.front();
    for (std::size_t i = 1; i < rows; ++i)
        if (!(time[i] > time[i - 1]))
            throw Error(source_ + ": time " + format(time[i]) + " at sample " + std::to_string(i + 1) +
                        " does not increase");
}

Table Table::read(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    return parse(input, path);
}

Table Table::parse(std::istream& input, const std::string& source)
{
    std::string line;
    std::size_t line_number = 0;
    std::vector<std::string> names;
    while (names.empty() && std::getline(input, line)) {
        ++line_number;
        names = split(line);
    }
    if (names.empty())
        throw Error(source + ": empty file");

    std::vector<std::vector<double>> columns(names.size());
    while (std::getline(input, line)) {
        ++line_number;
        std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;
        if (fields.size() != names.size())
            throw Error(source + ":" + std::to_string(line_number) + ": " + std::to_string(fields.size()) +
                        " fields, header has " + std::to_string(names.size()));
        for (std::size_t i = 0; i < fields.size(); ++i) {
            double value = 0;
            if (!parse_number(fields[i], value))
                throw Error(source + ":" + std::to_string(line_number) + ": bad number '" + fields[i] + "'");
            columns[i].push_back(value);
        }
    }
    if (input.bad())
        throw Error(source + ": read error");

    return Table(source, std::move(names), std::move(columns));
}

std::size_t Table::column(const std::string& name) const
{
    std::string wanted = lower(name);
    for (std::size_t i = 1; i < names_.size(); ++i)
        if (lower(names_[i]) == wanted)
            return i;

    std::vector<std::size_t> matches;
    for (std::size_t i = 1; i < names_.size(); ++i)
        if (bare(names_[i]) == bare(name))
            matches.push_back(i);
    if (matches.size() == 1)
        return matches.front();
    if (matches.size() > 1)
        throw Error(source_ + ": column name '" + name + "' is ambiguous");

    std::string known;
    for (std::size_t i = 1; i < names_.size() && i <= 12; ++i)
        known += (i > 1 ? " " : "") + names_[i];
    if (names_.size() > 13)
        known += " ...";
    throw Error(source_ + ": no column '" + name + "' (has " + known + ")");
}

Signal Table::signal(const std::string& name) const
{
    std::size_t index = column(name);
    return Signal{names_[index], columns_.front(), columns_[index]};
}

Signal difference(const Signal& a, const Signal& b)
{
    if (a.time != b.time)
        throw Error(a.name + " and " + b.name + " are not on the same time points");
    Signal result{a.name + "-" + b.name, a.time, a.value};
    for (std::size_t i = 0; i < result.value.size(); ++i)
        result.value[i] -= b.value[i];
    return result;
}

double value_at(const Signal& signal, double t)
{
    const auto& time = signal.time;
    if (time.size() < 2)
        throw Error(signal.name + ": fewer than two samples");
    double margin = slack(signal);
    if (t < time.front() - margin || t > time.back() + margin)
        throw Error(signal.name + ": time " + format(t) + " is outside the record " + format(time.front()) + ":" +
                    format(time.back()));
    t = std::min(std::max(t, time.front()), time.back());

    std::size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    if (i >= time.size())
        return signal.value.back();
    if (i == 0)
        return signal.value.front();
    double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return signal.value[i - 1] + fraction * (signal.value[i] - signal.value[i - 1]);
}

std::vector<double> crossings(const Signal& signal, double level, Edge edge, double t_from, double t_to)
{
    check_window(signal, t_from, t_to);

    // a sample exactly at the level counts as high, which keeps rises and falls alternating
    std::vector<double> times;
    const auto& time = signal.time;
    const auto& value = signal.value;
    for (std::size_t i = 0; i + 1 < time.size(); ++i) {
        bool before = value[i] >= level;
        bool after = value[i + 1] >= level;
        if (before == after || after != (edge == Edge::Rise))
            continue;
        double t = time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i]);
        if (t >= t_from && t <= t_to)
            times.push_back(t);
    }
    return times;
}

std::vector<double> duty(const Signal& signal, double level, double t_from, double t_to)
{
    std::vector<double> rises = crossings(signal, level, Edge::Rise, t_from, t_to);
    std::vector<double> falls = crossings(signal, level, Edge::Fall, t_from, t_to);
    if (rises.size() < 2)
        throw Error(signal.name + ": no complete period between " + format(t_from) + " and " + format(t_to));

    std::vector<double> duties;
    for (std::size_t i = 0; i + 1 < rises.size(); ++i) {
        auto fall = std::upper_bound(falls.begin(), falls.end(), rises[i]);
        if (fall == falls.end() || *fall >= rises[i + 1])
            throw Error(signal.name + ": no falling edge after " + format(rises[i]));
        duties.push_back((*fall - rises[i]) / (rises[i + 1] - rises[i]));
    }
    return duties;
}

double minimum(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("minimum of no values");
    return *std::min_element(values.begin(), values.end());
}

double maximum(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("maximum of no values");
    return *std::max_element(values.begin(), values.end());
}

double mean(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("mean of no values");
    double sum = 0;
    for (double v : values)
        sum += v;
    return sum / static_cast<double>(values.size());
}

double mean_period(const Signal& signal, double level, double t_from, double t_to)
{
    std::vector<double> rises = crossings(signal, level, Edge::Rise, t_from, t_to);
    if (rises.size() < 2)
        throw Error(signal.name + ": fewer than two rising edges between " + format(t_from) + " and " +
                    format(t_to));
    return (rises.back() - rises.front()) / static_cast<double>(rises.size() - 1);
}

double period_ratio(const Signal& a, const Signal& b, double level, double t_from, double t_to)
{
    return mean_period(a, level, t_from, t_to) / mean_period(b, level, t_from, t_to);
}

double phase_error(const Signal& ref, double ref_level, const Signal& out, double out_level, Window window)
{
    check_window(out, window.from, window.to);
    std::vector<double> ref_edges =
        crossings(ref, ref_level, Edge::Rise, ref.time.front(), ref.time.back());

    std::vector<double> ref_inside = rising_within(ref_edges, window.from, window.to);
    if (ref_inside.size() < 2)
        throw Error(ref.name + ": fewer than two rising edges between " + format(window.from) + " and " +
                    format(window.to));
    double period = (ref_inside.back() - ref_inside.front()) / static_cast<double>(ref_inside.size() - 1);

    std::vector<double> out_edges = crossings(out, out_level, Edge::Rise, window.from, window.to);
    if (out_edges.empty())
        throw Error(out.name + ": no rising edge between " + format(window.from) + " and " + format(window.to));

    // nearest reference edge, searched over the whole record so edges near the window ends pair up
    std::vector<double> errors;
    for (double t : out_edges) {
        auto next = std::lower_bound(ref_edges.begin(), ref_edges.end(), t);
        double nearest = next != ref_edges.end() ? *next : ref_edges.back();
        if (next != ref_edges.begin() && std::fabs(t - *(next - 1)) < std::fabs(t - nearest))
            nearest = *(next - 1);
        double error = t - nearest;
        error -= period * std::floor((error + period / 2) / period);
        errors.push_back(error);
    }
    return mean(errors);
}

PhaseError phase_error(const Signal& ref, double ref_level, const Signal& out, double out_level,
                       const std::vector<Window>& windows)
{
    if (windows.empty())
        throw Error("phase error needs at least one window");

    // each window is one dither code and gets equal weight, whatever its edge count
    PhaseError result{{}, 0};
    for (const Window& window : windows)
        result.windows.push_back(phase_error(ref, ref_level, out, out_level, window));
    result.mean = mean(result.windows);
    return result;
}

std::uint64_t bus_value(const Table& table, const std::string& prefix, int width, double t, double level,
                        double vdd)
{
    if (width < 1 || width > 63)
        throw Error("bus width " + std::to_string(width) + " is outside 1 to 63");
    if (!(vdd > 0))
        throw Error("vdd must be positive");

    std::uint64_t value = 0;
    for (int bit = 0; bit < width; ++bit) {
        Signal signal = table.signal(prefix + std::to_string(bit));
        double v = value_at(signal, t);
        if (std::fabs(v - level) < 0.1 * vdd)
            throw Error(signal.name + " is undecided at " + format(t) + " (" + format(v) + " V)");
        if (v > level)
            value |= std::uint64_t(1) << bit;
    }
    return value;
}

double settle_time(const Signal& signal, double level, double t_from, double t_to)
{
    std::vector<double> rises = crossings(signal, level, Edge::Rise, t_from, t_to);
    bool high_at_start = value_at(signal, t_from) >= level;
    bool high_at_end = value_at(signal, t_to) >= level;

    if (!high_at_end) {
        if (!high_at_start && rises.empty())
            throw Error(signal.name + " never goes high between " + format(t_from) + " and " + format(t_to));
        std::vector<double> falls = crossings(signal, level, Edge::Fall, t_from, t_to);
        throw Error(signal.name + " drops again at " + format(falls.empty() ? t_to : falls.back()));
    }

    if (rises.empty())
        return t_from;
    return rises.back();
}

}
