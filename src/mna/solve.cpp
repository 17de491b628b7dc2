#include "mna/solve.h"

#include "mna/topology.h"

#include <cmath>

namespace windowfit::mna {

SingularCircuit::SingularCircuit(std::string name, const std::string& detail)
    : std::runtime_error("singular matrix at " + name + " (" + detail + ")"), unknown(std::move(name))
{
}

namespace {

bool is_finite(double value)
{
    return std::isfinite(value);
}

bool is_finite(const Rational&)
{
    return true;
}

void require_topology(const Circuit& circuit)
{
    auto findings = check_topology(circuit);
    if (!findings.empty())
        throw TopologyError(std::move(findings));
}

template <class Scalar, class Solve>
DcSolution<Scalar> solve_with(const Circuit& circuit, Solve solve)
{
    require_topology(circuit);
    MnaSystem<Scalar> system = assemble_dc<Scalar>(circuit);
    DcSolution<Scalar> solution;
    try {
        solution.values = solve(system);
    } catch (const SingularMatrix& error) {
        throw SingularCircuit(circuit.unknown_name(error.column), error.what());
    }
    for (int unknown = 0; unknown < circuit.unknown_count(); ++unknown) {
        solution.names.push_back(circuit.unknown_name(unknown));
        if (!is_finite(solution.values[static_cast<size_t>(unknown)]))
            throw std::runtime_error(circuit.unknown_name(unknown) + " is not finite: a value overflows double precision");
    }
    return solution;
}

}

DcSolution<double> solve_dc(const Circuit& circuit, LinearSolver solver)
{
    return solve_with<double>(circuit, [&](const MnaSystem<double>& system) { return solve_linear(system, solver); });
}

DcSolution<Rational> solve_dc_exact(const Circuit& circuit)
{
    return solve_with<Rational>(circuit, [](const MnaSystem<Rational>& system) { return solve_linear(system); });
}

}
