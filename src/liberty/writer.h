#pragma once

#include "liberty/library.h"

#include <stdexcept>
#include <string>

namespace windowfit::liberty {

// a library that cannot be written; cell, pin and arc are empty where the
// fault lies above them, and table names the table, attribute or group
class WriteError : public std::runtime_error {
public:
    WriteError(const std::string& cell, const std::string& pin, const std::string& arc, const std::string& table,
               const std::string& message);
    std::string cell;
    std::string pin;
    std::string arc;
    std::string table;
};

// ten significant digits, independent of the locale, so a value read back
// is within 5e-10 of the original and equal inputs give equal text;
// throws std::invalid_argument for a value that is not finite
std::string format_number(double value);

// the same library always gives the same bytes
std::string write_library(const Library& library);

}
