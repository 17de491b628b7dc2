#pragma once

#include "mna/circuit.h"

#include <string>

namespace windowfit::testing {

using mna::Circuit;
using mna::ElementKind;
using mna::Rational;

inline void add(Circuit& circuit, ElementKind kind, const std::string& name, const std::string& p, const std::string& q,
                const Rational& value)
{
    circuit.add({kind, name, circuit.node(p), circuit.node(q), 0, 0, value, {}});
}

inline void add_vccs(Circuit& circuit, const std::string& name, const std::string& p, const std::string& q,
                     const std::string& c, const std::string& d, const Rational& value)
{
    circuit.add({ElementKind::vccs, name, circuit.node(p), circuit.node(q), circuit.node(c), circuit.node(d), value, {}});
}

// Modified nodal analysis, section The template, worked example
inline Circuit worked_example()
{
    Circuit circuit;
    add(circuit, ElementKind::voltage_source, "v1", "1", "0", 6);
    add(circuit, ElementKind::resistor, "r1", "1", "2", 2);
    add(circuit, ElementKind::resistor, "r2", "2", "0", 3);
    add(circuit, ElementKind::current_source, "i1", "0", "2", 1);
    return circuit;
}

}
