#pragma once

#include "wave.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>

#include <sys/wait.h>

namespace check {

inline int passed = 0;
inline int failed = 0;

inline void that(bool condition, const std::string& name, const std::string& detail = "")
{
    if (condition) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << '\n';
}

inline void near(double value, double expected, double tolerance, const std::string& name)
{
    std::ostringstream detail;
    detail.precision(9);
    detail << "got " << value << ", expected " << expected << " within " << tolerance;
    that(std::fabs(value - expected) <= tolerance, name, detail.str());
}

inline void fails(const std::function<void()>& body, const std::string& name)
{
    try {
        body();
    } catch (const meas::Error&) {
        ++passed;
        return;
    } catch (const std::exception& error) {
        that(false, name, std::string("wrong exception: ") + error.what());
        return;
    }
    that(false, name, "no error");
}

inline void runs(const std::function<void()>& body, const std::string& name)
{
    try {
        body();
    } catch (const std::exception& error) {
        that(false, name, std::string("unexpected error: ") + error.what());
    }
}

inline int summary()
{
    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed > 0 ? 1 : 0;
}

// a measurement program run from the shell: its exit status, what it printed, and each name = value line of that
struct Result {
    int status;
    std::string output;
    std::map<std::string, double> values;
};

inline Result run(const std::string& program, const std::string& arguments, bool merge_stderr = false)
{
    Result result{-1, "", {}};
    std::string command = "'" + program + "' " + arguments + (merge_stderr ? " 2>&1" : " 2>/dev/null");
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return result;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe))
        result.output += buffer;
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::istringstream lines(result.output);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream fields(line);
        std::string name, equals;
        double value = 0;
        if (fields >> name >> equals >> value && equals == "=")
            result.values[name] = value;
    }
    return result;
}

// a figure of a run, NaN where it printed none
inline double value_of(const Result& result, const std::string& name)
{
    auto found = result.values.find(name);
    return found == result.values.end() ? NAN : found->second;
}

}
