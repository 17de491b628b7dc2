#pragma once

#include "tran/measure.h"

#include <map>
#include <string>
#include <vector>

namespace windowfit::measure {

// a crossing error is allowed a share of the reference value or a floor,
// whichever is larger
struct CrossingBound {
    double share;
    double floor;
};

// the specification's bound on delays and slews against ngspice
constexpr CrossingBound crossing_gate{0.05, 2e-12};
// the solver's design target, which leaves the rest to table interpolation
constexpr CrossingBound crossing_target{0.0375, 1.5e-12};

// error as a share of the bound: 1 is exactly at the bound
double bound_share(double value, double reference, const CrossingBound& bound);

struct CrossingError {
    std::string name;
    double windowfit;
    double ngspice;
    double gate_share;
    double target_share;
};

// every measurement of windowfit against ngspice's value of the same name;
// a name that ngspice did not print is an error naming the label
std::vector<CrossingError> compare_crossings(const std::vector<tran::MeasuredValue>& windowfit,
                                             const std::map<std::string, double>& ngspice, const std::string& label);

// the row with the largest gate share, the first of equal ones; an empty
// list is an error
const CrossingError& worst_crossing(const std::vector<CrossingError>& errors);

// the project's own bound on a voltage peak past a rail: a share of
// ngspice's excursion beyond that rail, or a floor in volts, whichever is
// larger
struct PeakBound {
    double share;
    double floor;
};

constexpr PeakBound peak_gate{0.05, 0.01};

struct PeakError {
    std::string name;
    double windowfit;
    double ngspice;
    double rail;
    double share;
};

// a peak or trough of windowfit against ngspice's, as a share of the bound
// on ngspice's excursion past rail; a value that is not finite is an error
// naming the label and the measurement
PeakError compare_peak(const std::string& name, double windowfit, double ngspice, double rail,
                       const std::string& label);

// the row with the largest share, the first of equal ones; an empty list is
// an error
const PeakError& worst_peak(const std::vector<PeakError>& errors);

}
