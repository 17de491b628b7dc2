#pragma once

#include <filesystem>

namespace windowfit::ngspice {

// "Transient analysis time = S" that ngspice prints with .options acct; a
// log without exactly one such line, or an unreadable value, is an error
double transient_seconds(const std::filesystem::path& log);

// "Total analysis time (seconds) = S", the operating point and the
// transient together, read the same way
double analysis_seconds(const std::filesystem::path& log);

}
