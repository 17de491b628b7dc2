#include "measure/refine.h"

#include <gtest/gtest.h>

#include <cmath>

namespace windowfit {
namespace {

using measure::Grid;
using measure::GridValues;
using measure::refine;
using measure::RefineError;

constexpr double ps = 1e-12;

// a + b x + c y + d x y is its own bilinear interpolation, so nothing is added
TEST(Refine, BilinearTableNeedsNoPoint)
{
    auto bilinear = [](double x, double y) { return GridValues{(3 + 2 * x + 5 * y + 7 * x * y) * ps, (1 + x) * ps}; };
    auto refined = refine(Grid{{0, 1, 3}, {0, 2, 5}}, bilinear, "bilinear");
    EXPECT_EQ(refined.added_first, 0);
    EXPECT_EQ(refined.added_second, 0);
    EXPECT_LT(refined.worst_share, 1e-6);
    ASSERT_EQ(refined.values.size(), 3u);
    EXPECT_DOUBLE_EQ(refined.values[2][1][0], (3 + 6 + 10 + 42) * ps);
}

// k x^2 misses its chord by k/4 at the centre of [0, 1], against the 0.5 ps floor
TEST(Refine, CentreJustPastTheFloorIsSplitAndJustInsideIsNot)
{
    auto curved = [](double k) {
        return [k](double x, double) { return GridValues{k * x * x, 0.0}; };
    };
    auto past = refine(Grid{{0, 1}, {0, 1}}, curved(4 * 1.01 * 0.5 * ps), "past");
    EXPECT_EQ(past.added_first, 1);
    EXPECT_EQ(past.added_second, 0);
    EXPECT_EQ(past.grid.first, (std::vector<double>{0, 0.5, 1}));
    EXPECT_LT(past.worst_share, 1);

    auto inside = refine(Grid{{0, 1}, {0, 1}}, curved(4 * 0.99 * 0.5 * ps), "inside");
    EXPECT_EQ(inside.added_first, 0);
    EXPECT_NEAR(inside.worst_share, 0.99, 1e-9);
}

// above 40 ps the 1.25% share rules: a centre of 100 ps may miss by 1.25 ps
TEST(Refine, ShareRulesAboveTheFloor)
{
    EXPECT_NEAR(measure::centre_share(100 * ps, 101.25 * ps, {}), 1.0, 1e-9);
    EXPECT_NEAR(measure::centre_share(100 * ps, 98.75 * ps, {}), 1.0, 1e-9);
    EXPECT_NEAR(measure::centre_share(10 * ps, 10.5 * ps, {}), 1.0, 1e-9);
}

// a step never meets the bound, however often it is halved
TEST(Refine, StepThatNeverMeetsTheBoundIsAnError)
{
    auto step = [](double x, double) { return GridValues{x > 0.3 ? 100 * ps : 0.0, 0.0}; };
    try {
        refine(Grid{{0, 1}, {0, 1}}, step, "inv_1 cell_rise", 3);
        FAIL() << "no error";
    } catch (const RefineError& error) {
        EXPECT_NE(std::string(error.what()).find("inv_1 cell_rise: an interval's centre or edge still misses"), std::string::npos)
            << error.what();
    }
}

TEST(Refine, BadAxisOrValueIsAnError)
{
    auto flat = [](double, double) { return GridValues{1 * ps, 1 * ps}; };
    EXPECT_THROW(refine(Grid{{0}, {0, 1}}, flat, "one point"), RefineError);
    EXPECT_THROW(refine(Grid{{1, 0}, {0, 1}}, flat, "falling"), RefineError);
    EXPECT_THROW(refine(Grid{{0, 0}, {0, 1}}, flat, "repeated"), RefineError);
    auto broken = [](double x, double) { return GridValues{x > 0.5 ? NAN : 0.0, 0.0}; };
    EXPECT_THROW(refine(Grid{{0, 1}, {0, 1}}, broken, "nan"), RefineError);
}

// the transition's miss splits the grid as the delay's does
TEST(Refine, EitherQuantityCanSplit)
{
    auto curved_second = [](double x, double) { return GridValues{0.0, 4 * 1.01 * 0.5 * ps * x * x}; };
    EXPECT_EQ(refine(Grid{{0, 1}, {0, 1}}, curved_second, "transition").added_first, 1);
}

// the axis that bends is split, and both when both do
TEST(Refine, OnlyTheAxisThatBendsIsSplit)
{
    double k = 4 * 1.5 * 0.5 * ps;
    auto along_second = refine(Grid{{0, 1}, {0, 1}}, [k](double, double y) { return GridValues{k * y * y, 0.0}; }, "y");
    EXPECT_EQ(along_second.added_first, 0);
    EXPECT_EQ(along_second.added_second, 1);

    auto both = refine(Grid{{0, 1}, {0, 1}}, [k](double x, double y) { return GridValues{k * (x * x + y * y), 0.0}; }, "xy");
    EXPECT_EQ(both.added_first, 1);
    EXPECT_EQ(both.added_second, 1);
    EXPECT_LE(both.worst_share, 1);
}


// a bend on the grid's outer edge that the centre test averages away: k x^2
// only on the y = 0 edge, so the centre misses by half of what the edge does
TEST(Refine, BendOnTheOuterEdgeIsSplit)
{
    double k = 4 * 1.5 * 0.5 * ps;
    auto edge_only = [k](double x, double y) { return GridValues{k * x * x * (1 - y), 0.0}; };
    auto refined = refine(Grid{{0, 1}, {0, 1}}, edge_only, "edge");
    EXPECT_EQ(refined.added_first, 1);
    EXPECT_LE(refined.worst_share, 1);
}
}
}
