#include "power.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace meas {

namespace {

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

}

// trapezoids on the samples, with the ends interpolated linearly
double integral(const Signal& signal, double t_from, double t_to)
{
    const auto& time = signal.time;
    if (time.size() < 2)
        throw Error(signal.name + ": fewer than two samples");
    if (!(t_from < t_to))
        throw Error("empty window " + format(t_from) + ":" + format(t_to));
    double margin = 1e-6 * (time.back() - time.front());
    if (t_from < time.front() - margin || t_to > time.back() + margin)
        throw Error(signal.name + ": window " + format(t_from) + ":" + format(t_to) + " is outside the record " +
                    format(time.front()) + ":" + format(time.back()));
    t_from = std::max(t_from, time.front());
    t_to = std::min(t_to, time.back());

    double sum = 0;
    double t_last = t_from;
    double v_last = value_at(signal, t_from);
    for (auto i = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), t_from) - time.begin());
         i < time.size() && time[i] < t_to; ++i) {
        sum += 0.5 * (v_last + signal.value[i]) * (time[i] - t_last);
        t_last = time[i];
        v_last = signal.value[i];
    }
    sum += 0.5 * (v_last + value_at(signal, t_to)) * (t_to - t_last);
    return sum;
}

SupplyPower supply_power(const Signal& source_current, double vdd, double period, Window window)
{
    if (!(vdd > 0))
        throw Error("supply voltage " + format(vdd) + " is not positive");
    if (!(period > 0))
        throw Error("period " + format(period) + " is not positive");

    // a window that cuts a period would weigh some edges twice
    double count = (window.to - window.from) / period;
    long whole = std::lround(count);
    if (whole < 1 || std::fabs(count - static_cast<double>(whole)) > 1e-4)
        throw Error("window " + format(window.from) + ":" + format(window.to) + " holds " + format(count) +
                    " periods, not a whole number");

    SupplyPower result{0, 0, static_cast<int>(whole), {}};
    double charge = 0;
    for (long k = 0; k < whole; ++k) {
        double from = window.from + static_cast<double>(k) * period;
        double part = -integral(source_current, from, from + period);
        result.period_power.push_back(vdd * part / period);
        charge += part;
    }
    result.current = charge / (static_cast<double>(whole) * period);
    result.power = vdd * result.current;
    if (!(result.power > 0))
        throw Error(source_current.name + " delivers " + format(result.power) +
                    " W, so it is not the supply or its sign is reversed");
    return result;
}

}
