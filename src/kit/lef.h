#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace windowfit::kit {

// SIZE w BY h of the MACRO named macro, in square micrometres; a missing
// file, a missing MACRO or SIZE and an unreadable SIZE are errors naming
// the file (and the line of the SIZE)
double lef_area(const std::filesystem::path& lef, const std::string& macro);

struct LefPin {
    std::string name;       // lower-cased, as the SPICE reader gives nodes
    std::string direction;  // input, output or inout, lower-cased
    int line = 0;
};

// the PIN groups of the MACRO named macro that state a DIRECTION, in file
// order; a missing file or MACRO, a PIN without a name and a DIRECTION
// without a word are errors naming the file (and the line)
std::vector<LefPin> lef_pins(const std::filesystem::path& lef, const std::string& macro);

}
