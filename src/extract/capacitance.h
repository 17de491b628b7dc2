#pragma once

#include "device/table.h"

namespace windowfit::extract {

// gate charge over swing of a transistor whose drain, source and body sit at
// the rail of its polarity while the gate moves across the supply, overlap
// charge included, for a multiplier of one
double gate_capacitance(const device::Table& table, double supply);

}
