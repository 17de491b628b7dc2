#include "measure/recursion.h"

#include <gtest/gtest.h>

#include <stdexcept>
#include <vector>

namespace windowfit {
namespace {

using measure::Ladder;
using measure::ladder_input;
using measure::ladder_recursion;
using mna::Integration;

// 1k and 10f at a 10p step make C/h equal to G; the input ramps 0.36 V a step
constexpr double step = 10e-12;

Ladder ladder(int sections)
{
    Ladder ladder;
    ladder.sections = sections;
    return ladder;
}

TEST(LadderInput, RampThenFlat)
{
    EXPECT_DOUBLE_EQ(ladder_input(ladder(1), -1e-12), 0);
    EXPECT_DOUBLE_EQ(ladder_input(ladder(1), 25e-12), 0.9);
    EXPECT_DOUBLE_EQ(ladder_input(ladder(1), 80e-12), 1.8);
}

TEST(LadderRecursion, OneSectionBackwardEuler)
{
    // (C/h + G) v1 = C/h v0 + G u1, so v1 = (v0 + u1) / 2 = (0 + 0.36) / 2 = 0.18
    // and v2 = (v1 + u2) / 2 = (0.18 + 0.72) / 2 = 0.45
    auto voltages = ladder_recursion(ladder(1), Integration::backward_euler, step, 2);
    ASSERT_EQ(voltages.size(), 3u);
    EXPECT_EQ(voltages[0], std::vector<double>{0});
    EXPECT_NEAR(voltages[1][0], 0.18, 1e-12);
    EXPECT_NEAR(voltages[2][0], 0.45, 1e-12);
}

TEST(LadderRecursion, OneSectionTrapezoidal)
{
    // (2C/h + G) v1 = (2C/h - G) v0 + G (u1 + u0), so v1 = (v0 + u1 + u0) / 3 = 0.36 / 3 = 0.12
    // and v2 = (v1 + u2 + u1) / 3 = (0.12 + 0.72 + 0.36) / 3 = 0.4
    auto voltages = ladder_recursion(ladder(1), Integration::trapezoidal, step, 2);
    ASSERT_EQ(voltages.size(), 3u);
    EXPECT_NEAR(voltages[1][0], 0.12, 1e-12);
    EXPECT_NEAR(voltages[2][0], 0.4, 1e-12);
}

TEST(LadderRecursion, TwoSectionsOneBackwardEulerStep)
{
    // 3 v1 - v2 = 0.36 and -v1 + 2 v2 = 0, so v1 = 2 v2 and 5 v2 = 0.36: v2 = 0.072, v1 = 0.144
    auto voltages = ladder_recursion(ladder(2), Integration::backward_euler, step, 1);
    ASSERT_EQ(voltages.size(), 2u);
    ASSERT_EQ(voltages[1].size(), 2u);
    EXPECT_NEAR(voltages[1][0], 0.144, 1e-12);
    EXPECT_NEAR(voltages[1][1], 0.072, 1e-12);
}

TEST(LadderRecursion, BadArgumentsFail)
{
    EXPECT_THROW(ladder_recursion(ladder(0), Integration::trapezoidal, step, 1), std::invalid_argument);
    EXPECT_THROW(ladder_recursion(ladder(1), Integration::trapezoidal, 0, 1), std::invalid_argument);
    EXPECT_THROW(ladder_recursion(ladder(1), Integration::trapezoidal, -step, 1), std::invalid_argument);
    EXPECT_THROW(ladder_recursion(ladder(1), Integration::trapezoidal, step, 0), std::invalid_argument);
}

}
}
