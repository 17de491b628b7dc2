#include "spice/reader.h"
#include "tran/measure.h"

#include <gtest/gtest.h>

#include <algorithm>

#include <stdexcept>
#include <string>
#include <vector>

namespace windowfit {
namespace {

using spice::Edge;
using tran::crossing_count;
using tran::crossing_time;

// three pulses of 0 to 1 V, one point a second
const std::vector<double> times{0, 1, 2, 3, 4, 5, 6};
const std::vector<double> pulses{0, 1, 0, 1, 0, 1, 0};

TEST(CrossingTime, RiseFallAndCrossWithCountsOneAndTwo)
{
    EXPECT_DOUBLE_EQ(*crossing_time(times, pulses, 0.25, Edge::rise, 1), 0.25);
    EXPECT_DOUBLE_EQ(*crossing_time(times, pulses, 0.25, Edge::rise, 2), 2.25);
    EXPECT_DOUBLE_EQ(*crossing_time(times, pulses, 0.25, Edge::fall, 1), 1.75);
    EXPECT_DOUBLE_EQ(*crossing_time(times, pulses, 0.25, Edge::fall, 2), 3.75);
    EXPECT_DOUBLE_EQ(*crossing_time(times, pulses, 0.25, Edge::cross, 1), 0.25);
    EXPECT_DOUBLE_EQ(*crossing_time(times, pulses, 0.25, Edge::cross, 2), 1.75);
}

TEST(CrossingTime, InterpolatesBetweenUnevenPoints)
{
    // 1p + (0.5 - 0.2) / (1.0 - 0.2) * (3p - 1p) = 1p + 0.375 * 2p = 1.75p
    auto time = crossing_time({0, 1e-12, 3e-12}, {0, 0.2, 1.0}, 0.5, Edge::rise, 1);
    ASSERT_TRUE(time);
    EXPECT_DOUBLE_EQ(*time, 1.75e-12);
}

TEST(CrossingTime, TouchAtTheLevelRisesAndFalls)
{
    // as in ngspice-45: 0 V, 0.9 V, 0 V, 1.8 V at 1 ns steps against 0.9 V
    // gives a fall at 1 ns, a second cross at 1 ns and a third at 2.5 ns
    const std::vector<double> at{0, 1e-9, 2e-9, 3e-9};
    const std::vector<double> touch{0, 0.9, 0, 1.8};
    EXPECT_DOUBLE_EQ(*crossing_time(at, touch, 0.9, Edge::rise, 1), 1e-9);
    EXPECT_DOUBLE_EQ(*crossing_time(at, touch, 0.9, Edge::fall, 1), 1e-9);
    EXPECT_DOUBLE_EQ(*crossing_time(at, touch, 0.9, Edge::cross, 2), 1e-9);
    EXPECT_DOUBLE_EQ(*crossing_time(at, touch, 0.9, Edge::cross, 3), 2.5e-9);

    // the mirror image, from above
    const std::vector<double> dip{1.8, 0.9, 1.8};
    EXPECT_DOUBLE_EQ(*crossing_time({0, 1e-9, 2e-9}, dip, 0.9, Edge::rise, 1), 1e-9);
}

TEST(CrossingTime, PlateauAtTheLevelHasNoTime)
{
    EXPECT_THROW(crossing_time({0, 1, 2, 3}, {1, 0.5, 0.5, 0}, 0.5, Edge::rise, 1), std::domain_error);
}

TEST(CrossingTime, CrossingBeforeStartIsIgnored)
{
    EXPECT_DOUBLE_EQ(*crossing_time(times, pulses, 0.25, Edge::rise, 1, 1.0), 2.25);
    EXPECT_EQ(crossing_count(times, pulses, 0.25, Edge::rise), 3);
    EXPECT_EQ(crossing_count(times, pulses, 0.25, Edge::rise, 1.0), 2);
}

TEST(CrossingTime, LevelNeverCrossedGivesNothing)
{
    EXPECT_FALSE(crossing_time(times, pulses, 2.0, Edge::cross, 1));
    EXPECT_EQ(crossing_count(times, pulses, 2.0, Edge::cross), 0);
    EXPECT_FALSE(crossing_time(times, pulses, 0.25, Edge::fall, 4));
    EXPECT_EQ(crossing_count(times, pulses, 0.25, Edge::fall), 3);
}

const std::string deck_head = "measured stage\n"
                              "v1 in 0 1\n"
                              "r1 in out 1k\n"
                              "c1 out 0 1f\n"
                              ".tran 1p 4p\n";

// in steps to 1 V in the first picosecond; out crosses 0.5 V rising at 2.5p and falling at 3.5p
tran::Result stage_result(const spice::Deck& deck)
{
    tran::Result result;
    for (int unknown = 0; unknown < deck.circuit.unknown_count(); ++unknown)
        result.names.push_back(deck.circuit.unknown_name(unknown));
    result.times = {0, 1e-12, 2e-12, 3e-12, 4e-12};
    std::vector<double> input{0, 1, 1, 1, 1};
    std::vector<double> output{0, 0, 0.25, 0.75, 0.25};
    int in = deck.circuit.find_node("in");
    int out = deck.circuit.find_node("out");
    for (size_t point = 0; point < result.times.size(); ++point) {
        std::vector<double> values(static_cast<size_t>(deck.circuit.unknown_count()), 0.0);
        values[static_cast<size_t>(in - 1)] = input[point];
        values[static_cast<size_t>(out - 1)] = output[point];
        result.values.push_back(values);
    }
    return result;
}

TEST(Measure, TriggerTargetAndWhenInDeckOrder)
{
    spice::Deck deck = spice::read_spice_text(
        deck_head + ".meas tran delay TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1\n"
                    ".meas tran backwards TRIG v(out) VAL=0.5 RISE=1 TARG v(in) VAL=0.5 RISE=1\n"
                    ".meas tran out_fall WHEN v(out)=0.5 FALL=1\n.end\n",
        "deck.sp");
    auto values = tran::measure(deck, stage_result(deck));

    ASSERT_EQ(values.size(), 3u);
    EXPECT_EQ(values[0].name, "delay");
    EXPECT_NEAR(values[0].value, 2e-12, 1e-24);
    EXPECT_EQ(values[1].name, "backwards");
    EXPECT_NEAR(values[1].value, -2e-12, 1e-24);
    EXPECT_EQ(values[2].name, "out_fall");
    EXPECT_NEAR(values[2].value, 3.5e-12, 1e-24);
}

void expect_measurement_error(const std::string& card, const std::string& name, const std::string& ending)
{
    spice::Deck deck = spice::read_spice_text(deck_head + card + ".end\n", "deck.sp");
    try {
        tran::measure(deck, stage_result(deck));
        ADD_FAILURE() << name << " was measured";
    } catch (const tran::MeasurementError& error) {
        std::string message = error.what();
        EXPECT_EQ(error.measurement, name);
        EXPECT_NE(message.find("deck.sp:6: measurement " + name + ": v(out) does not reach "), std::string::npos)
            << message;
        EXPECT_NE(message.find(ending), std::string::npos) << message;
    }
}

TEST(Measure, MissingCrossingNamesMeasurementNodeAndCount)
{
    expect_measurement_error(".meas tran second_rise WHEN v(out)=0.5 RISE=2\n", "second_rise",
                             "0.5 on rise 2 (1 found)");
    expect_measurement_error(".meas tran too_high TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=2 CROSS=1\n", "too_high",
                             "2 on cross 1 (0 found)");
}


// the node follows a step to 1 V and then one to -0.5 V; max and min are
// its extreme samples
TEST(MeasureExtremes, MaxAndMinOverEveryAcceptedPoint)
{
    spice::Deck deck = spice::read_spice_text("extremes\n"
                                              "vin in 0 pwl(0 0 10p 0 20p 1 100p 1 110p -0.5)\n"
                                              "r1 in n1 1k\n"
                                              "c1 n1 0 1f\n"
                                              ".tran 1p 200p\n"
                                              ".meas tran peak MAX v(n1)\n"
                                              ".meas tran trough min v(n1)\n"
                                              ".end\n",
                                              "extremes.sp");
    ASSERT_EQ(deck.measurements.size(), 2u);
    EXPECT_EQ(deck.measurements[0].extremum, spice::Extremum::max);
    EXPECT_EQ(deck.measurements[1].extremum, spice::Extremum::min);

    tran::Result result = tran::run_transient(deck, tran::Settings{});
    auto values = tran::measure(deck, result);
    auto voltages = result.node_voltage(deck.circuit.find_node("n1"));
    double highest = voltages.front(), lowest = voltages.front();
    for (double voltage : voltages) {
        highest = std::max(highest, voltage);
        lowest = std::min(lowest, voltage);
    }
    ASSERT_EQ(values.size(), 2u);
    EXPECT_EQ(values[0].value, highest);
    EXPECT_EQ(values[1].value, lowest);
    EXPECT_GT(highest, 0.999);
    EXPECT_LT(lowest, -0.49);
}

TEST(MeasureExtremes, MissingOrUnknownNodeFails)
{
    for (const char* card : {".meas tran peak max", ".meas tran peak max v(nowhere)", ".meas tran peak max v(n1) rise=1"}) {
        std::string text = std::string("extremes\nvin n1 0 1\nr1 n1 0 1k\n.tran 1p 10p\n") + card + "\n.end\n";
        EXPECT_THROW(spice::read_spice_text(text, "extremes.sp"), mna::InputError) << card;
    }
}
}
}
