#include "circuits.h"
#include "mna/solve.h"

#include <gtest/gtest.h>

namespace windowfit {
namespace {

using namespace testing;
using mna::MnaSystem;

TEST(WorkedExample, MatrixEntriesAreExact)
{
    auto system = mna::assemble_dc<Rational>(worked_example());
    ASSERT_EQ(system.size(), 3);

    const Rational expected[3][3] = {{Rational(1, 2), Rational(-1, 2), 1}, {Rational(-1, 2), Rational(5, 6), 0}, {1, 0, 0}};
    for (int row = 0; row < 3; ++row)
        for (int column = 0; column < 3; ++column)
            EXPECT_EQ(system.at(row, column), expected[row][column]) << row << "," << column;
    EXPECT_EQ(system.rhs(), (std::vector<Rational>{0, 1, 6}));
}

TEST(WorkedExample, ExactSolution)
{
    auto solution = mna::solve_dc_exact(worked_example());
    EXPECT_EQ(solution.names, (std::vector<std::string>{"v(1)", "v(2)", "i(v1)"}));
    EXPECT_EQ(solution.values, (std::vector<Rational>{6, Rational(24, 5), Rational(-3, 5)}));
    EXPECT_EQ(solution.values[1].str(), "24/5");
    EXPECT_EQ(solution.values[2].str(), "-3/5");
}

TEST(Stamp, Conductance)
{
    MnaSystem<Rational> system(2);
    mna::stamp_conductance<Rational>(system, 0, 1, 3);
    EXPECT_EQ(system.at(0, 0), 3);
    EXPECT_EQ(system.at(1, 1), 3);
    EXPECT_EQ(system.at(0, 1), -3);
    EXPECT_EQ(system.at(1, 0), -3);

    MnaSystem<Rational> grounded(1);
    mna::stamp_conductance<Rational>(grounded, 0, -1, 3);
    EXPECT_EQ(grounded.entries().size(), 1u);
    EXPECT_EQ(grounded.at(0, 0), 3);
}

TEST(Stamp, CurrentSourceLeavesFirstNode)
{
    MnaSystem<Rational> system(2);
    mna::stamp_current_source<Rational>(system, 0, 1, 2);
    EXPECT_EQ(system.rhs(), (std::vector<Rational>{-2, 2}));
    EXPECT_TRUE(system.entries().empty());

    // 1 A from ground into a 2 ohm resistor gives +2 V
    Circuit circuit;
    add(circuit, ElementKind::current_source, "i1", "0", "a", 1);
    add(circuit, ElementKind::resistor, "r1", "a", "0", 2);
    EXPECT_EQ(mna::solve_dc_exact(circuit).values[0], 2);
}

TEST(Stamp, VoltageSourceBranch)
{
    MnaSystem<Rational> system(3);
    mna::stamp_voltage_source<Rational>(system, 0, 1, 2, 5);
    EXPECT_EQ(system.at(0, 2), 1);
    EXPECT_EQ(system.at(2, 0), 1);
    EXPECT_EQ(system.at(1, 2), -1);
    EXPECT_EQ(system.at(2, 1), -1);
    EXPECT_EQ(system.at(2, 2), 0);
    EXPECT_EQ(system.rhs()[2], 5);

    // the branch current is negative when the source delivers power
    Circuit circuit;
    add(circuit, ElementKind::voltage_source, "v1", "1", "0", 10);
    add(circuit, ElementKind::resistor, "r1", "1", "2", 1);
    add(circuit, ElementKind::resistor, "r2", "2", "0", 4);
    auto solution = mna::solve_dc_exact(circuit);
    EXPECT_EQ(solution.values, (std::vector<Rational>{10, 8, -2}));
}

TEST(Stamp, VccsOrientation)
{
    MnaSystem<Rational> system(4);
    mna::stamp_vccs<Rational>(system, 0, 1, 2, 3, 7);
    EXPECT_EQ(system.at(0, 2), 7);
    EXPECT_EQ(system.at(1, 3), 7);
    EXPECT_EQ(system.at(0, 3), -7);
    EXPECT_EQ(system.at(1, 2), -7);

    // 2 S times e1 drawn from node 2 to ground into 5 ohm: gain -10
    Circuit circuit;
    add(circuit, ElementKind::voltage_source, "v1", "1", "0", 1);
    add_vccs(circuit, "g1", "2", "0", "1", "0", 2);
    add(circuit, ElementKind::resistor, "r1", "2", "0", 5);
    auto solution = mna::solve_dc_exact(circuit);
    EXPECT_EQ(solution.values, (std::vector<Rational>{1, -10, 0}));

    // swapping the controlling nodes turns the sign
    Circuit swapped;
    add(swapped, ElementKind::voltage_source, "v1", "1", "0", 1);
    add_vccs(swapped, "g1", "2", "0", "0", "1", 2);
    add(swapped, ElementKind::resistor, "r1", "2", "0", 5);
    EXPECT_EQ(mna::solve_dc_exact(swapped).values[1], 10);
}

TEST(Stamp, CapacitorIsOpenAtDc)
{
    Circuit circuit = worked_example();
    add(circuit, ElementKind::capacitor, "c1", "2", "0", Rational(1, 1000000));
    EXPECT_EQ(mna::solve_dc_exact(circuit).values[1], Rational(24, 5));
}

// 1 F charged to 1 V discharging into 1 ohm, one step of 1 s
struct Discharge {
    Rational voltage;
    Rational capacitor_current;
};

Discharge one_step(mna::Integration method, const Rational& last_current)
{
    MnaSystem<Rational> system(1);
    auto companion = mna::capacitor_companion<Rational>(method, 1, 1, 1, last_current);
    mna::stamp_capacitor(system, 0, -1, companion);
    mna::stamp_conductance<Rational>(system, 0, -1, 1);
    Rational voltage = mna::solve_linear(system)[0];
    return {voltage, mna::capacitor_current(companion, voltage)};
}

TEST(Stamp, BackwardEulerCompanion)
{
    auto companion = mna::capacitor_companion<Rational>(mna::Integration::backward_euler, 2, Rational(1, 2), 3, 99);
    EXPECT_EQ(companion.conductance, 4);
    EXPECT_EQ(companion.source, 12);

    MnaSystem<Rational> system(2);
    mna::stamp_capacitor(system, 0, 1, companion);
    EXPECT_EQ(system.rhs(), (std::vector<Rational>{12, -12}));

    // v = 1/(1 + h/RC); the capacitor current is negative because it feeds the resistor
    auto step = one_step(mna::Integration::backward_euler, 0);
    EXPECT_EQ(step.voltage, Rational(1, 2));
    EXPECT_EQ(step.capacitor_current, Rational(-1, 2));
}

TEST(Stamp, TrapezoidalCompanion)
{
    auto companion = mna::capacitor_companion<Rational>(mna::Integration::trapezoidal, 2, Rational(1, 2), 3, 5);
    EXPECT_EQ(companion.conductance, 8);
    EXPECT_EQ(companion.source, 29);

    // v = (1 - h/2RC)/(1 + h/2RC); at the start the capacitor carries -1 A
    auto step = one_step(mna::Integration::trapezoidal, -1);
    EXPECT_EQ(step.voltage, Rational(1, 3));
    EXPECT_EQ(step.capacitor_current, Rational(-1, 3));
}

}
}
