#pragma once

#include "mna/circuit.h"

#include <string>

namespace windowfit::spice {

// ngspice deck of the circuit: title, one card per element with values as
// %.17g doubles, analysis_lines verbatim, then .end; read_deck_text reads it back
std::string write_deck(const mna::Circuit& circuit, const std::string& analysis_lines);

}
