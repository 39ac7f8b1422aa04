#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// figures printed by the block decks, in the units they print
class Params {
public:
    void read(const std::string& path);
    void set(const std::string& name, double value, const std::string& where = "set");

    double get(const std::string& name) const;
    double largest(const std::string& name) const;
    bool has(const std::string& name) const { return values.count(name) != 0; }

private:
    struct Entry {
        std::vector<double> seen;
        std::vector<std::string> where;
    };
    std::map<std::string, Entry> values;

    const Entry& find(const std::string& name) const;
};

Params read_params(const std::vector<std::string>& paths);

}
