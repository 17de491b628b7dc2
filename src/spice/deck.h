#pragma once

#include "mna/circuit.h"

#include <string>

namespace windowfit::spice {

// ngspice deck of the circuit: title, one card per element with values and
// source waveforms as %.17g doubles, a transistor as an x card on its kit
// family (an element name that does not start with x gains one), one .model
// line per diode model, analysis_lines verbatim, then .end; read_spice_text
// reads it back
std::string write_deck(const mna::Circuit& circuit, const std::string& analysis_lines);

}
