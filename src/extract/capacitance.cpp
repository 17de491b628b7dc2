#include "extract/capacitance.h"

#include "device/interpolate.h"

#include <cmath>
#include <stdexcept>

namespace windowfit::extract {

double gate_capacitance(const device::Table& table, double supply)
{
    if (!(supply > 0))
        throw std::invalid_argument("gate capacitance needs a positive supply");

    // the p-channel table is already turned, so both polarities sweep vgs
    // from 0 to the supply with drain, source and body at one potential
    auto charge = [&](double gate) {
        device::Evaluation intrinsic =
            device::evaluate(table, gate, 0, 0, false, device::gate_charge, device::Quantity(device::gate_charge + 1));
        if (intrinsic.outside)
            throw std::invalid_argument("gate capacitance of " + table.geometry + ": bias beyond the table");
        double total = intrinsic.value[device::gate_charge];
        for (const auto* overlap : {&table.gate_source_overlap, &table.gate_drain_overlap, &table.gate_body_overlap})
            total += device::interpolate(table.overlap, *overlap, gate).value;
        return total;
    };
    return std::abs(charge(supply) - charge(0)) / supply;
}

}
