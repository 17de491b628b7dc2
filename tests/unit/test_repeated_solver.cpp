#include "circuits.h"
#include "mna/solve.h"

#include <gtest/gtest.h>

#include <string>
#include <vector>

namespace windowfit {
namespace {

using namespace testing;
using mna::MnaSystem;
using mna::RepeatedSolver;

// 250 sections of 1 ohm in series and 2 ohm to ground: 252 unknowns, past the dense limit
Circuit long_ladder(const Rational& first_resistance = 1, const Rational& drive = 1)
{
    Circuit circuit;
    add(circuit, ElementKind::voltage_source, "v1", "n0", "0", drive);
    for (int section = 1; section <= 250; ++section) {
        std::string node = "n" + std::to_string(section);
        add(circuit, ElementKind::resistor, "rs" + std::to_string(section), "n" + std::to_string(section - 1), node,
            section == 1 ? first_resistance : Rational(1));
        add(circuit, ElementKind::resistor, "rg" + std::to_string(section), node, "0", 2);
    }
    return circuit;
}

// node x gets 1 ohm and -1 ohm to its neighbour, so its column sums to zero
Circuit with_cancelled_node(Circuit circuit, const std::string& neighbour)
{
    add(circuit, ElementKind::resistor, "rx", "x", neighbour, 1);
    add(circuit, ElementKind::resistor, "rx_neg", "x", neighbour, -1);
    return circuit;
}

void expect_same(const std::vector<double>& actual, const std::vector<double>& expected)
{
    ASSERT_EQ(actual.size(), expected.size());
    for (size_t index = 0; index < expected.size(); ++index)
        EXPECT_NEAR(actual[index], expected[index], 1e-12) << "unknown " << index;
}

int singular_column(RepeatedSolver& solver, const MnaSystem<double>& system)
{
    try {
        solver.solve(system);
    } catch (const mna::SingularMatrix& error) {
        return error.column;
    }
    return -1;
}

TEST(RepeatedSolver, SparsePathOrdersAndFactorsOnce)
{
    auto system = mna::assemble_dc<double>(long_ladder());
    ASSERT_GT(system.size(), mna::dense_limit);
    auto expected = mna::solve_linear(system);

    RepeatedSolver solver;
    for (int pass = 0; pass < 3; ++pass)
        expect_same(solver.solve(system), expected);
    EXPECT_EQ(solver.orderings(), 1);
    EXPECT_EQ(solver.factorisations(), 1);
}

TEST(RepeatedSolver, SparsePathRefactorsOnlyChangedValues)
{
    RepeatedSolver solver;
    solver.solve(mna::assemble_dc<double>(long_ladder()));

    // a new drive changes only the right side
    auto driven = mna::assemble_dc<double>(long_ladder(1, 2));
    expect_same(solver.solve(driven), mna::solve_linear(driven));
    EXPECT_EQ(solver.factorisations(), 1);

    auto changed = mna::assemble_dc<double>(long_ladder(3));
    expect_same(solver.solve(changed), mna::solve_linear(changed));
    expect_same(solver.solve(changed), mna::solve_linear(changed));
    EXPECT_EQ(solver.orderings(), 1);
    EXPECT_EQ(solver.factorisations(), 2);
}

TEST(RepeatedSolver, SparsePathOrdersANewPatternAgain)
{
    RepeatedSolver solver;
    solver.solve(mna::assemble_dc<double>(long_ladder()));

    Circuit bridged = long_ladder();
    add(bridged, ElementKind::resistor, "rb", "n10", "n20", 5);
    auto system = mna::assemble_dc<double>(bridged);
    expect_same(solver.solve(system), mna::solve_linear(system));
    EXPECT_EQ(solver.orderings(), 2);
    EXPECT_EQ(solver.factorisations(), 2);
}

TEST(RepeatedSolver, DensePathFactorsOnlyChangedValues)
{
    auto system = mna::assemble_dc<double>(worked_example());
    ASSERT_LE(system.size(), mna::dense_limit);

    RepeatedSolver solver;
    for (int pass = 0; pass < 3; ++pass)
        expect_same(solver.solve(system), mna::solve_linear(system));
    EXPECT_EQ(solver.orderings(), 0);
    EXPECT_EQ(solver.factorisations(), 1);

    Circuit changed;
    add(changed, ElementKind::voltage_source, "v1", "1", "0", 6);
    add(changed, ElementKind::resistor, "r1", "1", "2", 4);
    add(changed, ElementKind::resistor, "r2", "2", "0", 3);
    add(changed, ElementKind::current_source, "i1", "0", "2", 1);
    auto changed_system = mna::assemble_dc<double>(changed);
    expect_same(solver.solve(changed_system), mna::solve_linear(changed_system));
    EXPECT_EQ(solver.factorisations(), 2);
}

TEST(RepeatedSolver, DensePathTakesASystemOfAnotherSize)
{
    MnaSystem<double> small(1);
    small.add(0, 0, 2.0);
    small.add_rhs(0, 1.0);
    MnaSystem<double> large(2);
    large.add(0, 0, 4.0);
    large.add(1, 1, 4.0);
    large.add_rhs(0, 1.0);
    large.add_rhs(1, 2.0);

    RepeatedSolver solver(mna::LinearSolver::dense);
    expect_same(solver.solve(small), {0.5});
    expect_same(solver.solve(large), {0.25, 0.5});
    EXPECT_EQ(solver.factorisations(), 2);
}

TEST(RepeatedSolver, SingularSystemNamesItsColumnOnBothPaths)
{
    for (const Circuit& circuit :
         {with_cancelled_node(long_ladder(), "n2"), with_cancelled_node(worked_example(), "2")}) {
        int column = circuit.find_node("x") - 1;
        auto system = mna::assemble_dc<double>(circuit);
        SCOPED_TRACE(system.size());

        RepeatedSolver solver;
        EXPECT_EQ(singular_column(solver, system), column);
    }
}

}
}
