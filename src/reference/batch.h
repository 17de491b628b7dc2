#pragma once

#include "mna/circuit.h"

#include <filesystem>
#include <map>
#include <string>

namespace windowfit::reference {

struct OperatingPoint {
    // ngspice's own names: v(node) and i(vname)
    std::map<std::string, double> values;
};

// one batch ngspice run on one thread in its own folder; the circuit is
// linted first and a circuit with a topology finding is never sent
OperatingPoint run_operating_point(const mna::Circuit& circuit, const std::filesystem::path& run_folder);

// ngspice's ascii raw file of an operating point
OperatingPoint read_ascii_raw(const std::filesystem::path& raw_file);

}
