#pragma once

#include "mna/stamps.h"

#include <vector>

namespace windowfit::measure {

// an RC ladder driven through its first resistor by a ramp from 0 V to
// swing over ramp seconds, every node with the same C to ground
struct Ladder {
    int sections = 1;
    double resistance = 1e3;
    double capacitance = 10e-15;
    double swing = 1.8;
    double ramp = 50e-12;
};

double ladder_input(const Ladder& ladder, double time);

// node voltages at every multiple of step up to steps, from the exact
// recursion of the integration method on the nodal equations of the ladder,
// solved by tridiagonal elimination; row 0 is the rest state at time zero
std::vector<std::vector<double>> ladder_recursion(const Ladder& ladder, mna::Integration method, double step,
                                                  int steps);

}
