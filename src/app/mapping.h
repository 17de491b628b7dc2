#pragma once

#include <string>
#include <vector>

namespace windowfit::app {

// yosys maps DESIGN onto the cells of LIBERTY; every mapped cell must be one
// of the library's, each cell function must match the kit's, and the mapped
// netlist must be proven equivalent to the design under the kit's functions
int command_map(const std::vector<std::string>& arguments);

}
