#pragma once

#include "mna/circuit.h"

#include <array>
#include <string>
#include <vector>

namespace windowfit::device {

// a uniform axis: count points from start, step apart
struct Axis {
    double start = 0;
    double step = 0;
    int count = 0;

    double at(int index) const { return start + step * index; }
    double end() const { return at(count - 1); }
};

// quantities of the bias table; currents flow from the node into the
// terminal, charges are the terminal's own (signs as for an n-channel device
// with the p-channel's already turned), junction charge excluded. Below
// vds = 0 the drain charge is ngspice's qd, which belongs to the channel's
// drain, the netlist source; evaluate() reads the netlist drain's own there
// with DrainCharge::of_terminal
enum Quantity { drain_current, gate_current, body_current, gate_charge, drain_charge, body_charge, quantity_count };

// tables of one geometry at one corner, in amperes and coulombs for a
// multiplier of one
struct Table {
    std::string geometry;
    int polarity = 1;

    // bias axes in volts, drain-source fastest:
    // values[quantity][(body_index * vgs.count + gate_index) * vds.count + drain_index]
    Axis vbs;
    Axis vgs;
    Axis vds;
    std::array<std::vector<float>, quantity_count> values;

    // junction charge held on the body side against the junction's own
    // voltage (body-drain, body-source), and overlap charge held on the gate
    // against its own voltage (gate-source, gate-drain, gate-body), all zero
    // at zero volts; ngspice's qg, qd and qb leave both out
    Axis junction;
    std::vector<float> drain_junction_charge;
    std::vector<float> source_junction_charge;
    Axis overlap;
    std::vector<float> gate_source_overlap;
    std::vector<float> gate_drain_overlap;
    std::vector<float> gate_body_overlap;
};

// one table lookup, with the partial derivatives against vgs, vds and vbs
struct Evaluation {
    std::array<double, quantity_count> value{};
    std::array<std::array<double, 3>, quantity_count> gradient{};
    double drain_junction_charge = 0;
    double drain_junction_capacitance = 0;  // d/dvbd
    double source_junction_charge = 0;
    double source_junction_capacitance = 0;  // d/dvbs
    bool outside = false;                     // any axis beyond its grid
};

}
