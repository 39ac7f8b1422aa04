#include "duty.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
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

double number(const std::string& text, const std::string& where)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Error(where + ": bad number '" + text + "'");
    return value;
}

int whole(const std::string& text, const std::string& where)
{
    double value = number(text, where);
    if (value != std::floor(value) || std::fabs(value) > 1e9)
        throw Error(where + ": '" + text + "' is not a whole number");
    return static_cast<int>(value);
}

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

// netlist lines with continuations joined and comments removed
std::vector<std::pair<std::string, std::string>> logical_lines(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    std::vector<std::pair<std::string, std::string>> lines;
    std::string line;
    int line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        std::size_t dollar = line.find('$');
        if (dollar != std::string::npos)
            line.erase(dollar);
        std::vector<std::string> words = split(line);
        if (words.empty() || words.front()[0] == '*')
            continue;
        if (words.front()[0] == '+') {
            if (lines.empty())
                throw Error(path + ":" + std::to_string(line_number) + ": continuation with nothing to continue");
            lines.back().second += " " + lower(line.substr(line.find('+') + 1));
            continue;
        }
        lines.push_back({path + ":" + std::to_string(line_number), lower(line)});
    }
    return lines;
}

}

std::vector<Update> read_updates(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    std::vector<Update> updates;
    std::string line;
    int line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        std::vector<std::string> words = split(line);
        if (words.empty())
            continue;
        std::string where = path + ":" + std::to_string(line_number);
        if (words.size() != 3)
            throw Error(where + ": expected time, code and decision, found " + std::to_string(words.size()) +
                        " fields");
        Update update{1e-12 * number(words[0], where), whole(words[1], where), whole(words[2], where)};
        if (update.code < 0 || update.code > 63)
            throw Error(where + ": code " + words[1] + " is outside 0 to 63");
        if (update.decision != 0 && update.decision != 1)
            throw Error(where + ": decision " + words[2] + " is not 0 or 1");
        if (!updates.empty() && !(update.time > updates.back().time))
            throw Error(where + ": time does not increase");
        updates.push_back(update);
    }
    if (updates.empty())
        throw Error(path + ": no counter update");
    return updates;
}

std::map<std::string, double> read_named(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    std::map<std::string, double> values;
    std::string line;
    int line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        std::vector<std::string> words = split(line);
        if (words.size() == 3 && words[1] == "=")
            values[words[0]] = number(words[2], path + ":" + std::to_string(line_number));
    }
    return values;
}

DutyRange duty_range(const Signal& out, double level, double t_from, double t_to)
{
    std::vector<double> duties = duty(out, level, t_from, t_to);
    return {minimum(duties), maximum(duties), mean(duties), duties.size()};
}

double high_time_after(const Signal& out, double level, double t)
{
    std::vector<double> rises = crossings(out, level, Edge::Rise, t, out.time.back());
    if (rises.empty())
        throw Error(out.name + ": no rising edge after " + format(t));
    std::vector<double> falls = crossings(out, level, Edge::Fall, rises.front(), out.time.back());
    if (falls.empty())
        throw Error(out.name + ": no falling edge after " + format(rises.front()));
    return falls.front() - rises.front();
}

double pulse_within(const Signal& out, double level, double from, double rise_within, double until)
{
    if (!(rise_within > 0) || !(until > from))
        throw Error("pulse window " + format(from) + ", " + format(rise_within) + ", " + format(until) + " is empty");
    until = std::min(until, out.time.back());
    std::vector<double> rises = crossings(out, level, Edge::Rise, from, std::min(from + rise_within, until));
    if (rises.empty())
        return -1;
    std::vector<double> falls = crossings(out, level, Edge::Fall, rises.front(), until);
    if (falls.empty())
        return -1;
    return falls.front() - rises.front();
}

double average(const Signal& signal, double from, double to)
{
    if (!(from < to))
        throw Error("empty window " + format(from) + ":" + format(to));
    const auto& time = signal.time;
    if (time.size() < 2 || from < time.front() || to > time.back())
        throw Error(signal.name + ": " + format(from) + ":" + format(to) + " is not inside the record");

    double area = 0;
    double t = from;
    double v = value_at(signal, from);
    std::size_t i = std::upper_bound(time.begin(), time.end(), from) - time.begin();
    for (; i < time.size() && time[i] < to; ++i) {
        area += 0.5 * (v + signal.value[i]) * (time[i] - t);
        t = time[i];
        v = signal.value[i];
    }
    area += 0.5 * (v + value_at(signal, to)) * (to - t);
    return area / (to - from);
}

Walk judge_walk(int start, const std::vector<Update>& updates, int target, int tolerance, std::size_t min_updates)
{
    if (tolerance < 0)
        throw Error("tolerance must not be negative");
    Walk walk;
    int code = start;
    for (std::size_t k = 0; k < updates.size(); ++k) {
        int next = updates[k].code;
        if (std::abs(next - code) > 1)
            throw Error("update " + std::to_string(k + 1) + " jumps from code " + std::to_string(code) + " to " +
                        std::to_string(next) + ", the counter steps by one");
        Step step{code, next, std::abs(code - target) > tolerance, std::abs(next - target) < std::abs(code - target)};
        if (step.judged) {
            ++walk.judged;
            if (!step.toward) {
                ++walk.away;
                if (walk.reason.empty())
                    walk.reason = "update " + std::to_string(k + 1) + " goes from code " + std::to_string(code) +
                                  " to " + std::to_string(next) + ", not toward " + std::to_string(target);
            }
        }
        walk.steps.push_back(step);
        code = next;
    }
    if (updates.size() < min_updates && walk.reason.empty())
        walk.reason = "only " + std::to_string(updates.size()) + " counter updates, " + std::to_string(min_updates) +
                      " needed";
    return walk;
}

Differential pump_differential(const Signal& differential, const std::vector<Update>& updates, double period,
                               double strobe_lead)
{
    if (!(period > 0) || !(strobe_lead >= 0))
        throw Error("period must be positive and the strobe lead not negative");
    if (updates.empty())
        throw Error("no counter update");
    Differential result;
    for (const Update& update : updates) {
        double strobe = update.time - strobe_lead;
        result.at_strobes.push_back(average(differential, strobe - 2 * period, strobe));
    }
    double end = differential.time.back();
    result.at_end = average(differential, end - 2 * period, end);
    return result;
}

namespace {

void check_sweep(const std::vector<int>& codes, const std::vector<double>& high_times)
{
    if (codes.size() != high_times.size())
        throw Error(std::to_string(codes.size()) + " codes for " + std::to_string(high_times.size()) +
                    " high times");
    if (codes.size() < 2)
        throw Error("a code sweep needs at least two codes");
    for (std::size_t i = 1; i < codes.size(); ++i)
        if (codes[i] <= codes[i - 1])
            throw Error("codes must increase");

    if (!(high_times.back() != high_times.front()))
        throw Error("high time does not move between codes " + std::to_string(codes.front()) + " and " +
                    std::to_string(codes.back()));
}

}

// the input of a case has its high time moved by duty * period against the sweep's
double target_high_time(double sweep_period, double sweep_duty, double period, double duty)
{
    if (!(sweep_period > 0) || !(period > 0))
        throw Error("periods must be positive");
    if (!(duty > 0 && duty < 1) || !(sweep_duty > 0 && sweep_duty < 1))
        throw Error("an input duty is not between 0 and 1");
    return 0.5 * period - duty * period + sweep_duty * sweep_period;
}

int settled_code(const std::vector<int>& codes, const std::vector<double>& high_times, double target)
{
    check_sweep(codes, high_times);
    bool rising = high_times.back() > high_times.front();
    auto below = [&](double value) { return rising ? value < target : value > target; };

    // the first pair of codes that brackets the target, so that a kink at the far end does not matter
    for (std::size_t i = 1; i < codes.size(); ++i)
        if (below(high_times[i - 1]) != below(high_times[i])) {
            double fraction = (target - high_times[i - 1]) / (high_times[i] - high_times[i - 1]);
            return static_cast<int>(std::lround(codes[i - 1] + fraction * (codes[i] - codes[i - 1])));
        }

    // a target beyond the swept range takes the end code on its side
    return below(high_times.front()) ? codes.back() : codes.front();
}

bool monotonic(const std::vector<double>& values)
{
    bool rising = true, falling = true;
    for (std::size_t i = 1; i < values.size(); ++i) {
        rising = rising && values[i] > values[i - 1];
        falling = falling && values[i] < values[i - 1];
    }
    return rising || falling;
}

DutyRange worst(const std::vector<DutyRange>& cases)
{
    if (cases.empty())
        throw Error("no cases");
    DutyRange result = cases.front();
    double weighted = 0;
    result.periods = 0;
    for (const DutyRange& range : cases) {
        result.low = std::min(result.low, range.low);
        result.high = std::max(result.high, range.high);
        weighted += range.average * static_cast<double>(range.periods);
        result.periods += range.periods;
    }
    result.average = result.periods ? weighted / static_cast<double>(result.periods) : 0;
    return result;
}

std::map<std::string, Subcircuit> read_subcircuits(const std::vector<std::string>& paths)
{
    std::map<std::string, Subcircuit> library;
    for (const std::string& path : paths) {
        Subcircuit* open = nullptr;
        std::string open_name;
        for (const auto& [where, line] : logical_lines(path)) {
            std::vector<std::string> words = split(line);
            const std::string& first = words.front();
            if (first == ".subckt") {
                if (open)
                    throw Error(where + ": .subckt inside " + open_name);
                if (words.size() < 2)
                    throw Error(where + ": .subckt without a name");
                open_name = words[1];
                if (library.count(open_name))
                    throw Error(where + ": " + open_name + " defined twice");
                open = &library[open_name];
            } else if (first == ".ends") {
                if (!open)
                    throw Error(where + ": .ends outside a subcircuit");
                open = nullptr;
            } else if (open && first[0] == 'n') {
                // a fin count that is not a plain number fails only if an offset is asked for that device
                int fins = 0;
                for (const std::string& word : words)
                    if (word.compare(0, 5, "nfin=") == 0) {
                        char* end = nullptr;
                        long value = std::strtol(word.c_str() + 5, &end, 10);
                        fins = (*end == '\0' && value > 0 && value < 10000) ? static_cast<int>(value) : 0;
                    }
                open->devices.push_back(first);
                open->fins.push_back(fins);
            } else if (open && first[0] == 'x') {
                std::string model;
                for (std::size_t i = words.size(); i-- > 1;)
                    if (words[i].find('=') == std::string::npos && words[i] != "params:") {
                        model = words[i];
                        break;
                    }
                if (model.empty())
                    throw Error(where + ": instance " + first + " names no subcircuit");
                open->instances.push_back({first, model});
            }
        }
        if (open)
            throw Error(path + ": " + open_name + " has no .ends");
    }
    return library;
}

std::vector<Device> devices_below(const std::map<std::string, Subcircuit>& library, const std::string& instance,
                                  const std::string& subcircuit)
{
    auto found = library.find(lower(subcircuit));
    if (found == library.end())
        throw Error("no subcircuit " + subcircuit);
    if (instance.size() > 400)
        throw Error("instance path " + instance + " is too deep, is a subcircuit recursive?");
    std::vector<Device> devices;
    const Subcircuit& body = found->second;
    for (std::size_t i = 0; i < body.devices.size(); ++i) {
        if (body.fins[i] < 1)
            throw Error("device " + body.devices[i] + " in " + subcircuit + " has no fin count");
        devices.push_back({lower(instance) + "." + body.devices[i], body.fins[i]});
    }
    for (const auto& [name, model] : body.instances) {
        std::vector<Device> inner = devices_below(library, lower(instance) + "." + name, model);
        devices.insert(devices.end(), inner.begin(), inner.end());
    }
    return devices;
}

Gauss::Gauss(std::uint64_t seed) : state_(seed) {}

// splitmix64, so that a seed draws the same offsets on every host and library
std::uint64_t Gauss::uniform_bits()
{
    std::uint64_t z = (state_ += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

double Gauss::next()
{
    if (spare_ready_) {
        spare_ready_ = false;
        return spare_;
    }
    const double pi = 3.14159265358979323846;
    double u1 = (static_cast<double>(uniform_bits() >> 11) + 0.5) * 0x1.0p-53;
    double u2 = (static_cast<double>(uniform_bits() >> 11) + 0.5) * 0x1.0p-53;
    double radius = std::sqrt(-2 * std::log(u1));
    spare_ = radius * std::sin(2 * pi * u2);
    spare_ready_ = true;
    return radius * std::cos(2 * pi * u2);
}

std::string mismatch_commands(const std::vector<Device>& devices, std::uint64_t seed, double sigma_one_fin)
{
    if (devices.empty())
        throw Error("no devices to offset");
    if (!(sigma_one_fin > 0))
        throw Error("sigma must be positive");
    Gauss gauss(seed);
    std::ostringstream text;
    text << "* threshold offsets, seed " << seed << ", sigma " << format(sigma_one_fin) << " V / sqrt(nfin)\n";
    char value[32];
    for (const Device& device : devices) {
        std::snprintf(value, sizeof value, "%.6e", sigma_one_fin / std::sqrt(device.fins) * gauss.next());
        text << "alter @n." << device.path << "[delvtrand] = " << value << "\n";
    }
    return text.str();
}

}
