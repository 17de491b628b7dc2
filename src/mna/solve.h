#pragma once

#include "mna/circuit.h"
#include "mna/lu.h"
#include "mna/stamps.h"

#include <string>
#include <vector>

namespace windowfit::mna {

template <class Scalar>
Scalar to_scalar(const Rational& value);

template <>
inline double to_scalar<double>(const Rational& value)
{
    return static_cast<double>(value);
}

template <>
inline Rational to_scalar<Rational>(const Rational& value)
{
    return value;
}

// DC system of a linear circuit: capacitors are open
template <class Scalar>
MnaSystem<Scalar> assemble_dc(const Circuit& circuit)
{
    MnaSystem<Scalar> system(circuit.unknown_count());
    const int nodes = circuit.node_count() - 1;
    const auto& elements = circuit.elements();
    for (size_t index = 0; index < elements.size(); ++index) {
        const Element& element = elements[index];
        int p = element.p - 1;
        int q = element.q - 1;
        switch (element.kind) {
        case ElementKind::resistor:
            stamp_conductance(system, p, q, to_scalar<Scalar>(Rational(1) / element.value));
            break;
        case ElementKind::capacitor:
            break;
        case ElementKind::diode:
            throw InputError(element.where, "diode " + element.name + " needs Newton iteration; the linear solve takes no diode");
        case ElementKind::transistor:
            throw InputError(element.where, "transistor " + element.name +
                                                " needs Newton iteration; the linear solve takes no transistor");
        case ElementKind::current_source:
            stamp_current_source(system, p, q, to_scalar<Scalar>(element.value));
            break;
        case ElementKind::voltage_source:
            stamp_voltage_source(system, p, q, nodes + circuit.branch_index(static_cast<int>(index)),
                                 to_scalar<Scalar>(element.value));
            break;
        case ElementKind::vccs:
            stamp_vccs(system, p, q, element.c - 1, element.d - 1, to_scalar<Scalar>(element.value));
            break;
        }
    }
    return system;
}

// names the node or branch of a vanished pivot
class SingularCircuit : public std::runtime_error {
public:
    SingularCircuit(std::string unknown, const std::string& detail);
    std::string unknown;
};

template <class Scalar>
struct DcSolution {
    std::vector<std::string> names;
    std::vector<Scalar> values;
};

// topology first, so that a structural fault is reported by node name before any solve
DcSolution<double> solve_dc(const Circuit& circuit, LinearSolver solver = LinearSolver::automatic);
DcSolution<Rational> solve_dc_exact(const Circuit& circuit);

}
