#pragma once

#include "mna/circuit.h"

namespace windowfit::tran {

// ngspice-45's physical constants (CODATA 2014) at its default 27 C, so that
// both simulators put a diode at the same voltage to the last digit
constexpr double boltzmann = 1.38064852e-23;
constexpr double electron_charge = 1.6021766208e-19;
constexpr double default_temperature = 300.15;
constexpr double thermal_voltage = boltzmann * default_temperature / electron_charge;

// the conductance ngspice puts across every junction
constexpr double junction_gmin = 1e-12;

struct DiodeState {
    double current;
    double conductance;
};

// current from anode to cathode and its derivative, with ngspice's cubic
// reverse characteristic below -3 n Vt
DiodeState diode_state(const mna::DiodeModel& model, double voltage);

}
