#include "measure/tran_compare.h"

#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace windowfit {
namespace {

using measure::bound_share;
using measure::crossing_gate;
using measure::crossing_target;
using measure::CrossingError;

constexpr double ps = 1e-12;

TEST(BoundShare, ShareOfTheReferenceAboveTheFloor)
{
    // 5% of 100p is 5p, above the 2p floor: 3p / 5p
    EXPECT_NEAR(bound_share(103 * ps, 100 * ps, crossing_gate), 0.6, 1e-9);
    EXPECT_NEAR(bound_share(97 * ps, 100 * ps, crossing_gate), 0.6, 1e-9);
}

TEST(BoundShare, FloorRulesForShortReference)
{
    // 5% of 10p is 0.5p, so the 2p floor rules: 1p / 2p
    EXPECT_NEAR(bound_share(11 * ps, 10 * ps, crossing_gate), 0.5, 1e-9);
    EXPECT_NEAR(bound_share(-11 * ps, -10 * ps, crossing_gate), 0.5, 1e-9);
}

TEST(BoundShare, JustInsideAndJustPastTheBound)
{
    EXPECT_LT(bound_share(104.9 * ps, 100 * ps, crossing_gate), 1);
    EXPECT_GT(bound_share(105.1 * ps, 100 * ps, crossing_gate), 1);
    EXPECT_LT(bound_share(11.99 * ps, 10 * ps, crossing_gate), 1);
    EXPECT_GT(bound_share(12.01 * ps, 10 * ps, crossing_gate), 1);
}

TEST(BoundShare, TargetShareAndFloor)
{
    // 3.75% of 100p is 3.75p: 3p / 3.75p; 3.75% of 10p is 0.375p, under the 1.5p floor: 1.2p / 1.5p
    EXPECT_NEAR(bound_share(103 * ps, 100 * ps, crossing_target), 0.8, 1e-9);
    EXPECT_NEAR(bound_share(11.2 * ps, 10 * ps, crossing_target), 0.8, 1e-9);
}

TEST(CompareCrossings, BothSharesPerMeasurement)
{
    auto errors = measure::compare_crossings({{"delay", 103 * ps}, {"slew", 11.2 * ps}},
                                             {{"delay", 100 * ps}, {"slew", 10 * ps}, {"unused", 1 * ps}}, "deck.sp");
    ASSERT_EQ(errors.size(), 2u);
    EXPECT_EQ(errors[0].name, "delay");
    EXPECT_DOUBLE_EQ(errors[0].windowfit, 103 * ps);
    EXPECT_DOUBLE_EQ(errors[0].ngspice, 100 * ps);
    EXPECT_NEAR(errors[0].gate_share, 0.6, 1e-9);
    EXPECT_NEAR(errors[0].target_share, 0.8, 1e-9);
    EXPECT_EQ(errors[1].name, "slew");
    EXPECT_NEAR(errors[1].gate_share, 0.6, 1e-9);
    EXPECT_NEAR(errors[1].target_share, 0.8, 1e-9);
}

TEST(CompareCrossings, NameMissingFromNgspiceFails)
{
    try {
        measure::compare_crossings({{"delay", 1 * ps}, {"slew_out", 2 * ps}}, {{"delay", 1 * ps}}, "ladder.sp");
        ADD_FAILURE() << "a measurement without an ngspice value was compared";
    } catch (const std::runtime_error& error) {
        EXPECT_STREQ(error.what(), "ladder.sp: ngspice printed no value for slew_out");
    }
}

CrossingError row(const std::string& name, double gate_share)
{
    return {name, 0, 0, gate_share, 0};
}

TEST(WorstCrossing, LargestGateShareInEitherOrder)
{
    EXPECT_EQ(measure::worst_crossing({row("a", 0.3), row("b", 0.9)}).name, "b");
    EXPECT_EQ(measure::worst_crossing({row("b", 0.9), row("a", 0.3)}).name, "b");
}

TEST(WorstCrossing, FirstOfEqualSharesIsKept)
{
    EXPECT_EQ(measure::worst_crossing({row("a", 0.5), row("b", 0.5)}).name, "a");
}

TEST(WorstCrossing, EmptyListFails)
{
    EXPECT_THROW(measure::worst_crossing({}), std::runtime_error);
}

}
}

// a 1.65 V rail and an ngspice peak of 2.45 V: 0.8 V past the rail, 40 mV allowed
TEST(ComparePeak, ShareOfTheExcursionPastTheRail)
{
    auto error = windowfit::measure::compare_peak("peak_n1", 2.47, 2.45, 1.65, "deck");
    EXPECT_NEAR(error.share, 0.5, 1e-9);
    EXPECT_NEAR(windowfit::measure::compare_peak("peak_n1", 2.43, 2.45, 1.65, "deck").share, 0.5, 1e-9);

    // a trough 0.6 V below ground allows 30 mV
    EXPECT_NEAR(windowfit::measure::compare_peak("trough_n1", -0.57, -0.6, 0.0, "deck").share, 1.0, 1e-9);
}

TEST(ComparePeak, JustInsideAndJustPastTheBound)
{
    EXPECT_LT(windowfit::measure::compare_peak("peak", 2.45 + 0.0399, 2.45, 1.65, "deck").share, 1);
    EXPECT_GT(windowfit::measure::compare_peak("peak", 2.45 + 0.0401, 2.45, 1.65, "deck").share, 1);
    EXPECT_GT(windowfit::measure::compare_peak("peak", 2.45 - 0.0401, 2.45, 1.65, "deck").share, 1);
}

// a peak that barely leaves the rail is held to the 10 mV floor
TEST(ComparePeak, FloorRulesForSmallExcursions)
{
    EXPECT_NEAR(windowfit::measure::compare_peak("peak", 1.705, 1.70, 1.65, "deck").share, 0.5, 1e-9);
    EXPECT_GT(windowfit::measure::compare_peak("peak", 1.7101, 1.70, 1.65, "deck").share, 1);
}

TEST(ComparePeak, NonFiniteValueFails)
{
    EXPECT_THROW(windowfit::measure::compare_peak("peak", NAN, 2.0, 1.65, "deck"), std::runtime_error);
    EXPECT_THROW(windowfit::measure::compare_peak("peak", 2.0, INFINITY, 1.65, "deck"), std::runtime_error);
}

TEST(WorstPeak, LargestShareInEitherOrderAndFirstOfEqual)
{
    using windowfit::measure::PeakError;
    std::vector<PeakError> rows{{"a", 0, 0, 0, 0.2}, {"b", 0, 0, 0, 0.7}};
    EXPECT_EQ(windowfit::measure::worst_peak(rows).name, "b");
    std::swap(rows[0], rows[1]);
    EXPECT_EQ(windowfit::measure::worst_peak(rows).name, "b");
    rows = {{"first", 0, 0, 0, 0.5}, {"second", 0, 0, 0, 0.5}};
    EXPECT_EQ(windowfit::measure::worst_peak(rows).name, "first");
    EXPECT_THROW(windowfit::measure::worst_peak({}), std::runtime_error);
}
