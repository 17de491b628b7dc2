#pragma once

#include "mna/circuit.h"

#include <boost/json.hpp>

#include <map>
#include <string>
#include <vector>

namespace windowfit::measure {

// worst differences in fV and fA, because two double solves of a linear deck
// agree to rounding and coarser units would print long exponents
struct DcErrors {
    double voltage_fv = 0;
    double current_fa = 0;

    // an unknown named v(...) is a node voltage, any other a source current
    void add(const std::string& unknown, double difference);
    void widen(const DcErrors& other);
};

struct DcComparison {
    DcErrors errors;
    boost::json::object record;
};

// every unknown of the solution must be in the reference
DcComparison compare_dc(const std::vector<std::string>& names, const std::vector<double>& values,
                        const std::map<std::string, double>& reference, const std::string& label);

// exact values per deck stem, written as fractions ("24/5")
struct HandValues {
    struct Value {
        mna::Rational value;
        int line;
    };
    std::string file;
    std::map<std::string, std::map<std::string, Value>> decks;
    std::map<std::string, int> deck_lines;
};

HandValues read_hand_values(const std::string& path);

DcErrors compare_hand(const std::vector<std::string>& names, const std::vector<double>& values,
                      const std::map<std::string, HandValues::Value>& expected, const std::string& file);

}
