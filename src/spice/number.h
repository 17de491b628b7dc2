#pragma once

#include "mna/circuit.h"

#include <string>

namespace windowfit::spice {

// exact value of a SPICE number such as "10k", "1.5e-3", "2meg" or "1uF";
// throws std::invalid_argument when the token does not start with a number
// or carries anything but letters after it
mna::Rational parse_number(const std::string& token);

}
