#pragma once

#include "mna/circuit.h"

#include <string>

namespace windowfit::spice {

// read the linear subset of SPICE (R, C, V, I, G, .op, .end); every problem
// throws mna::InputError with the file and the first line of the card
mna::Circuit read_deck(const std::string& path);
mna::Circuit read_deck_text(const std::string& text, const std::string& file_label);

// ngspice prints v(a(1) for a node a(1) and i(v2) for a node v2#branch, so
// such names could not be matched with its results
bool rewritten_by_ngspice(const std::string& name);

}
