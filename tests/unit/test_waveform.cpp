#include "tran/waveform.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <vector>

namespace windowfit {
namespace {

using mna::Waveform;
using tran::PulseDefaults;
using tran::breakpoints;
using tran::source_value;

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

Waveform pulse(std::vector<double> parameters)
{
    return {Waveform::Shape::pulse, std::move(parameters)};
}

Waveform pwl(std::vector<double> parameters)
{
    return {Waveform::Shape::pwl, std::move(parameters)};
}

void expect_times(const std::vector<double>& actual, const std::vector<double>& expected)
{
    ASSERT_EQ(actual.size(), expected.size());
    for (size_t index = 0; index < expected.size(); ++index)
        EXPECT_NEAR(actual[index], expected[index], 1e-6 * ps) << "breakpoint " << index;
}

TEST(PulseValue, EveryPartOfTwoPeriods)
{
    // td 10p, tr 20p, tf 30p, pw 100p, per 300p
    Waveform source = pulse({0.2, 1.2, 10 * ps, 20 * ps, 30 * ps, 100 * ps, 300 * ps});
    PulseDefaults defaults{1 * ps, 1 * ns};

    EXPECT_DOUBLE_EQ(source_value(source, 0, defaults), 0.2);
    EXPECT_DOUBLE_EQ(source_value(source, 5 * ps, defaults), 0.2);
    EXPECT_NEAR(source_value(source, 20 * ps, defaults), 0.7, 1e-12);
    EXPECT_DOUBLE_EQ(source_value(source, 80 * ps, defaults), 1.2);
    EXPECT_NEAR(source_value(source, 145 * ps, defaults), 0.7, 1e-12);
    EXPECT_DOUBLE_EQ(source_value(source, 200 * ps, defaults), 0.2);

    // second period starts at 310p
    EXPECT_DOUBLE_EQ(source_value(source, 305 * ps, defaults), 0.2);
    EXPECT_NEAR(source_value(source, 320 * ps, defaults), 0.7, 1e-9);
    EXPECT_DOUBLE_EQ(source_value(source, 400 * ps, defaults), 1.2);
    EXPECT_NEAR(source_value(source, 445 * ps, defaults), 0.7, 1e-9);
}

TEST(PulseValue, LeftOutOrZeroEdgesTakeThePrintStep)
{
    PulseDefaults defaults{2 * ps, 1 * ns};
    for (const Waveform& source : {pulse({0, 1, 10 * ps, 0, 0, 100 * ps, 300 * ps}), pulse({0, 1, 10 * ps})}) {
        EXPECT_NEAR(source_value(source, 11 * ps, defaults), 0.5, 1e-9);
        EXPECT_NEAR(source_value(source, 12 * ps, defaults), 1, 1e-9);
    }

    // the fall is seen only with a width and period of its own
    Waveform given_width = pulse({0, 1, 10 * ps, 0, 0, 100 * ps, 300 * ps});
    EXPECT_NEAR(source_value(given_width, 113 * ps, defaults), 0.5, 1e-9);
    EXPECT_NEAR(source_value(given_width, 114 * ps, defaults), 0, 1e-9);
}

TEST(PulseValue, LeftOutOrZeroWidthAndPeriodTakeTheStopTime)
{
    PulseDefaults defaults{1 * ps, 1 * ns};
    for (const Waveform& source :
         {pulse({0, 1, 10 * ps, 5 * ps, 5 * ps}), pulse({0, 1, 10 * ps, 5 * ps, 5 * ps, 0, 0})}) {
        EXPECT_DOUBLE_EQ(source_value(source, 500 * ps, defaults), 1);
        EXPECT_DOUBLE_EQ(source_value(source, 1 * ns, defaults), 1);
        expect_times(breakpoints(source, defaults), {10 * ps, 15 * ps});
    }
}

TEST(PwlValue, BeforeBetweenLastAndAfter)
{
    Waveform source = pwl({1 * ns, 0.5, 2 * ns, 1.5, 4 * ns, 0.7});
    PulseDefaults defaults{1 * ps, 5 * ns};

    EXPECT_DOUBLE_EQ(source_value(source, 0, defaults), 0.5);
    EXPECT_DOUBLE_EQ(source_value(source, 1 * ns, defaults), 0.5);
    EXPECT_NEAR(source_value(source, 1.5 * ns, defaults), 1.0, 1e-12);
    EXPECT_DOUBLE_EQ(source_value(source, 2 * ns, defaults), 1.5);
    EXPECT_NEAR(source_value(source, 3 * ns, defaults), 1.1, 1e-12);
    EXPECT_DOUBLE_EQ(source_value(source, 4 * ns, defaults), 0.7);
    EXPECT_DOUBLE_EQ(source_value(source, 5 * ns, defaults), 0.7);
}

TEST(Breakpoints, PeriodicPulseInsideTheRun)
{
    // corners at 0, 20p, 120p and 150p of each 300p period; 0 and 720p fall outside
    Waveform source = pulse({0, 1, 0, 20 * ps, 30 * ps, 100 * ps, 300 * ps});
    auto times = breakpoints(source, {1 * ps, 700 * ps});

    expect_times(times, {20 * ps, 120 * ps, 150 * ps, 300 * ps, 320 * ps, 420 * ps, 450 * ps, 600 * ps, 620 * ps});
    EXPECT_TRUE(std::is_sorted(times.begin(), times.end()));
}

TEST(Breakpoints, PwlPointsInsideTheRun)
{
    Waveform source = pwl({0, 0, 1 * ns, 1, 2 * ns, 0, 5 * ns, 1});
    EXPECT_EQ(breakpoints(source, {1 * ps, 2 * ns}), (std::vector<double>{1 * ns, 2 * ns}));
    EXPECT_EQ(breakpoints(source, {1 * ps, 6 * ns}), (std::vector<double>{1 * ns, 2 * ns, 5 * ns}));
}

}
}
