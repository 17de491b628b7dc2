#pragma once

#include "device/table.h"

#include <array>
#include <vector>

namespace windowfit::device {

// monotone cubic hermite with fritsch-butland slopes on a uniform axis,
// continued linearly beyond each end with the end value and end slope; a
// two-point axis is linear
struct Hermite1 {
    double value = 0;
    double slope = 0;
    bool outside = false;  // beyond the grid
};

// gradient against the coordinates in the order they are passed
struct Hermite2 {
    double value = 0;
    std::array<double, 2> gradient{};
    bool outside = false;  // any coordinate beyond its grid
};

struct Hermite3 {
    double value = 0;
    std::array<double, 3> gradient{};
    bool outside = false;
};

// values are row-major with the last axis fastest; the nested interpolation
// runs along the fastest axis first, and the gradient is the exact
// derivative of the result, limited slopes included; a bad axis, an array
// of the wrong size or a coordinate that is not finite throws
// std::invalid_argument
Hermite1 interpolate(const Axis& axis, const std::vector<float>& values, double at);
Hermite2 interpolate(const Axis& slow, const Axis& fast, const std::vector<float>& values, double slow_at,
                     double fast_at);
Hermite3 interpolate(const Axis& slowest, const Axis& middle, const Axis& fastest, const std::vector<float>& values,
                     double slowest_at, double middle_at, double fastest_at);

// axes of two or more points with a positive step, and arrays sized to them;
// throws std::invalid_argument naming the geometry and the axis or array
void check_table(const Table& table);

// whose drain charge a reading gives on the reverse half of the vds axis
// (polarity * vds < 0). There the sweep has stored ngspice's qd, which is the
// charge of the channel's drain and so that of the netlist source; of_terminal
// reads the netlist drain's own charge, the stored -(qg + qd + qb), at every
// node of that half, which keeps the interpolant smooth across vds = 0.
enum class DrainCharge { as_swept, of_terminal };

// every quantity of the bias table at (vgs, vds, vbs) with its gradient, and
// the junction charges at vbd = vbs - vds and at vbs. With body_tied, vbs is
// taken as zero: only the vbs = 0 slab is read when 0 is a grid point of
// vbs, and the vbs gradient is left at zero. Only the quantities from first
// up to end are read; the others stay zero.
Evaluation evaluate(const Table& table, double vgs, double vds, double vbs, bool body_tied = false,
                    Quantity first = drain_current, Quantity end = quantity_count,
                    DrainCharge drain_charge_of = DrainCharge::as_swept);

}
