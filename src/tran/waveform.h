#pragma once

#include "mna/circuit.h"

#include <vector>

namespace windowfit::tran {

// run-wide values that stand in for pulse parameters left out or given as
// zero, as ngspice reads them: tr and tf take the print step, pw and per the
// stop time
struct PulseDefaults {
    double step = 0;
    double stop = 0;
};

double source_value(const mna::Waveform& waveform, double time, const PulseDefaults& defaults);

// every corner of the waveform in (0, stop], sorted
std::vector<double> breakpoints(const mna::Waveform& waveform, const PulseDefaults& defaults);

}
