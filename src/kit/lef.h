#pragma once

#include <filesystem>
#include <string>

namespace windowfit::kit {

// SIZE w BY h of the MACRO named macro, in square micrometres; a missing
// file, a missing MACRO or SIZE and an unreadable SIZE are errors naming
// the file (and the line of the SIZE)
double lef_area(const std::filesystem::path& lef, const std::string& macro);

}
