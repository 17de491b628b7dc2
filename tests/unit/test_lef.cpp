#include "kit/lef.h"
#include "reader_helpers.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>

namespace {

namespace fs = std::filesystem;
using namespace windowfit;
using reader_testing::contains;
using reader_testing::input_failure;

fs::path lef_case(const std::string& name)
{
    return fs::path(WINDOWFIT_SOURCE_DIR) / "tests" / "cases" / "lef" / name;
}

TEST(LefArea, SizeOfTheNamedMacro)
{
    EXPECT_DOUBLE_EQ(kit::lef_area(lef_case("cells.lef"), "sample_inv_1"), 1.38 * 2.72);
    EXPECT_DOUBLE_EQ(kit::lef_area(lef_case("cells.lef"), "sample_nand2_1"), 1.84 * 2.72);
    EXPECT_DOUBLE_EQ(kit::lef_area(lef_case("cells.lef"), "sample_inv_16"), 7.36 * 2.72);
}

TEST(LefArea, MissingMacroNamesTheFile)
{
    auto failure = input_failure([] { kit::lef_area(lef_case("cells.lef"), "sample_inv"); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.file, lef_case("cells.lef").string());
    EXPECT_EQ(failure.line, 0);
    EXPECT_TRUE(contains(failure.message, "cells.lef:0: no MACRO sample_inv with a SIZE"));

    // the site's SIZE belongs to no MACRO
    failure = input_failure([] { kit::lef_area(lef_case("cells.lef"), "unithd"); });
    EXPECT_TRUE(contains(failure.message, "cells.lef:0: no MACRO unithd with a SIZE"));
}

TEST(LefArea, UnreadableSizeNamesFileAndLine)
{
    auto failure = input_failure([] { kit::lef_area(lef_case("unreadable_size.lef"), "sample_inv_1"); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.line, 4);
    EXPECT_TRUE(contains(failure.message, "unreadable_size.lef:4: unreadable SIZE of sample_inv_1"));

    failure = input_failure([] { kit::lef_area(lef_case("unreadable_size.lef"), "sample_buf_1"); });
    EXPECT_EQ(failure.line, 8);
    EXPECT_TRUE(contains(failure.message, "unreadable_size.lef:8: unreadable SIZE of sample_buf_1"));
}

TEST(LefArea, MissingFileNamesIt)
{
    auto failure = input_failure([] { kit::lef_area(lef_case("no_such.lef"), "sample_inv_1"); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.line, 0);
    EXPECT_TRUE(contains(failure.message, "no_such.lef:0: cannot open the LEF"));
}

}

TEST(LefPins, DirectionsInFileOrderLowerCased)
{
    auto pins = kit::lef_pins(lef_case("pins.lef"), "sample_ram");
    ASSERT_EQ(pins.size(), 5u);
    EXPECT_EQ(pins[0].name, "din0[0]");
    EXPECT_EQ(pins[0].direction, "input");
    EXPECT_EQ(pins[0].line, 6);
    EXPECT_EQ(pins[2].name, "clk0");
    EXPECT_EQ(pins[3].direction, "output");
    EXPECT_EQ(pins[4].direction, "inout");

    // another macro's pins stay its own
    auto other = kit::lef_pins(lef_case("pins.lef"), "other_ram");
    ASSERT_EQ(other.size(), 1u);
    EXPECT_EQ(other[0].name, "addr");
}

TEST(LefPins, MissingMacroFileOrDirectionWordIsAnError)
{
    auto failure = input_failure([] { kit::lef_pins(lef_case("pins.lef"), "nokit_ram"); });
    EXPECT_TRUE(contains(failure.message, "no MACRO nokit_ram"));
    failure = input_failure([] { kit::lef_pins(lef_case("no_such.lef"), "sample_ram"); });
    EXPECT_TRUE(contains(failure.message, "cannot open the LEF"));
    failure = input_failure([] { kit::lef_pins(lef_case("bare_direction.lef"), "sample_ram"); });
    EXPECT_EQ(failure.line, 5);
    EXPECT_TRUE(contains(failure.message, "DIRECTION of pin din0[0] without a word"));
}
