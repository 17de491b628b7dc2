#pragma once

#include "mna/circuit.h"

#include <string>

namespace windowfit::spice {

// read the linear subset of SPICE (R, C, V, I, G, .op, .end); every problem
// throws mna::InputError with the file and the first line of the card
mna::Circuit read_deck(const std::string& path);
mna::Circuit read_deck_text(const std::string& text, const std::string& file_label);

}
