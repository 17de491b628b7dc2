#include "circuits.h"
#include "mna/solve.h"
#include "mna/topology.h"

#include <gtest/gtest.h>

#include <algorithm>

namespace windowfit {
namespace {

using namespace testing;
using mna::TopologyFinding;

std::vector<std::string> sorted(std::vector<std::string> names)
{
    std::sort(names.begin(), names.end());
    return names;
}

TopologyFinding only_finding(const Circuit& circuit)
{
    auto findings = mna::check_topology(circuit);
    EXPECT_EQ(findings.size(), 1u);
    EXPECT_THROW(mna::solve_dc(circuit), mna::TopologyError);
    return findings.empty() ? TopologyFinding{} : findings.front();
}

TEST(Topology, WorkedExampleIsClean)
{
    EXPECT_TRUE(mna::check_topology(worked_example()).empty());
}

TEST(Topology, TwoSourcesInParallel)
{
    Circuit circuit;
    add(circuit, ElementKind::voltage_source, "v1", "1", "0", 1);
    add(circuit, ElementKind::voltage_source, "v2", "1", "0", 2);
    add(circuit, ElementKind::resistor, "r1", "1", "0", 1);
    auto finding = only_finding(circuit);
    EXPECT_EQ(finding.kind, TopologyFinding::Kind::source_loop);
    EXPECT_EQ(sorted(finding.nodes), (std::vector<std::string>{"0", "1"}));
    EXPECT_EQ(sorted(finding.elements), (std::vector<std::string>{"v1", "v2"}));
}

TEST(Topology, LoopOfThreeSources)
{
    Circuit circuit;
    add(circuit, ElementKind::voltage_source, "v1", "1", "0", 1);
    add(circuit, ElementKind::voltage_source, "v2", "1", "2", 1);
    add(circuit, ElementKind::voltage_source, "v3", "2", "0", 1);
    auto finding = only_finding(circuit);
    EXPECT_EQ(finding.kind, TopologyFinding::Kind::source_loop);
    EXPECT_EQ(sorted(finding.nodes), (std::vector<std::string>{"0", "1", "2"}));
    EXPECT_EQ(sorted(finding.elements), (std::vector<std::string>{"v1", "v2", "v3"}));
}

TEST(Topology, SourceWithBothEndsOnOneNode)
{
    Circuit circuit;
    add(circuit, ElementKind::voltage_source, "v1", "1", "1", 1);
    add(circuit, ElementKind::resistor, "r1", "1", "0", 1);
    auto finding = only_finding(circuit);
    EXPECT_EQ(finding.kind, TopologyFinding::Kind::source_loop);
    EXPECT_EQ(finding.nodes, (std::vector<std::string>{"1"}));
    EXPECT_EQ(finding.elements, (std::vector<std::string>{"v1"}));
    EXPECT_EQ(finding.message(), "voltage source v1 has both ends on node 1");
}

TEST(Topology, NodeThatMeetsOnlyACurrentSource)
{
    Circuit circuit;
    add(circuit, ElementKind::resistor, "r1", "1", "0", 1);
    add(circuit, ElementKind::current_source, "i1", "1", "2", 1);
    auto finding = only_finding(circuit);
    EXPECT_EQ(finding.kind, TopologyFinding::Kind::no_ground_path);
    EXPECT_EQ(finding.nodes, (std::vector<std::string>{"2"}));
    EXPECT_EQ(finding.elements, (std::vector<std::string>{"i1"}));
}

TEST(Topology, TwoNodesFloatTogether)
{
    Circuit circuit;
    add(circuit, ElementKind::resistor, "r1", "1", "2", 1);
    add(circuit, ElementKind::current_source, "i1", "0", "1", 1);
    auto finding = only_finding(circuit);
    EXPECT_EQ(finding.kind, TopologyFinding::Kind::no_ground_path);
    EXPECT_EQ(finding.nodes, (std::vector<std::string>{"1", "2"}));
    EXPECT_EQ(finding.message(), "nodes 1 and 2 have no path to ground through resistors, diodes and voltage sources "
                                 "(they meet only r1 and i1)");
}

TEST(Topology, NodeThatMeetsNothing)
{
    Circuit circuit;
    add(circuit, ElementKind::resistor, "r1", "1", "0", 1);
    circuit.node("2");
    auto finding = only_finding(circuit);
    EXPECT_EQ(finding.nodes, (std::vector<std::string>{"2"}));
    EXPECT_TRUE(finding.elements.empty());
}

TEST(Topology, CapacitorMakesNoPath)
{
    Circuit circuit;
    add(circuit, ElementKind::voltage_source, "v1", "in", "0", 1);
    add(circuit, ElementKind::capacitor, "c1", "in", "x", Rational(1, 1000));
    auto finding = only_finding(circuit);
    EXPECT_EQ(finding.nodes, (std::vector<std::string>{"x"}));
    EXPECT_EQ(finding.elements, (std::vector<std::string>{"c1"}));
}

TEST(Topology, CancellingNegativeResistorIsSingularOnlyAtTheSolve)
{
    Circuit circuit;
    add(circuit, ElementKind::resistor, "r1", "1", "0", 1);
    add(circuit, ElementKind::resistor, "r2", "1", "0", -1);
    add(circuit, ElementKind::current_source, "i1", "0", "1", 1);
    EXPECT_TRUE(mna::check_topology(circuit).empty());
    try {
        mna::solve_dc_exact(circuit);
        ADD_FAILURE() << "no singular matrix reported";
    } catch (const mna::SingularCircuit& error) {
        EXPECT_EQ(error.unknown, "v(1)");
    }
}

TEST(Topology, VccsOnItsOwnPairIsAConductance)
{
    Circuit circuit;
    add_vccs(circuit, "g1", "a", "0", "a", "0", Rational(1, 1000));
    add(circuit, ElementKind::current_source, "i1", "0", "a", Rational(1, 1000));
    EXPECT_TRUE(mna::check_topology(circuit).empty());
    EXPECT_EQ(mna::solve_dc_exact(circuit).values[0], 1);

    Circuit driven;
    add_vccs(driven, "g1", "a", "0", "b", "0", Rational(1, 1000));
    add(driven, ElementKind::voltage_source, "v1", "b", "0", 1);
    add(driven, ElementKind::current_source, "i1", "0", "a", Rational(1, 1000));
    ASSERT_EQ(mna::check_topology(driven).size(), 1u);
    EXPECT_EQ(mna::check_topology(driven)[0].nodes, (std::vector<std::string>{"a"}));
}

TEST(Topology, EveryFindingIsReported)
{
    Circuit circuit;
    add(circuit, ElementKind::voltage_source, "v1", "a", "0", 1);
    add(circuit, ElementKind::voltage_source, "v2", "a", "0", 1);
    add(circuit, ElementKind::current_source, "i1", "a", "b", 1);
    add(circuit, ElementKind::resistor, "r1", "c", "d", 1);
    auto findings = mna::check_topology(circuit);
    ASSERT_EQ(findings.size(), 3u);
    EXPECT_EQ(findings[0].kind, TopologyFinding::Kind::source_loop);
    EXPECT_EQ(findings[1].nodes, (std::vector<std::string>{"b"}));
    EXPECT_EQ(findings[2].nodes, (std::vector<std::string>{"c", "d"}));
}

TEST(Topology, TransistorTerminalRoles)
{
    // a channel from a driven node and a gate tied to a floating node
    std::vector<std::string> names{"0", "vdd", "out", "gate"};
    std::vector<mna::TopologyBranch> branches{
        {"vsupply", 1, 0, mna::DcRole::source},
        {"m1.channel", 2, 0, mna::transistor_channel},
        {"m1.junction", 2, 0, mna::transistor_junction},
        {"m1.gate", 3, 0, mna::transistor_gate},
    };
    auto findings = mna::check_topology(names, branches);
    ASSERT_EQ(findings.size(), 1u);
    EXPECT_EQ(findings[0].nodes, (std::vector<std::string>{"gate"}));
}

}
}
