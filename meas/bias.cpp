#include "bias.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>

namespace meas {

namespace {

double current(const std::string& word, const std::string& where)
{
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Error(where + ": '" + word + "' is not a current");
    if (!(value > 0))
        throw Error(where + ": current " + word + " is not positive");
    return value;
}

BiasCurrents currents(const std::vector<std::string>& words, std::size_t first, const std::string& where)
{
    return {current(words[first], where), current(words[first + 1], where)};
}

double relative_pct(double value, double nominal)
{
    return 100 * (value / nominal - 1);
}

}

BiasLog read_bias_log(std::istream& input, const std::string& source)
{
    BiasLog log;
    std::set<long> seen;
    std::set<std::string> shifted;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::istringstream stream(line);
        std::vector<std::string> words;
        for (std::string word; stream >> word;)
            words.push_back(word);
        if (words.empty())
            continue;
        std::string where = source + ":" + std::to_string(number);
        const std::string& key = words[0];
        if (key == "bias_nominal") {
            if (words.size() != 3)
                throw Error(where + ": bias_nominal needs two currents");
            if (log.has_nominal)
                throw Error(where + ": second bias_nominal line");
            log.nominal = currents(words, 1, where);
            log.has_nominal = true;
        } else if (key == "bias_seed") {
            if (words.size() != 4)
                throw Error(where + ": bias_seed needs a seed and two currents");
            char* end = nullptr;
            long seed = std::strtol(words[1].c_str(), &end, 10);
            if (*end != '\0' || seed < 1)
                throw Error(where + ": '" + words[1] + "' is not a seed");
            if (!seen.insert(seed).second)
                throw Error(where + ": seed " + words[1] + " given twice");
            log.seeds.push_back({seed, currents(words, 2, where)});
        } else if (key == "bias_shift") {
            if (words.size() != 4)
                throw Error(where + ": bias_shift needs a device and two currents");
            if (!shifted.insert(words[1]).second)
                throw Error(where + ": device " + words[1] + " shifted twice");
            log.shifts.push_back({words[1], currents(words, 2, where)});
        }
    }
    if (!log.has_nominal)
        throw Error(source + ": no bias_nominal line");
    return log;
}

Spread spread(const BiasLog& log, bool pbias)
{
    if (log.seeds.size() < 2)
        throw Error("a spread needs two seeds or more, got " + std::to_string(log.seeds.size()));
    double nominal = pbias ? log.nominal.pbias : log.nominal.nbias;
    std::vector<double> offsets;
    for (const BiasSeed& seed : log.seeds)
        offsets.push_back(relative_pct(pbias ? seed.current.pbias : seed.current.nbias, nominal));
    double sum = 0;
    for (double offset : offsets)
        sum += offset;
    double mean = sum / static_cast<double>(offsets.size());
    double squares = 0;
    for (double offset : offsets)
        squares += (offset - mean) * (offset - mean);
    Spread result{mean, std::sqrt(squares / static_cast<double>(offsets.size() - 1)), 0, 0};
    for (std::size_t k = 0; k < offsets.size(); ++k)
        if (std::fabs(offsets[k]) > std::fabs(result.worst_pct) || k == 0) {
            result.worst_pct = offsets[k];
            result.worst_seed = log.seeds[k].seed;
        }
    return result;
}

std::string device_group(const std::string& device)
{
    std::string name = device.substr(device.rfind('.') == std::string::npos ? 0 : device.rfind('.') + 1);
    std::size_t underscore = name.rfind('_');
    if (underscore != std::string::npos && underscore + 1 < name.size() &&
        std::all_of(name.begin() + static_cast<long>(underscore) + 1, name.end(),
                    [](char c) { return c >= '0' && c <= '9'; }))
        name.erase(underscore);
    return name;
}

std::vector<GroupShift> group_shifts(const BiasLog& log)
{
    if (log.shifts.empty())
        throw Error("no bias_shift lines");
    std::vector<GroupShift> groups;
    std::map<std::string, std::size_t> index;
    GroupShift total{"total", 0, 0, 0};
    for (const BiasShift& shift : log.shifts) {
        std::string group = device_group(shift.device);
        if (!index.count(group)) {
            index[group] = groups.size();
            groups.push_back({group, 0, 0, 0});
        }
        GroupShift& entry = groups[index[group]];
        double nbias = relative_pct(shift.current.nbias, log.nominal.nbias);
        double pbias = relative_pct(shift.current.pbias, log.nominal.pbias);
        entry.devices += 1;
        entry.nbias_pct += nbias * nbias;
        entry.pbias_pct += pbias * pbias;
        total.devices += 1;
        total.nbias_pct += nbias * nbias;
        total.pbias_pct += pbias * pbias;
    }
    groups.push_back(total);
    for (GroupShift& entry : groups) {
        entry.nbias_pct = std::sqrt(entry.nbias_pct);
        entry.pbias_pct = std::sqrt(entry.pbias_pct);
    }
    return groups;
}

std::vector<UnitOffset> unit_offsets(const std::vector<Device>& devices, double sigma_one_fin)
{
    if (devices.empty())
        throw Error("no devices to offset");
    if (!(sigma_one_fin > 0))
        throw Error("sigma must be positive");
    std::vector<UnitOffset> offsets;
    for (const Device& device : devices)
        offsets.push_back({device.path, sigma_one_fin / std::sqrt(device.fins)});
    return offsets;
}

}
