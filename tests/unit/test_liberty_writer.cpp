#include "liberty/writer.h"

#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

namespace windowfit::liberty {
namespace {

namespace fs = std::filesystem;

const double not_a_number = std::numeric_limits<double>::quiet_NaN();

// rows grow with index_1 and columns with index_2, and no two entries are equal
Table table_3x3(double base)
{
    Table table;
    table.template_name = "delay_template_3x3";
    table.index_1 = {0.01, 0.2, 1.5};
    table.index_2 = {0.0005, 0.012, 0.18};
    for (int row = 0; row < 3; ++row) {
        std::vector<double> values;
        for (int column = 0; column < 3; ++column)
            values.push_back(base * (1 + row) + 0.37 * column + 0.0013 * row * column);
        table.values.push_back(values);
    }
    return table;
}

Pin input_pin(const std::string& name, double capacitance)
{
    Pin pin;
    pin.name = name;
    pin.direction = "input";
    pin.capacitance = capacitance;
    pin.rise_capacitance = capacitance * 1.02;
    pin.fall_capacitance = capacitance * 0.97;
    pin.max_transition = 1.5;
    return pin;
}

std::vector<PgPin> supply_pins()
{
    return {{"VGND", "primary_ground", "VGND"},
            {"VNB", "pwell", "VNB"},
            {"VPB", "nwell", "VPB"},
            {"VPWR", "primary_power", "VPWR"}};
}

Cell inverter()
{
    Cell cell;
    cell.name = "test_inv";
    cell.area = 3.7536;
    cell.pg_pins = supply_pins();
    cell.leakage = {{"A", 0.0017}, {"!A", 0.0021}};
    cell.pins.push_back(input_pin("A", 0.002353));

    Pin output;
    output.name = "Y";
    output.direction = "output";
    output.function = "(!A)";
    output.max_capacitance = 0.1723;
    output.max_transition = 1.4981;
    TimingArc arc;
    arc.related_pin = "A";
    arc.timing_sense = "negative_unate";
    arc.timing_type = "combinational";
    arc.cell_rise = table_3x3(0.0412);
    arc.cell_fall = table_3x3(0.0287);
    arc.rise_transition = table_3x3(0.0519);
    arc.fall_transition = table_3x3(0.0233);
    output.timing.push_back(arc);
    cell.pins.push_back(output);
    return cell;
}

Cell flip_flop()
{
    Cell cell;
    cell.name = "test_dff";
    cell.area = 20.0192;
    cell.comments = {"this test cell has no setup or hold arcs"};
    cell.pg_pins = supply_pins();
    cell.flip_flop = FlipFlop{"IQ", "IQN", "D", "CLK"};
    cell.leakage = {{"", 0.0093}};

    Pin clock = input_pin("CLK", 0.001742);
    clock.clock = true;
    cell.pins.push_back(clock);
    cell.pins.push_back(input_pin("D", 0.001691));

    Pin output;
    output.name = "Q";
    output.direction = "output";
    output.function = "IQ";
    output.max_capacitance = 0.3127;
    output.max_transition = 1.5;
    TimingArc arc;
    arc.related_pin = "CLK";
    arc.timing_sense = "non_unate";
    arc.timing_type = "rising_edge";
    arc.cell_rise = table_3x3(0.2811);
    arc.cell_fall = table_3x3(0.3054);
    arc.rise_transition = table_3x3(0.0402);
    arc.fall_transition = table_3x3(0.0357);
    output.timing.push_back(arc);
    cell.pins.push_back(output);
    return cell;
}

Library sample_library()
{
    Library library;
    library.name = "windowfit_writer_test";
    library.comments = {"written by the writer tests from a library built in code"};

    Header& header = library.header;
    header.name = library.name;
    header.thresholds.slew_lower_rise = 10;
    header.thresholds.slew_upper_rise = 90;
    header.thresholds.slew_lower_fall = 10;
    header.thresholds.slew_upper_fall = 90;
    header.thresholds.slew_derate = 0.8;
    header.thresholds.derate_given = true;
    header.conditions = {"tt_025C_1v80", 1, 1.8, 25};
    header.default_max_transition = 1.5;
    header.templates["delay_template_3x3"] = {
        "delay_template_3x3", {"input_net_transition", "total_output_net_capacitance"}, {{1, 2, 3}, {1, 2, 3}}, 0};
    header.templates["unused_template"] = {"unused_template", {"input_net_transition"}, {{1, 2}}, 0};

    library.cells = {inverter(), flip_flop()};
    return library;
}

std::optional<WriteError> write_error(const Library& library)
{
    try {
        write_library(library);
    } catch (const WriteError& error) {
        return error;
    }
    return std::nullopt;
}

::testing::AssertionResult contains(const std::string& text, const std::string& part)
{
    if (text.find(part) != std::string::npos)
        return ::testing::AssertionSuccess();
    return ::testing::AssertionFailure() << "'" << text << "' does not contain '" << part << "'";
}

::testing::AssertionResult names(const std::optional<WriteError>& error, const std::string& cell,
                                 const std::string& pin, const std::string& table, const std::string& part)
{
    if (!error)
        return ::testing::AssertionFailure() << "the library was written without an error";
    std::string what = error->what();
    if (error->cell != cell || error->pin != pin || error->table != table)
        return ::testing::AssertionFailure() << "'" << what << "' names cell '" << error->cell << "', pin '"
                                             << error->pin << "' and table '" << error->table << "'";
    for (const std::string& name : {"cell " + cell, pin.empty() ? "" : "pin " + pin, table, part}) {
        if (what.find(name) == std::string::npos)
            return ::testing::AssertionFailure() << "'" << what << "' does not contain '" << name << "'";
    }
    return ::testing::AssertionSuccess();
}

TimingArc& inverter_arc(Library& library)
{
    return library.cells[0].pins[1].timing[0];
}

double read_number(const std::string& text)
{
    double value = 0;
    std::from_chars_result result = std::from_chars(text.data(), text.data() + text.size(), value);
    if (result.ec != std::errc() || result.ptr != text.data() + text.size())
        throw std::runtime_error("'" + text + "' is not a number");
    return value;
}

// every number between quotes on the lines of the group that starts with head
std::vector<double> quoted_numbers(const std::string& text, const std::string& head)
{
    size_t start = text.find(head);
    if (start == std::string::npos)
        throw std::runtime_error("no group " + head);
    size_t end = text.find('}', start);
    std::vector<double> numbers;
    std::string group = text.substr(start + head.size(), end - start - head.size());
    size_t open = group.find('"');
    while (open != std::string::npos) {
        size_t close = group.find('"', open + 1);
        std::stringstream items(group.substr(open + 1, close - open - 1));
        std::string item;
        while (std::getline(items, item, ',')) {
            item.erase(0, item.find_first_not_of(' '));
            numbers.push_back(read_number(item));
        }
        open = group.find('"', close + 1);
    }
    return numbers;
}

TEST(LibertyWriter, SameLibraryGivesTheSameBytes)
{
    std::string first = write_library(sample_library());
    std::string second = write_library(sample_library());
    EXPECT_EQ(first, second);
    EXPECT_FALSE(first.empty());
}

TEST(LibertyWriter, WritesHeaderAndOnlyTheTemplatesInUse)
{
    std::string text = write_library(sample_library());
    EXPECT_TRUE(contains(text, "library (\"windowfit_writer_test\") {\n"));
    EXPECT_TRUE(contains(text, "  delay_model : table_lookup;\n"));
    EXPECT_TRUE(contains(text, "  time_unit : \"1ns\";\n"));
    EXPECT_TRUE(contains(text, "  capacitive_load_unit (1, pf);\n"));
    EXPECT_TRUE(contains(text, "  slew_lower_threshold_pct_rise : 10;\n"));
    EXPECT_TRUE(contains(text, "  slew_derate_from_library : 0.8;\n"));
    EXPECT_TRUE(contains(text, "  nom_voltage : 1.8;\n"));
    EXPECT_TRUE(contains(text, "  default_operating_conditions : \"tt_025C_1v80\";\n"));
    EXPECT_TRUE(contains(text, "  voltage_map (VPB, 1.8);\n"));
    EXPECT_TRUE(contains(text, "  voltage_map (VNB, 0);\n"));
    EXPECT_TRUE(contains(text, "  lu_table_template (\"delay_template_3x3\") {\n"));
    EXPECT_TRUE(contains(text, "    variable_2 : total_output_net_capacitance;\n"));
    EXPECT_EQ(text.find("unused_template"), std::string::npos);
    EXPECT_TRUE(contains(text, "  /* written by the writer tests from a library built in code */\n"));
    EXPECT_TRUE(contains(text, "    /* this test cell has no setup or hold arcs */\n"));
    EXPECT_TRUE(contains(text, "        timing_type : rising_edge;\n"));
    EXPECT_TRUE(contains(text, "    ff (\"IQ\", \"IQN\") {\n"));
}

TEST(LibertyWriter, WritesWhenOnlyWhereGiven)
{
    Library library = sample_library();
    EXPECT_EQ(write_library(library).find("        when :"), std::string::npos);

    library.cells[1].pins[2].timing[0].when = "D";
    EXPECT_TRUE(contains(write_library(library), "        timing_type : rising_edge;\n        when : \"D\";\n"));
}

TEST(LibertyWriter, NumbersReadBackWithinOnePartInABillion)
{
    const double values[] = {0.1,        1.0 / 3,    2.0 / 3,    0.123456789012345, 9.99999999951e-3,
                             1.00000000049, -2.5e-12, 123456.789, 6.02214076e23,     4.9e-324,
                             0,          -0.0,       1e-15,      0.0013,            97.000000001};
    for (double value : values) {
        std::string text = format_number(value);
        double back = read_number(text);
        EXPECT_LE(std::fabs(back - value), 1e-9 * std::fabs(value)) << value << " written as " << text;
    }

    // a table written in full
    Library library = sample_library();
    Table& table = inverter_arc(library).cell_fall;
    table.values[1][2] = 0.123456789012345;
    table.values[2][0] = 1.0 / 3;
    std::string text = write_library(library);
    size_t inverter = text.find("cell (\"test_inv\")");
    ASSERT_NE(inverter, std::string::npos);
    std::vector<double> numbers = quoted_numbers(text.substr(inverter), "cell_fall (\"delay_template_3x3\") {");
    std::vector<double> expected = table.index_1;
    expected.insert(expected.end(), table.index_2.begin(), table.index_2.end());
    for (const std::vector<double>& row : table.values)
        expected.insert(expected.end(), row.begin(), row.end());
    ASSERT_EQ(numbers.size(), expected.size());
    for (size_t i = 0; i < numbers.size(); ++i)
        EXPECT_LE(std::fabs(numbers[i] - expected[i]), 1e-9 * std::fabs(expected[i])) << "number " << i;
}

TEST(LibertyWriter, NonFiniteNumberIsNotFormatted)
{
    EXPECT_THROW(format_number(not_a_number), std::invalid_argument);
    EXPECT_THROW(format_number(std::numeric_limits<double>::infinity()), std::invalid_argument);
}

TEST(LibertyWriter, TableShortOfAValueFails)
{
    Library library = sample_library();
    inverter_arc(library).cell_rise.values[1].pop_back();
    EXPECT_TRUE(names(write_error(library), "test_inv", "Y", "cell_rise", "row 2 holds 2 values for 3 index_2 points"));

    library = sample_library();
    inverter_arc(library).fall_transition.values[0].push_back(0.5);
    EXPECT_TRUE(
        names(write_error(library), "test_inv", "Y", "fall_transition", "row 1 holds 4 values for 3 index_2 points"));
}

TEST(LibertyWriter, TableShortOfARowFails)
{
    Library library = sample_library();
    library.cells[1].pins[2].timing[0].rise_transition.values.pop_back();
    std::optional<WriteError> error = write_error(library);
    EXPECT_TRUE(names(error, "test_dff", "Q", "rise_transition", "values hold 2 rows for 3 index_1 points"));
    ASSERT_TRUE(error);
    EXPECT_TRUE(contains(error->what(), "timing from CLK"));
}

TEST(LibertyWriter, NanInATableFails)
{
    Library library = sample_library();
    inverter_arc(library).cell_fall.values[2][1] = not_a_number;
    EXPECT_TRUE(names(write_error(library), "test_inv", "Y", "cell_fall",
                      "value at row 3, column 2 is not finite (nan)"));

    library = sample_library();
    inverter_arc(library).cell_rise.index_2[0] = -std::numeric_limits<double>::infinity();
    EXPECT_TRUE(names(write_error(library), "test_inv", "Y", "cell_rise", "index_2 point 1 is not finite (inf)"));
}

TEST(LibertyWriter, NanInAScalarFails)
{
    Library library = sample_library();
    library.cells[1].pins[1].capacitance = not_a_number;
    EXPECT_TRUE(names(write_error(library), "test_dff", "D", "capacitance", "value is not finite (nan)"));

    library = sample_library();
    library.header.conditions.voltage = std::numeric_limits<double>::infinity();
    std::optional<WriteError> error = write_error(library);
    ASSERT_TRUE(error);
    EXPECT_EQ(error->table, "nom_voltage");
    EXPECT_TRUE(error->cell.empty());
}

TEST(LibertyWriter, UndefinedTemplateFails)
{
    Library library = sample_library();
    library.cells[1].pins[2].timing[0].cell_fall.template_name = "delay_template_4x4";
    EXPECT_TRUE(names(write_error(library), "test_dff", "Q", "cell_fall",
                      "template delay_template_4x4 is not defined in the library"));

    library = sample_library();
    inverter_arc(library).cell_rise.template_name.clear();
    EXPECT_TRUE(names(write_error(library), "test_inv", "Y", "cell_rise", "names no template"));

    library = sample_library();
    inverter_arc(library).cell_rise.template_name = "unused_template";
    EXPECT_TRUE(names(write_error(library), "test_inv", "Y", "cell_rise",
                      "template unused_template has 1 variables, not the 2"));
}

TEST(LibertyWriter, EmptyIndexFails)
{
    Library library = sample_library();
    Table& table = inverter_arc(library).cell_fall;
    table.index_2.clear();
    for (std::vector<double>& row : table.values)
        row.clear();
    EXPECT_TRUE(names(write_error(library), "test_inv", "Y", "cell_fall", "index_2 is empty"));
}

TEST(LibertyWriter, IndexThatDoesNotIncreaseFails)
{
    Library library = sample_library();
    Table& table = inverter_arc(library).rise_transition;
    table.index_1[2] = table.index_1[1];
    EXPECT_TRUE(names(write_error(library), "test_inv", "Y", "rise_transition",
                      "index_1 point 3 (0.2) does not exceed the one before (0.2)"));

    // just past the limit the other way, still written
    library = sample_library();
    inverter_arc(library).rise_transition.index_1[2] = std::nextafter(0.2, 1.0);
    EXPECT_FALSE(write_error(library));
}

TEST(LibertyWriter, TextThatWouldBreakTheFileFails)
{
    Library library = sample_library();
    library.cells[0].comments.push_back("ends early */ here");
    EXPECT_TRUE(names(write_error(library), "test_inv", "", "comment", "holds */"));

    library = sample_library();
    library.cells[0].pins[1].function = "\"A";
    EXPECT_TRUE(names(write_error(library), "test_inv", "Y", "function", "holds a quote"));

    library = sample_library();
    inverter_arc(library).related_pin.clear();
    EXPECT_TRUE(names(write_error(library), "test_inv", "Y", "timing related_pin", "is empty"));

    library = sample_library();
    library.cells[0].pins[0].direction = "in put";
    EXPECT_TRUE(names(write_error(library), "test_inv", "A", "direction", "'in put' is not a word"));
}

}
}
