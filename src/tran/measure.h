#pragma once

#include "spice/reader.h"
#include "tran/engine.h"

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace windowfit::tran {

// time of the count-th crossing of level on the given edge, interpolated
// linearly between accepted points at or after start; none when there is no
// such crossing. A sample at the level counts as above it, as in ngspice, so
// a waveform that touches the level and turns back rises and falls there. A
// crossing between two samples both at the level throws std::domain_error.
std::optional<double> crossing_time(const std::vector<double>& times, const std::vector<double>& values, double level,
                                    spice::Edge edge, int count, double start = 0);

// crossings of the level on the edge at or after start
int crossing_count(const std::vector<double>& times, const std::vector<double>& values, double level, spice::Edge edge,
                   double start = 0);

struct MeasuredValue {
    std::string name;
    double value;
};

// a crossing that never happens, named by its measurement
class MeasurementError : public std::runtime_error {
public:
    MeasurementError(std::string measurement, const std::string& message);
    std::string measurement;
};

// every .meas of the deck, in deck order, in seconds, or in volts for max
// and min, which are taken over every accepted point
std::vector<MeasuredValue> measure(const spice::Deck& deck, const Result& result);

}
