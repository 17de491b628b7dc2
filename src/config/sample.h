#pragma once

#include "liberty/library.h"

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace windowfit::config {

// side levels are pin = true for high
struct SampleArc {
    std::string from;
    std::string to;
    std::string sense;
    std::string type = "combinational";
    std::string data;
    std::map<std::string, bool> side;
};

struct SampleCell {
    std::string name;
    std::vector<std::string> inputs;
    std::vector<std::pair<std::string, std::string>> outputs;  // name, function
    std::string clock;
    std::optional<liberty::FlipFlop> flip_flop;
    std::vector<SampleArc> arcs;
    std::map<std::string, bool> slave;
    std::map<std::string, std::map<std::string, bool>> capacitance_side;
};

// the sample library: its cells, arcs and corners and where it is written
struct Sample {
    std::string file;
    std::string name;
    std::vector<std::string> corners;
    std::string output;
    std::vector<SampleCell> cells;
};

// every problem names the file and the line
Sample read_sample(const std::string& file);

}
