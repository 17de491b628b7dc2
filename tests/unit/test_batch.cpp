#include "ngspice/batch.h"

#include <gtest/gtest.h>

#include <stdexcept>
#include <string>
#include <vector>

namespace windowfit {
namespace {

using ngspice::insert_before_end;
using ngspice::read_measurements;

const std::vector<std::string> names{"delay_out_rise", "output_fall_crossing_time", "slew"};

std::string log_path(const std::string& name)
{
    return std::string(WINDOWFIT_SOURCE_DIR) + "/tests/cases/meas/" + name;
}

void expect_error(const std::string& name, const std::string& part)
{
    try {
        read_measurements(log_path(name), names);
        ADD_FAILURE() << name << " was read";
    } catch (const std::runtime_error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("meas/" + name + part), std::string::npos) << message;
    }
}

TEST(ReadMeasurements, EveryValueOfARealLog)
{
    auto values = read_measurements(log_path("good.txt"), names);
    ASSERT_EQ(values.size(), 3u);
    EXPECT_DOUBLE_EQ(values.at("delay_out_rise"), 1.407792e-11);
    EXPECT_DOUBLE_EQ(values.at("output_fall_crossing_time"), 2.39077e-10);
    EXPECT_DOUBLE_EQ(values.at("slew"), 4.458868e-11);
}

TEST(ReadMeasurements, FailedMeasurementNamesLine)
{
    expect_error("failed.txt", ":28: ngspice could not measure slew");
}

TEST(ReadMeasurements, MissingValueNamesLine)
{
    expect_error("missing_value.txt", ":27: unreadable value of slew");
}

TEST(ReadMeasurements, MissingLineNamesMeasurement)
{
    expect_error("missing_line.txt", ": ngspice printed no value for slew");
}

TEST(ReadMeasurements, ValueThatIsNotANumberNamesLine)
{
    expect_error("not_a_number.txt", ":25: unreadable value of delay_out_rise: 1.4o7792e-11");
}

TEST(ReadMeasurements, ValuePrintedTwiceNamesSecondLine)
{
    expect_error("twice.txt", ":27: output_fall_crossing_time printed twice");
}

TEST(ReadMeasurements, MissingLogFails)
{
    expect_error("no_such.txt", "");
}

const std::string lines = ".meas tran delay WHEN v(out)=0.5 RISE=1\n";

TEST(InsertBeforeEnd, BeforeEndCard)
{
    EXPECT_EQ(insert_before_end("stage\nr1 a 0 1k\n.end\n", lines), "stage\nr1 a 0 1k\n" + lines + ".end\n");
}

TEST(InsertBeforeEnd, CapitalsAndLeadingBlanks)
{
    EXPECT_EQ(insert_before_end("stage\nr1 a 0 1k\n  .END\n", lines), "stage\nr1 a 0 1k\n" + lines + "  .END\n");
}

TEST(InsertBeforeEnd, AppendedWithoutEndCard)
{
    EXPECT_EQ(insert_before_end("stage\nr1 a 0 1k\n", lines), "stage\nr1 a 0 1k\n" + lines);
    EXPECT_EQ(insert_before_end("stage\nr1 a 0 1k", lines), "stage\nr1 a 0 1k\n" + lines);
}

TEST(InsertBeforeEnd, CommentAfterEndCard)
{
    EXPECT_EQ(insert_before_end("stage\nr1 a 0 1k\n.end $ last card\n", lines),
              "stage\nr1 a 0 1k\n" + lines + ".end $ last card\n");
}

TEST(InsertBeforeEnd, ControlBlockEndIsPassed)
{
    std::string control = "stage\nr1 a 0 1k\n.control\nrun\n.endc\n";
    EXPECT_EQ(insert_before_end(control + ".end\n", lines), control + lines + ".end\n");
}

}
}
