#pragma once
// The command line of the measurement programs: PROGRAM MODE [FILE...] [--key value ...]
// An option's value is read once and checked: a missing option, one given twice where one is read, a value that
// is not a number or not whole, and a wrong count of files each throw meas::Error.

#include "wave.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <string>
#include <vector>

namespace meas {

// a whole string as a finite number, for option KEY
inline double number_of(const std::string& key, const std::string& text)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Error("--" + key + ": '" + text + "' is not a number");
    return value;
}

struct Arguments {
    std::vector<std::string> positional;
    std::multimap<std::string, std::string> options;

    bool has(const std::string& key) const { return options.count(key) != 0; }

    const std::string& text(const std::string& key) const
    {
        if (options.count(key) != 1)
            throw Error("--" + key + (options.count(key) ? " given more than once" : " missing"));
        return options.find(key)->second;
    }

    std::string text(const std::string& key, const std::string& otherwise) const
    {
        return has(key) ? text(key) : otherwise;
    }

    std::vector<std::string> all(const std::string& key) const
    {
        std::vector<std::string> values;
        for (auto [at, end] = options.equal_range(key); at != end; ++at)
            values.push_back(at->second);
        if (values.empty())
            throw Error("--" + key + " missing");
        return values;
    }

    double number(const std::string& key) const { return number_of(key, text(key)); }

    int whole(const std::string& key) const
    {
        double value = number(key);
        if (value != std::floor(value))
            throw Error("--" + key + " must be a whole number");
        return static_cast<int>(value);
    }
};

// words from argv[2] on: --key value pairs and the files, exactly POSITIONALS of them or, with AT_LEAST, that many
// or more
inline Arguments parse(int argc, char** argv, std::size_t positionals, bool at_least = false)
{
    Arguments arguments;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.size() > 2 && word.compare(0, 2, "--") == 0) {
            if (i + 1 >= argc)
                throw Error(word + " needs a value");
            arguments.options.insert({word.substr(2), argv[++i]});
        } else {
            arguments.positional.push_back(word);
        }
    }
    std::size_t got = arguments.positional.size();
    if (at_least ? got < positionals : got != positionals)
        throw Error("expected " + std::string(at_least ? "at least " : "") + std::to_string(positionals) +
                    " file arguments, got " + std::to_string(got));
    return arguments;
}

inline void print(const std::string& name, double value)
{
    std::printf("%s = %.9g\n", name.c_str(), value);
}

} // namespace meas
