#include "circuits.h"
#include "mna/solve.h"

#include <gtest/gtest.h>

namespace windowfit {
namespace {

using namespace testing;
using mna::LinearSolver;
using mna::MnaSystem;

// node a meets only voltage sources, so its KCL row has a zero diagonal
Circuit zero_diagonal()
{
    Circuit circuit;
    add(circuit, ElementKind::voltage_source, "v1", "a", "0", 2);
    add(circuit, ElementKind::voltage_source, "v2", "b", "a", 3);
    add(circuit, ElementKind::resistor, "r1", "b", "0", 5);
    return circuit;
}

TEST(LinearSolve, ZeroDiagonalNeedsPivoting)
{
    auto exact = mna::assemble_dc<Rational>(zero_diagonal());
    ASSERT_EQ(mna::to_dense(exact)(0, 0), 0);

    auto solution = mna::solve_dc_exact(zero_diagonal());
    // r1 draws 1 A from b, which flows back through both sources against their direction
    EXPECT_EQ(solution.values, (std::vector<Rational>{2, 5, -1, -1}));

    for (auto solver : {LinearSolver::dense, LinearSolver::sparse}) {
        auto values = mna::solve_dc(zero_diagonal(), solver).values;
        EXPECT_NEAR(values[0], 2, 1e-12);
        EXPECT_NEAR(values[1], 5, 1e-12);
        EXPECT_NEAR(values[2], -1, 1e-12);
        EXPECT_NEAR(values[3], -1, 1e-12);
    }
}

MnaSystem<double> nearly_singular(double epsilon)
{
    MnaSystem<double> system(2);
    system.add(0, 0, 1);
    system.add(0, 1, 1);
    system.add(1, 0, 1);
    system.add(1, 1, 1 + epsilon);
    system.add_rhs(0, 1);
    return system;
}

TEST(LinearSolve, PivotToleranceEdges)
{
    for (auto solver : {LinearSolver::dense, LinearSolver::sparse}) {
        EXPECT_NO_THROW(mna::solve_linear(nearly_singular(2e-13), solver));
        try {
            mna::solve_linear(nearly_singular(0.5e-13), solver);
            ADD_FAILURE() << "a pivot of half the tolerance solved";
        } catch (const mna::SingularMatrix& error) {
            EXPECT_EQ(error.column, 1);
        }
    }
}

TEST(LinearSolve, CancellingResistorNamesItsNode)
{
    Circuit circuit;
    add(circuit, ElementKind::voltage_source, "v1", "in", "0", 1);
    add(circuit, ElementKind::resistor, "r1", "in", "mid", 1);
    add(circuit, ElementKind::resistor, "r2", "mid", "0", 1);
    add(circuit, ElementKind::resistor, "r3", "mid", "out", 1);
    add(circuit, ElementKind::resistor, "r4", "out", "0", 1);
    add(circuit, ElementKind::resistor, "r5", "out", "mid", -1);
    add(circuit, ElementKind::resistor, "r6", "out", "0", -1);

    EXPECT_THROW(
        {
            try {
                mna::solve_dc_exact(circuit);
            } catch (const mna::SingularCircuit& error) {
                EXPECT_EQ(error.unknown, "v(out)");
                throw;
            }
        },
        mna::SingularCircuit);
    for (auto solver : {LinearSolver::dense, LinearSolver::sparse}) {
        try {
            mna::solve_dc(circuit, solver);
            ADD_FAILURE() << "cancelling conductances solved";
        } catch (const mna::SingularCircuit& error) {
            EXPECT_EQ(error.unknown, "v(out)");
        }
    }
}

Circuit ladder(int nodes)
{
    Circuit circuit;
    add(circuit, ElementKind::voltage_source, "v1", "n1", "0", 1);
    for (int index = 2; index <= nodes; ++index) {
        std::string node = "n" + std::to_string(index);
        add(circuit, ElementKind::resistor, "rs" + std::to_string(index), "n" + std::to_string(index - 1), node, 100);
        add(circuit, ElementKind::resistor, "rp" + std::to_string(index), node, "0", 10000);
    }
    return circuit;
}

// 0.1 + 0.2 - 0.3 S leaves a rounding residue, not an exact zero
TEST(LinearSolve, NearlyCancellingStampsAreSingular)
{
    for (int nodes : {1, 300}) {
        Circuit circuit = nodes == 1 ? Circuit() : ladder(nodes);
        add(circuit, ElementKind::current_source, "ix", "0", "a", Rational(1, 1000));
        add(circuit, ElementKind::resistor, "rx", "a", "0", 10);
        add(circuit, ElementKind::resistor, "ry", "a", "0", 5);
        add_vccs(circuit, "gx", "a", "0", "a", "0", Rational(-3, 10));
        try {
            mna::solve_dc(circuit);
            ADD_FAILURE() << "cancelled conductances solved with " << nodes << " ladder nodes";
        } catch (const mna::SingularCircuit& error) {
            EXPECT_EQ(error.unknown, "v(a)");
        }
    }
}

TEST(LinearSolve, OverflowIsAnError)
{
    Circuit circuit;
    add(circuit, ElementKind::current_source, "i1", "0", "a", Rational(boost::multiprecision::pow(boost::multiprecision::cpp_int(10), 400)));
    add(circuit, ElementKind::resistor, "r1", "a", "0", 1000);
    try {
        mna::solve_dc(circuit);
        ADD_FAILURE() << "an infinite voltage was returned";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("v(a) is not finite"), std::string::npos) << error.what();
    }
}


TEST(LinearSolve, AutomaticChoiceSwitchesAboveTheDenseLimit)
{
    // 200 unknowns are dense and 201 sparse; both must give the dense answer
    for (int nodes : {199, 200}) {
        Circuit circuit = ladder(nodes);
        ASSERT_EQ(circuit.unknown_count(), nodes + 1);
        auto automatic = mna::solve_dc(circuit).values;
        auto dense = mna::solve_dc(circuit, LinearSolver::dense).values;
        auto sparse = mna::solve_dc(circuit, LinearSolver::sparse).values;
        for (size_t index = 0; index < dense.size(); ++index) {
            EXPECT_NEAR(automatic[index], dense[index], 1e-12);
            EXPECT_NEAR(sparse[index], dense[index], 1e-12);
        }
    }
}

TEST(LinearSolve, BothPathsNameTheSameColumnAfterReordering)
{
    // a ladder with one node's conductances cancelled, so COLAMD reorders before the zero pivot
    for (int cut : {2, 150, 300}) {
        Circuit circuit = ladder(300);
        std::string node = "n" + std::to_string(cut);
        add(circuit, ElementKind::resistor, "rx", node, "0", -10000);
        add(circuit, ElementKind::resistor, "ry", node, "n" + std::to_string(cut - 1), -100);
        if (cut < 300)
            add(circuit, ElementKind::resistor, "rz", node, "n" + std::to_string(cut + 1), -100);
        for (auto solver : {LinearSolver::automatic, LinearSolver::dense, LinearSolver::sparse}) {
            try {
                mna::solve_dc(circuit, solver);
                ADD_FAILURE() << "cancelled node " << node << " solved";
            } catch (const mna::SingularCircuit& error) {
                EXPECT_EQ(error.unknown, "v(" + node + ")");
            }
        }
    }
}

// 1 ohm to a node whose only other path is 1e-14 S: the condition number is
// near 1e14, so double precision calls it singular while the rationals solve it
TEST(LinearSolve, WeakPathBelowTheToleranceIsSingularInDouble)
{
    MnaSystem<double> system(2);
    system.add(0, 0, 1);
    system.add(0, 1, -1);
    system.add(1, 0, -1);
    system.add(1, 1, 1 + 1e-14);
    system.add_rhs(0, 1);
    for (auto solver : {LinearSolver::dense, LinearSolver::sparse})
        EXPECT_THROW(mna::solve_linear(system, solver), mna::SingularMatrix);

    MnaSystem<Rational> exact(2);
    Rational weak(1, 100000000000000);
    exact.add(0, 0, 1);
    exact.add(0, 1, -1);
    exact.add(1, 0, -1);
    exact.add(1, 1, 1 + weak);
    exact.add_rhs(0, 1);
    auto values = mna::solve_linear(exact);
    EXPECT_EQ(values[1], 1 / weak);
}

// the tolerance is relative to each column, so a node held only by a tiny
// conductance is solved as posed
TEST(LinearSolve, UniformlySmallColumnSolves)
{
    MnaSystem<double> system(2);
    system.add(0, 0, 1e-20);
    system.add(1, 1, 1);
    system.add_rhs(0, 1e-20);
    system.add_rhs(1, 2);
    for (auto solver : {LinearSolver::dense, LinearSolver::sparse}) {
        auto values = mna::solve_linear(system, solver);
        EXPECT_DOUBLE_EQ(values[0], 1);
        EXPECT_DOUBLE_EQ(values[1], 2);
    }
}

TEST(LinearSolve, RationalAndDoubleAgreeOnTheWorkedExample)
{
    auto exact = mna::solve_dc_exact(worked_example());
    auto approximate = mna::solve_dc(worked_example());
    for (size_t index = 0; index < exact.values.size(); ++index)
        EXPECT_NEAR(approximate.values[index], static_cast<double>(exact.values[index]), 1e-14);
}

}
}
