#pragma once

#include <cstdint>
#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Signal {
    std::string name;
    std::vector<double> time;
    std::vector<double> value;
};

struct Window {
    double from;
    double to;
};

enum class Edge { Rise, Fall };

class Table {
public:
    Table(std::string source, std::vector<std::string> names, std::vector<std::vector<double>> columns);

    static Table read(const std::string& path);
    static Table parse(std::istream& input, const std::string& source);

    const std::vector<std::string>& names() const { return names_; }
    const std::vector<double>& time() const { return columns_.front(); }
    Signal signal(const std::string& name) const;

private:
    std::size_t column(const std::string& name) const;

    std::string source_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

Signal difference(const Signal& a, const Signal& b);
double value_at(const Signal& signal, double t);

std::vector<double> crossings(const Signal& signal, double level, Edge edge, double t_from, double t_to);

std::vector<double> duty(const Signal& signal, double level, double t_from, double t_to);
double minimum(const std::vector<double>& values);
double maximum(const std::vector<double>& values);
double mean(const std::vector<double>& values);

double mean_period(const Signal& signal, double level, double t_from, double t_to);
double period_ratio(const Signal& a, const Signal& b, double level, double t_from, double t_to);

struct PhaseError {
    std::vector<double> windows;
    double mean;
};

double phase_error(const Signal& ref, double ref_level, const Signal& out, double out_level, Window window);
PhaseError phase_error(const Signal& ref, double ref_level, const Signal& out, double out_level,
                       const std::vector<Window>& windows);

std::uint64_t bus_value(const Table& table, const std::string& prefix, int width, double t, double level,
                        double vdd);

double settle_time(const Signal& signal, double level, double t_from, double t_to);

}
