#pragma once

#include "params.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>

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
    } catch (const model::Error&) {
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

}
