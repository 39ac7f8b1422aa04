#include "params.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>

namespace model {

namespace {

bool parse_number(const std::string& text, double& value)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

}

void Params::read(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");

    // ngspice may append its own fields to a measure (targ=, trig=), and nothing else may follow
    static const std::regex figure_line(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)(.*)$)");
    static const std::regex measure_tail(R"((\s+[a-z]+=\s*\S+)*\s*)");

    std::string line;
    int number = 0;
    int found = 0;
    while (std::getline(input, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::smatch match;
        if (!std::regex_match(line, match, figure_line))
            continue;
        std::string where = path + ":" + std::to_string(number);
        double value = 0;
        if (!parse_number(match[2], value))
            throw Error(where + ": " + match[1].str() + " = '" + match[2].str() + "' is not a number");
        if (!std::regex_match(match[3].str(), measure_tail))
            throw Error(where + ": " + match[1].str() + " has trailing text '" + match[3].str() + "'");
        set(match[1], value, where);
        ++found;
    }
    if (found == 0)
        throw Error(path + ": no name = value lines");
}

void Params::set(const std::string& name, double value, const std::string& where)
{
    Entry& entry = values[name];
    entry.seen.push_back(value);
    entry.where.push_back(where);
}

const Params::Entry& Params::find(const std::string& name) const
{
    auto found = values.find(name);
    if (found == values.end())
        throw Error("parameter " + name + " missing from the block figures");
    return found->second;
}

double Params::get(const std::string& name) const
{
    const Entry& entry = find(name);
    for (std::size_t i = 1; i < entry.seen.size(); ++i)
        if (entry.seen[i] != entry.seen[0])
            throw Error("parameter " + name + " printed twice with different values (" + entry.where[0] + ", " +
                        entry.where[i] + ")");
    return entry.seen[0];
}

double Params::largest(const std::string& name) const
{
    const Entry& entry = find(name);
    return *std::max_element(entry.seen.begin(), entry.seen.end());
}

Params read_params(const std::vector<std::string>& paths)
{
    if (paths.empty())
        throw Error("no parameter files given");
    Params params;
    for (const auto& path : paths)
        params.read(path);
    return params;
}

}
