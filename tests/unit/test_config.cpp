#include "config/sample.h"
#include "config/toml_values.h"
#include "reader_helpers.h"

#include <gtest/gtest.h>

#include <string>

namespace {

using namespace windowfit;
using reader_testing::contains;
using reader_testing::input_failure;

std::string config_case(const std::string& name)
{
    return std::string(WINDOWFIT_SOURCE_DIR) + "/tests/cases/config/" + name;
}

TEST(ConfigValues, ReadsTextsAndNumbers)
{
    std::string file = config_case("values.toml");
    toml::table root = config::read_table(file);
    EXPECT_EQ(config::text_of(file, root, "name"), "values");
    EXPECT_DOUBLE_EQ(config::number_of(file, root, "count"), 4);
    EXPECT_DOUBLE_EQ(config::number_of(file, root, "step"), 1.25e-12);
    EXPECT_TRUE(config::has(root, "part"));
    EXPECT_FALSE(config::has(root, "absent"));
    EXPECT_EQ(config::text_of(file, *root.get_as<toml::table>("part"), "name"), "inner");
}

TEST(ConfigValues, WrongTypeNamesTheLineOfTheValue)
{
    std::string file = config_case("values.toml");
    toml::table root = config::read_table(file);

    auto failure = input_failure([&] { config::text_of(file, root, "label"); });
    EXPECT_EQ(failure.line, 5);
    EXPECT_TRUE(contains(failure.message, "values.toml:5: label must be a string"));

    failure = input_failure([&] { config::texts_of(file, root, "corners"); });
    EXPECT_EQ(failure.line, 4);
    EXPECT_TRUE(contains(failure.message, "values.toml:4: corners must hold strings only"));

    failure = input_failure([&] { config::texts_of(file, root, "cells"); });
    EXPECT_EQ(failure.line, 7);
    EXPECT_TRUE(contains(failure.message, "cells must be an array of strings"));

    failure = input_failure([&] { config::number_of(file, root, "name"); });
    EXPECT_EQ(failure.line, 1);
    EXPECT_TRUE(contains(failure.message, "values.toml:1: name must be a number"));

    failure = input_failure([&] { config::number_of(file, root, "huge"); });
    EXPECT_EQ(failure.line, 6);
    EXPECT_TRUE(contains(failure.message, "values.toml:6: huge must be a finite number"));
}

TEST(ConfigValues, MissingKeyNamesTheLineOfItsTable)
{
    std::string file = config_case("values.toml");
    toml::table root = config::read_table(file);
    const toml::table& part = *root.get_as<toml::table>("part");

    auto failure = input_failure([&] { config::number_of(file, part, "step"); });
    EXPECT_EQ(failure.line, 9);
    EXPECT_TRUE(contains(failure.message, "values.toml:9: step must be a number"));

    failure = input_failure([&] { config::text_of(file, part, "label"); });
    EXPECT_EQ(failure.line, 9);
}

TEST(ConfigValues, MissingOrGarbledFileNamesFileAndLine)
{
    auto failure = input_failure([] { config::read_table(config_case("no_such.toml")); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_TRUE(contains(failure.message, "no_such.toml:0: "));

    std::string garbled = std::string(WINDOWFIT_SOURCE_DIR) + "/tests/cases/sample/garbled.toml";
    failure = input_failure([&] { config::read_table(garbled); });
    EXPECT_EQ(failure.line, 3);
    EXPECT_TRUE(contains(failure.message, "garbled.toml:3: "));
}

TEST(SampleConfig, ReadsTheProjectSample)
{
    config::Sample sample = config::read_sample(std::string(WINDOWFIT_SOURCE_DIR) + "/config/sample.toml");
    EXPECT_EQ(sample.name, "windowfit_sample");
    ASSERT_EQ(sample.cells.size(), 4u);

    const config::SampleCell& nand = sample.cells[2];
    EXPECT_EQ(nand.name, "sky130_fd_sc_hd__nand2_1");
    ASSERT_EQ(nand.arcs.size(), 2u);
    EXPECT_EQ(nand.arcs[1].from, "B");
    EXPECT_EQ(nand.arcs[1].type, "combinational");
    EXPECT_EQ(nand.arcs[1].side, (std::map<std::string, bool>{{"A", true}}));

    const config::SampleCell& flop = sample.cells[3];
    EXPECT_EQ(flop.clock, "CLK");
    ASSERT_TRUE(flop.flip_flop.has_value());
    EXPECT_EQ(flop.flip_flop->next_state, "D");
    EXPECT_EQ(flop.arcs[0].data, "D");
    EXPECT_EQ(flop.slave.size(), 3u);
    EXPECT_FALSE(flop.capacitance_side.at("CLK").at("D"));
}

TEST(SampleConfig, ErrorsNameFileAndLine)
{
    auto sample_case = [](const std::string& name) {
        return std::string(WINDOWFIT_SOURCE_DIR) + "/tests/cases/sample/" + name;
    };
    auto failure = input_failure([&] { config::read_sample(sample_case("bad_sense.toml")); });
    EXPECT_EQ(failure.line, 9);
    EXPECT_TRUE(contains(failure.message, "sense inverting is not a Liberty timing_sense"));

    failure = input_failure([&] { config::read_sample(sample_case("no_cells.toml")); });
    EXPECT_EQ(failure.line, 1);
    EXPECT_TRUE(contains(failure.message, "no [[cell]]"));

    failure = input_failure([&] { config::read_sample(sample_case("no_data_pin.toml")); });
    EXPECT_EQ(failure.line, 9);
    EXPECT_TRUE(contains(failure.message, "names its data pin"));
}

}
