#include "mna/topology.h"
#include "spice/reader.h"
#include "tran/engine.h"
#include "tran/measure.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace {

using windowfit::mna::Integration;
using windowfit::spice::Deck;
using windowfit::spice::read_spice;
using windowfit::spice::read_spice_text;
using windowfit::tran::ConvergenceError;
using windowfit::tran::Result;
using windowfit::tran::Settings;
using windowfit::tran::Transient;
using windowfit::tran::measure;
using windowfit::tran::run_transient;

Settings with_method(Integration method, bool fixed_step = false)
{
    Settings settings;
    settings.method = method;
    settings.fixed_step = fixed_step;
    return settings;
}

double measured(const Deck& deck, const Settings& settings, const std::string& name)
{
    for (const auto& value : measure(deck, run_transient(deck, settings)))
        if (value.name == name)
            return value.value;
    ADD_FAILURE() << "no measurement " << name;
    return NAN;
}

double node_at(const Deck& deck, const Result& result, size_t point, const std::string& node)
{
    return result.node_voltage(deck.circuit.find_node(node))[point];
}

std::string message_of(const Deck& deck, const Settings& settings)
{
    try {
        run_transient(deck, settings);
    } catch (const ConvergenceError& error) {
        return error.what();
    }
    return "no error";
}

const Integration both_methods[] = {Integration::backward_euler, Integration::trapezoidal};

// 1 V step through 1 kohm into 1 pF: v = 1 - exp(-t / RC), so 50% at RC ln 2
const char* step_rc = R"(step into rc
vin in 0 pwl(0 0 1f 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 5n
.meas tran half TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
.end
)";

TEST(TransientHand, StepIntoRcCrossesHalfAtRcLn2)
{
    Deck deck = read_spice_text(step_rc, "step_rc.sp");
    double expected = 1e3 * 1e-12 * std::log(2.0);
    for (Integration method : both_methods) {
        double half = measured(deck, with_method(method), "half");
        EXPECT_NEAR(half, expected, 0.005 * expected) << static_cast<int>(method);
    }
}

// held at 0 V by .ic, then 1 V through 1 kohm into 1 pF at a fixed 0.5 ns step:
// backward Euler gives (2 v + 1) / 3, so 1/3 then 5/9; the trapezoidal rule
// starts from the operating point's zero current, (4 v + 1 + i) / 5 with
// i = 4 (v_next - v) - i, so 0.2 then 0.52
const char* held_rc = R"(held rc
vin in 0 1
r1 in out 1k
c1 out 0 1p
.ic v(out)=0
.tran 0.5n 1n
.end
)";

TEST(TransientHand, CompanionCurrentOverTwoSteps)
{
    Deck deck = read_spice_text(held_rc, "held_rc.sp");

    Result euler = run_transient(deck, with_method(Integration::backward_euler, true));
    ASSERT_EQ(euler.times.size(), 3u);
    EXPECT_NEAR(node_at(deck, euler, 0, "out"), 0.0, 1e-9);
    EXPECT_NEAR(node_at(deck, euler, 1, "out"), 1.0 / 3, 1e-12);
    EXPECT_NEAR(node_at(deck, euler, 2, "out"), 5.0 / 9, 1e-12);

    Result trapezoidal = run_transient(deck, with_method(Integration::trapezoidal, true));
    ASSERT_EQ(trapezoidal.times.size(), 3u);
    EXPECT_NEAR(node_at(deck, trapezoidal, 1, "out"), 0.2, 1e-12);
    EXPECT_NEAR(node_at(deck, trapezoidal, 2, "out"), 0.52, 1e-12);
}

TEST(TransientHand, SourceCurrentFollowsTheCapacitor)
{
    Deck deck = read_spice_text(held_rc, "held_rc.sp");
    Result euler = run_transient(deck, with_method(Integration::backward_euler, true));

    // the source delivers (1 - 1/3) mA, so its branch current is negative
    size_t branch = static_cast<size_t>(deck.circuit.node_count() - 1);
    EXPECT_EQ(euler.names[branch], "i(vin)");
    EXPECT_NEAR(euler.values[1][branch], -(1 - 1.0 / 3) * 1e-3, 1e-15);
}

// a step ten time constants long: the trapezoidal rule overshoots and rings
// about the final value, backward Euler approaches it from below
TEST(TransientHand, StiffStepRingsOnlyWithTrapezoidal)
{
    Deck deck = read_spice_text(R"(stiff rc
vin in 0 1
r1 in out 1k
c1 out 0 1p
.ic v(out)=0
.tran 10n 100n
.end
)",
                                "stiff.sp");

    Result trapezoidal = run_transient(deck, with_method(Integration::trapezoidal, true));
    int sign_changes = 0;
    for (size_t point = 2; point < trapezoidal.times.size(); ++point) {
        double before = node_at(deck, trapezoidal, point - 1, "out") - 1;
        double after = node_at(deck, trapezoidal, point, "out") - 1;
        if (before * after < 0)
            ++sign_changes;
    }
    EXPECT_GE(sign_changes, 5);

    Result euler = run_transient(deck, with_method(Integration::backward_euler, true));
    for (size_t point = 1; point < euler.times.size(); ++point) {
        EXPECT_GT(node_at(deck, euler, point, "out"), node_at(deck, euler, point - 1, "out"));
        EXPECT_LT(node_at(deck, euler, point, "out"), 1.0);
    }
}

// a source that jumps by 5.69 V in one fixed step needs 19 limited moves of
// 0.3 V and one more iteration to converge, 20 in all; 5.71 V needs 21
std::string jump_deck(const std::string& volts)
{
    return "jump\nvin in 0 pwl(0 0 1p " + volts + ")\nr1 in 0 1k\n.tran 1p 2p\n.end\n";
}

TEST(TransientLimits, NewtonConvergesInTwentyIterations)
{
    // the second point, where the source holds still, converges at once
    Deck deck = read_spice_text(jump_deck("5.69"), "jump.sp");
    Result result = run_transient(deck, with_method(Integration::trapezoidal, true));
    EXPECT_NEAR(node_at(deck, result, 1, "in"), 5.69, 1e-9);
    EXPECT_EQ(result.statistics.iterations, 20 + 1);
}

TEST(TransientLimits, NewtonStopsJustPastTwentyIterations)
{
    Deck deck = read_spice_text(jump_deck("5.71"), "jump.sp");
    EXPECT_EQ(message_of(deck, with_method(Integration::trapezoidal, true)),
              "no convergence in 20 Newton iterations at t = 1e-12 s (fixed step): node in");
}

// with step control the first step of .tran 1p 100p is a hundredth of the
// 1 ps print step, so a ramp to V over 1 ps jumps by V / 100 on the first try
// and by V / 100 / 2^k after k halvings
std::string ramp_deck(double volts)
{
    char text[160];
    std::snprintf(text, sizeof text, "ramp\nvin in 0 pwl(0 0 1p %.17g)\nr1 in 0 1k\n.tran 1p 100p 0 1p\n.end\n", volts);
    return text;
}

double volts_after_halvings(int halvings, double share)
{
    return 5.7 * 100 * std::ldexp(1.0, halvings) * share;
}

TEST(TransientLimits, StepHalvingsInARow)
{
    Settings settings;
    settings.halvings = 3;

    Deck inside = read_spice_text(ramp_deck(volts_after_halvings(3, 0.99)), "ramp.sp");
    Result result = run_transient(inside, settings);
    EXPECT_NEAR(node_at(inside, result, result.times.size() - 1, "in"), volts_after_halvings(3, 0.99), 1e-6);

    Deck past = read_spice_text(ramp_deck(volts_after_halvings(3, 1.01)), "ramp.sp");
    EXPECT_EQ(message_of(past, settings),
              "step halved 3 times in a row at t = 0 s: no convergence in 20 Newton iterations at node in");
}

TEST(TransientLimits, ThirtyHalvingsStopTheRun)
{
    // from t = 0 the first step is a hundredth of the maximum, so thirty
    // halvings there would pass the minimum first; after 50 ps of grown steps
    // the step restarts at a tenth of the last, and a 1e13 V ramp over 10 ps
    // needs more than thirty halvings from there
    Deck past = read_spice_text(R"(late ramp
vin in 0 pwl(0 0 50p 0 60p 1e13)
r1 in 0 1k
.tran 1p 100p 0 1p
.end
)",
                                "late_ramp.sp");
    EXPECT_EQ(message_of(past, Settings{}),
              "step halved 30 times in a row at t = 5e-11 s: no convergence in 20 Newton iterations at node in");
}

TEST(TransientLimits, MinimumStep)
{
    // the minimum is the 1 ps maximum step over 2^10, 0.98 fs; three halvings
    // of the first 10 fs step stay above it and four do not. The ramp that
    // needs three still stops later, near its 1 ps corner, where a landing step
    // that fails halves below the minimum, so only its first point is asserted.
    Settings settings;
    settings.minimum_step_halvings = 10;

    Deck inside = read_spice_text(ramp_deck(volts_after_halvings(3, 0.99)), "ramp.sp");
    std::string later = message_of(inside, settings);
    EXPECT_EQ(later.find("at t = 0 s"), std::string::npos) << later;

    Deck past = read_spice_text(ramp_deck(volts_after_halvings(4, 0.99)), "ramp.sp");
    std::string message = message_of(past, settings);
    EXPECT_EQ(message.rfind("step 6.25e-16 s below the minimum 9.76562e-16 s at t = 0 s:", 0), 0u) << message;
    EXPECT_NE(message.find("at node in"), std::string::npos) << message;
}

TEST(TransientLimits, MinimumStepWithTheDefaults)
{
    // after the corner at 1 ns the step restarts at a tenth of 1 ps, about
    // 2^-13 of the 1 ns maximum, so the 2^-36 minimum comes before 30 halvings
    Deck deck = read_spice_text(R"(steep
vin in 0 pwl(0 0 1n 0 1.001n 1e10)
r1 in 0 1k
.tran 1n 3n 0 1n
.end
)",
                                "steep.sp");
    std::string message = message_of(deck, Settings{});
    EXPECT_NE(message.find("below the minimum 1.45519e-20 s at t = 1e-09 s"), std::string::npos) << message;
    EXPECT_NE(message.find("at node in"), std::string::npos) << message;
}

TEST(TransientDiode, ClampConvergesWithinTheLimits)
{
    Deck deck = read_spice(std::string(WINDOWFIT_SOURCE_DIR) + "/tests/cases/tran/clamp_5ps.sp");
    for (Integration method : both_methods) {
        Result result = run_transient(deck, with_method(method));
        EXPECT_EQ(result.statistics.newton_rejections, 0);

        // the clamp level of the deck's generator, where 1.8 V through 4 kohm
        // meets the diode; the input falls at 4.215 ns
        size_t settled = 0;
        while (result.times[settled + 1] < 4.2e-9)
            ++settled;
        EXPECT_NEAR(node_at(deck, result, settled, "n1"), 0.6234664302, 1e-4);
        EXPECT_NEAR(node_at(deck, result, result.times.size() - 1, "n1"), 0.0, 1e-3 * 0.6234664302);
    }
}

TEST(TransientDiode, OperatingPointOfAForwardDiode)
{
    // 1 mA into is = 1e-14, n = 1.5 at 27 C: 0.98267684344371 V, the value
    // ngspice-45 prints with tight tolerances
    Deck deck = read_spice_text(R"(diode
i1 0 a 1m
d1 a 0 dmod
.model dmod d (is=1e-14 n=1.5)
.tran 1p 1p
.end
)",
                                "diode.sp");
    Settings settings;
    settings.reltol = 1e-12;
    settings.vntol = 1e-15;
    Transient transient(deck.circuit, settings, {1e-12, 1e-12});
    transient.start();
    EXPECT_NEAR(transient.solution()[0], 0.98267684344371, 1e-13);
}

TEST(TransientStepping, RejectedAttemptLeavesTheStateAlone)
{
    Deck deck = read_spice_text(held_rc, "held_rc.sp");
    Settings settings;

    Transient first(deck.circuit, settings, {0.5e-9, 1e-9});
    first.start(deck.initial_conditions);
    first.attempt(0.4e-9);
    auto retried = first.attempt(0.1e-9);

    Transient fresh(deck.circuit, settings, {0.5e-9, 1e-9});
    fresh.start(deck.initial_conditions);
    auto direct = fresh.attempt(0.1e-9);

    ASSERT_TRUE(retried.converged);
    EXPECT_EQ(retried.solution, direct.solution);
    EXPECT_EQ(retried.currents, direct.currents);
    EXPECT_EQ(first.time(), 0.0);
    EXPECT_EQ(first.capacitor_voltages(), fresh.capacitor_voltages());
}

TEST(TransientStepping, EveryCornerIsAPoint)
{
    Deck deck = read_spice_text(R"(corners
vin in 0 pwl(0 0 5f 0.1 1.3p 1 2.7p 0)
r1 in out 1k
c1 out 0 10f
.tran 1p 5p
.end
)",
                                "corners.sp");
    for (Integration method : both_methods) {
        Result result = run_transient(deck, with_method(method));
        for (double corner : {5e-15, 1.3e-12, 2.7e-12, 5e-12})
            EXPECT_NE(std::find(result.times.begin(), result.times.end(), corner), result.times.end()) << corner;
        for (size_t point = 1; point < result.times.size(); ++point)
            EXPECT_LE(result.times[point] - result.times[point - 1], 0.1e-12 * (1 + 1e-9));
    }
}

TEST(TransientStepping, SparseAndDensePathsAgree)
{
    Deck deck = read_spice(std::string(WINDOWFIT_SOURCE_DIR) + "/tests/cases/tran/ladder5_5ps.sp");
    Settings dense;
    dense.solver = windowfit::mna::LinearSolver::dense;
    Settings sparse;
    sparse.solver = windowfit::mna::LinearSolver::sparse;
    auto by_dense = measure(deck, run_transient(deck, dense));
    auto by_sparse = measure(deck, run_transient(deck, sparse));
    ASSERT_EQ(by_dense.size(), by_sparse.size());
    for (size_t index = 0; index < by_dense.size(); ++index)
        EXPECT_NEAR(by_dense[index].value, by_sparse[index].value, 1e-17) << by_dense[index].name;
}

// 1.8 V held by .ic and released into 100 ohm and 1 pF: 50% at tau ln 2 and
// 10% at tau ln 10, with tau = 100 ps; the print step is 1 ns, so the step
// control has to find the fast start on its own
TEST(TransientHand, InitialConditionReleasedIntoRc)
{
    Deck deck = read_spice_text(R"(released rc
vin in 0 0
r1 in n1 100
c1 n1 0 1p
.ic v(n1)=1.8
.tran 1n 100n
.meas tran half WHEN v(n1)=0.9 FALL=1
.meas tran tenth WHEN v(n1)=0.18 FALL=1
.end
)",
                                "released.sp");
    for (Integration method : both_methods) {
        EXPECT_NEAR(measured(deck, with_method(method), "half"), 100e-12 * std::log(2.0), 0.02 * 69.3e-12);
        EXPECT_NEAR(measured(deck, with_method(method), "tenth"), 100e-12 * std::log(10.0), 0.02 * 230e-12);
    }
}

// a 50 ns ramp from time zero into 1 kohm and 20 fF: at 0.2% of the swing,
// reached by the input at 100 ps, the output lags by tau (1 - exp(-t / tau))
// with t about 120 ps, 19.95 ps
TEST(TransientHand, SlowRampFromTimeZero)
{
    Deck deck = read_spice_text(R"(slow ramp
vin in 0 pwl(0 0 50n 1.8)
r1 in n1 1k
c1 n1 0 20f
.tran 1n 100n
.meas tran early TRIG v(in) VAL=0.0036 RISE=1 TARG v(n1) VAL=0.0036 RISE=1
.end
)",
                                "slow_ramp.sp");
    double expected = 20e-12 * (1 - std::exp(-6.0));
    for (Integration method : both_methods)
        EXPECT_NEAR(measured(deck, with_method(method), "early"), expected, 0.05 * expected);
}

TEST(TransientStepping, CornersARoundingStepApart)
{
    // eight periods of 2.5 ns sum to one rounding step below the 20 ns stop;
    // ngspice-45 gives d = 17.68 ps with the trapezoidal rule
    Deck deck = read_spice_text(R"(clock to the stop time
vin in 0 pulse(0 1.8 0 50p 50p 1.2n 2.5n)
r1 in n1 1k
c1 n1 0 20f
.tran 10p 20n
.meas tran d TRIG v(in) VAL=0.9 RISE=2 TARG v(n1) VAL=0.9 RISE=2
.end
)",
                                "clock.sp");
    EXPECT_NEAR(measured(deck, Settings{}, "d"), 17.68e-12, 0.05 * 17.68e-12);
}

TEST(TransientStepping, ResistiveDeckWithCloseCornersEnds)
{
    Deck deck = read_spice_text(R"(close corners, resistors only
vin in 0 pwl(0 0 1n 0 1.0000000000000003n 1.8 2n 1.8)
r1 in out 1k
r2 out 0 1k
.tran 10p 4n
.end
)",
                                "close.sp");
    Result result = run_transient(deck, Settings{});
    EXPECT_LT(result.times.size(), 2000u);
    EXPECT_EQ(result.times.back(), 4e-9);
    EXPECT_NEAR(node_at(deck, result, result.times.size() - 1, "out"), 0.9, 1e-9);
}

TEST(TransientStepping, TwoPhaseClockPastAThousandPeriods)
{
    // corners of the two phases land one rounding step apart near 120 ns, a
    // few ulps closer than ngspice's breakpoint spacing; ngspice-45 gives
    // late = 7.354 ps with the trapezoidal rule
    Deck deck = read_spice_text(R"(two-phase clock on rc loads
v1 ck 0 pulse(0 1.8 0 10p 10p 490p 1n)
v2 ckb 0 pulse(1.8 0 0.5n 10p 10p 490p 1n)
r1 ck a 1k
c1 a 0 10f
r2 ckb b 1k
c2 b 0 10f
cc a b 2f
.tran 1p 200n
.meas tran late TRIG v(ck) VAL=0.9 RISE=121 TARG v(a) VAL=0.9 RISE=121
.end
)",
                                "two_phase.sp");
    EXPECT_NEAR(measured(deck, Settings{}, "late"), 7.354e-12, 2e-12);
}

TEST(TransientStepping, VerticalEdgeAcrossACapacitor)
{
    // the charge of cin jumps inside the first step after 100 ps at any step
    // size, so that step stands after its last retake; ngspice-45 gives
    // half = 105.88 ps with the trapezoidal rule
    Deck deck = read_spice_text(R"(vertical edge across a capacitor
v1 in 0 pwl(0 0 100p 0 100.000001p 1.8)
cin in 0 2f
cm in a 0.5f
r1 in a 5k
c1 a 0 2f
.tran 1p 1n
.meas tran half WHEN v(a)=0.9 RISE=1
.end
)",
                                "vertical.sp");
    EXPECT_NEAR(measured(deck, Settings{}, "half"), 105.88e-12, 2e-12);
}

TEST(TransientOperatingPoint, LinearSupplyNeedsNoLimit)
{
    // only the nodes of a diode are limited in the operating point, so a 40 V
    // divider is solved at once
    Deck deck = read_spice_text("divider\nvdd vdd 0 40\nr1 vdd mid 1k\nr2 mid 0 1k\n.tran 1p 2p\n.end\n",
                                "divider.sp");
    Transient transient(deck.circuit, Settings{}, {1e-12, 2e-12});
    transient.start();
    EXPECT_NEAR(transient.solution()[static_cast<size_t>(deck.circuit.find_node("mid") - 1)], 20.0, 1e-9);
}

TEST(TransientInput, DeckWithoutTranIsAnError)
{
    Deck deck = read_spice_text("no tran\nr1 a 0 1k\nv1 a 0 1\n.end\n", "no_tran.sp");
    EXPECT_THROW(run_transient(deck, Settings{}), windowfit::mna::InputError);
}

TEST(TransientInput, TopologyIsCheckedFirst)
{
    Deck deck = read_spice_text("float\nv1 a 0 1\nc1 a b 1p\n.tran 1p 2p\n.end\n", "float.sp");
    EXPECT_THROW(run_transient(deck, Settings{}), windowfit::mna::TopologyError);
}

}
