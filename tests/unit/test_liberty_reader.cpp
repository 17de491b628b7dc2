#include "kit/corner.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "reader_helpers.h"

#include <gtest/gtest.h>

#include <ostream>
#include <set>
#include <string>
#include <vector>

namespace {

namespace liberty = windowfit::liberty;
using liberty::Attribute;
using liberty::Document;
using liberty::Group;
using liberty::Header;
using liberty::TableKind;
using windowfit::reader_testing::contains;
using windowfit::reader_testing::input_failure;

std::string case_file(const std::string& name)
{
    return std::string(WINDOWFIT_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

std::string kit_liberty(const std::string& corner)
{
    return windowfit::kit::find_pdk("sky130A").cell_liberty(corner).string();
}

const std::set<std::string> characterised_cells = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4",
                                                   "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfxtp_1"};

const Attribute& attribute_of(const Group& group, const std::string& name)
{
    const Attribute* attribute = group.attribute(name);
    if (!attribute)
        throw std::out_of_range("no attribute " + name + " in " + group.name);
    return *attribute;
}

const Group& group_of(const Group& group, const std::string& name, const std::string& argument)
{
    const Group* child = group.group(name, argument);
    if (!child)
        throw std::out_of_range("no group " + name + " (" + argument + ") in " + group.name);
    return *child;
}

size_t cell_count(const Document& document)
{
    return document.library.groups_named("cell").size();
}

// parser on texts of its own

TEST(LibertyParser, NestedGroupsKeepTheirArgumentsAndLines)
{
    Document document = liberty::parse_file(case_file("parser_nested.lib"));
    const Group& library = document.library;

    EXPECT_EQ(library.name, "library");
    ASSERT_EQ(library.arguments, std::vector<std::string>{"nested"});
    EXPECT_EQ(library.line, 3);
    EXPECT_EQ(attribute_of(library, "delay_model").values, std::vector<std::string>{"table_lookup"});
    EXPECT_EQ(attribute_of(library, "delay_model").line, 5);
    EXPECT_FALSE(attribute_of(library, "delay_model").complex);
    EXPECT_EQ(attribute_of(library, "bus_naming_style").values.front(), "%s[%d]");

    const Group& cell = group_of(library, "cell", "first");
    EXPECT_EQ(cell.line, 17);
    const Group& bus_pin = group_of(cell, "pin", "d[3:0]");
    EXPECT_EQ(bus_pin.line, 21);
    EXPECT_EQ(attribute_of(bus_pin, "direction").values.front(), "input");

    const Group& pin = group_of(cell, "pin", "Y");
    const Group* timing = pin.group("timing");
    ASSERT_NE(timing, nullptr);
    EXPECT_TRUE(timing->arguments.empty());
    EXPECT_EQ(timing->line, 26);
    const Group& table = group_of(*timing, "cell_rise", "delay_template");
    EXPECT_EQ(table.line, 28);
    EXPECT_EQ(attribute_of(table, "index_1").values, std::vector<std::string>{"1, 2"});
    EXPECT_EQ(attribute_of(table, "index_1").line, 29);
}

TEST(LibertyParser, ComplexAttributesKeepEachArgument)
{
    Document document = liberty::parse_file(case_file("parser_nested.lib"));
    const Group& library = document.library;

    const Attribute& unit = attribute_of(library, "capacitive_load_unit");
    EXPECT_TRUE(unit.complex);
    EXPECT_EQ(unit.values, (std::vector<std::string>{"1.0", "pf"}));
    EXPECT_EQ(unit.line, 8);
    EXPECT_EQ(attribute_of(library, "technology").values, std::vector<std::string>{"cmos"});

    std::vector<const Group*> wire_loads = library.groups_named("wire_load");
    ASSERT_EQ(wire_loads.size(), 1u);
    ASSERT_EQ(wire_loads.front()->attributes.size(), 2u);
    EXPECT_EQ(wire_loads.front()->attributes[0].values, (std::vector<std::string>{"1", "23.5"}));
    EXPECT_EQ(wire_loads.front()->attributes[1].values, (std::vector<std::string>{"2", "32.25"}));
    EXPECT_EQ(wire_loads.front()->attributes[1].line, 12);

    const Group& voltage = group_of(library, "input_voltage", "cmos");
    EXPECT_EQ(attribute_of(voltage, "vil").values.front(), "0.3 * VDD");
}

TEST(LibertyParser, DefineKeepsItsThreeFields)
{
    Document document = liberty::parse_file(case_file("parser_nested.lib"));
    const Group& library = document.library;

    ASSERT_EQ(library.defines.size(), 1u);
    EXPECT_EQ(library.defines[0].attribute, "clock_width");
    EXPECT_EQ(library.defines[0].group, "library");
    EXPECT_EQ(library.defines[0].type, "string");
    EXPECT_EQ(library.defines[0].line, 4);
    EXPECT_EQ(library.attribute("define"), nullptr);
    EXPECT_EQ(attribute_of(library, "clock_width").values.front(), "0.4");
}

TEST(LibertyParser, ContinuationsJoinStringsArgumentsAndValues)
{
    Document document = liberty::parse_file(case_file("parser_nested.lib"));
    const Group& cell = group_of(document.library, "cell", "first");

    const Attribute& note = attribute_of(cell, "function_note");
    EXPECT_EQ(note.values.front(), "A & B");
    EXPECT_EQ(note.line, 19);

    const Group& table = group_of(*group_of(cell, "pin", "Y").group("timing"), "cell_rise", "delay_template");
    const Attribute& values = attribute_of(table, "values");
    EXPECT_EQ(values.values, (std::vector<std::string>{"1.5, 2.5", "3.5, 4.5"}));
    EXPECT_EQ(values.line, 30);

    const Attribute& fanout = attribute_of(document.library, "max_fanout");
    EXPECT_EQ(fanout.values.front(), "12");
    EXPECT_EQ(fanout.line, 39);
}

TEST(LibertyParser, CommentsHideBracesAndQuotes)
{
    Document document = liberty::parse_file(case_file("parser_nested.lib"));
    const Group& library = document.library;

    EXPECT_EQ(attribute_of(library, "note").values.front(), "}");
    EXPECT_EQ(attribute_of(library, "note").line, 37);
    EXPECT_EQ(attribute_of(library, "revision").line, 38);
    EXPECT_EQ(attribute_of(library, "bus_naming_style").line, 6);
    EXPECT_EQ(cell_count(document), 1u);
}

TEST(LibertyParser, MissingFileFailsAtLineZero)
{
    std::string file = case_file("no_such_library.lib");
    auto failure = input_failure([&] { liberty::parse_file(file); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.file, file);
    EXPECT_EQ(failure.line, 0);
}

struct ParseError {
    std::string file;
    int line;
    std::string words;
};

std::ostream& operator<<(std::ostream& stream, const ParseError& error)
{
    return stream << error.file << ":" << error.line;
}

class LibertyParserError : public ::testing::TestWithParam<ParseError> {};

TEST_P(LibertyParserError, NamesFileAndLine)
{
    const ParseError& expected = GetParam();
    std::string file = case_file(expected.file);
    auto failure = input_failure([&] { liberty::parse_file(file); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.file, file);
    EXPECT_EQ(failure.line, expected.line);
    EXPECT_TRUE(contains(failure.message, expected.words));
    EXPECT_TRUE(contains(failure.message, file + ":" + std::to_string(expected.line) + ": "));
}

INSTANTIATE_TEST_SUITE_P(
    LibertyParserFiles, LibertyParserError,
    ::testing::Values(
        ParseError{"parser_unclosed_library.lib", 1, "group library (unclosed) is not closed"},
        ParseError{"parser_unclosed_cell.lib", 3, "group cell (last) is not closed"},
        ParseError{"parser_cell_inside_cell.lib", 9, "cell (third) opens inside cell (second), which opens at line 5"},
        ParseError{"parser_extra_brace.lib", 6, "'}' closes no group"},
        ParseError{"parser_missing_semicolon.lib", 3, "missing ';' after attribute voltage_unit"},
        ParseError{"parser_missing_semicolon_complex.lib", 3, "missing ';' after capacitive_load_unit (1, pf)"},
        ParseError{"parser_open_string.lib", 3, "string is not closed"},
        ParseError{"parser_open_comment.lib", 4, "comment is not closed"},
        ParseError{"parser_bad_define.lib", 3, "define takes (attribute, group, type)"},
        ParseError{"parser_stray_word.lib", 4, "expected ':' or '(' after *"},
        ParseError{"parser_no_library.lib", 1, "no library group"},
        ParseError{"parser_two_libraries.lib", 4, "a second group after the library group"},
        ParseError{"parser_attribute_outside.lib", 1, "time_unit lies outside the library group"},
        ParseError{"parser_cell_outside.lib", 1, "the file holds cell, not library"},
        ParseError{"parser_library_inside.lib", 3, "library opens inside library (outer), which opens at line 1"},
        ParseError{"parser_empty_argument.lib", 3, "empty argument in fanout_length (...)"},
        ParseError{"parser_open_parenthesis.lib", 3, "missing ')' after the arguments of technology, found ';'"},
        ParseError{"parser_no_value.lib", 2, "attribute time_unit has no value"},
        ParseError{"parser_leading_colon.lib", 3, "expected an attribute or group name, found ':'"}));

TEST(LibertyParserPartial, BuildsOnlyTheNamedCells)
{
    std::string file = case_file("header_own.lib");
    Document full = liberty::parse_file(file);
    Document partial = liberty::parse_file(file, {"own_mux"});

    EXPECT_EQ(cell_count(full), 3u);
    ASSERT_EQ(cell_count(partial), 1u);
    EXPECT_EQ(partial.library.groups_named("cell").front()->arguments.front(), "own_mux");
    EXPECT_EQ(partial.library.groups_named("cell").front()->line, 72);
    EXPECT_TRUE(partial.cell_was_read("own_mux"));
    EXPECT_FALSE(partial.cell_was_read("own_inverter"));
    EXPECT_TRUE(full.cell_was_read("own_inverter"));
}

TEST(LibertyParserPartial, SkipsBracesInCommentsAndStringsAndKeepsLines)
{
    std::string file = case_file("header_own.lib");
    Document partial = liberty::parse_file(file, {"own_mux"});

    // own_flaws, skipped, holds "}" and a { in a comment
    const Attribute& revision = attribute_of(partial.library, "revision");
    EXPECT_EQ(revision.values.front(), "3");
    EXPECT_EQ(revision.line, 175);
    EXPECT_EQ(partial.library.groups_named("lu_table_template").size(), 3u);
}

TEST(LibertyParserPartial, HeaderOnlyReadsNoCell)
{
    Document header = liberty::parse_file(case_file("header_own.lib"), {});
    EXPECT_EQ(cell_count(header), 0u);
    EXPECT_EQ(header.library.groups_named("operating_conditions").size(), 2u);
    EXPECT_EQ(attribute_of(header.library, "revision").line, 175);
}

TEST(LibertyParserPartial, SkippedCellWithoutItsBraceFailsWhereTheNextCellOpens)
{
    std::string file = case_file("parser_cell_inside_cell.lib");
    auto failure = input_failure([&] { liberty::parse_file(file, {"first"}); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.file, file);
    EXPECT_EQ(failure.line, 9);
    EXPECT_TRUE(contains(failure.message, "a cell opens inside cell (second), which opens at line 5"));
}

TEST(LibertyParserPartial, SkippedCellOpenAtTheEndFailsAtItsLine)
{
    std::string file = case_file("parser_unclosed_cell.lib");
    auto failure = input_failure([&] { liberty::parse_file(file, {}); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.file, file);
    EXPECT_EQ(failure.line, 3);
    EXPECT_TRUE(contains(failure.message, "group cell (last) is not closed"));
}

// header

TEST(LibertyHeader, OwnHeaderWithoutDerate)
{
    std::string file = case_file("header_own.lib");
    Header header = liberty::read_header(file);

    EXPECT_EQ(header.file, file);
    EXPECT_EQ(header.name, "own_header");

    EXPECT_EQ(header.units.time, "1ps");
    EXPECT_DOUBLE_EQ(header.units.time_seconds, 1e-12);
    EXPECT_EQ(header.units.voltage, "1mV");
    EXPECT_EQ(header.units.current, "1uA");
    EXPECT_EQ(header.units.leakage_power, "1pW");
    EXPECT_DOUBLE_EQ(header.units.leakage_power_watts, 1e-12);
    EXPECT_EQ(header.units.pulling_resistance, "1ohm");
    EXPECT_DOUBLE_EQ(header.units.capacitance_value, 10);
    EXPECT_EQ(header.units.capacitance_name, "ff");
    EXPECT_DOUBLE_EQ(header.units.capacitance_farads, 1e-14);

    EXPECT_EQ(header.thresholds.input_rise, 45);
    EXPECT_EQ(header.thresholds.input_fall, 55);
    EXPECT_EQ(header.thresholds.output_rise, 48);
    EXPECT_EQ(header.thresholds.output_fall, 52);
    EXPECT_EQ(header.thresholds.slew_lower_rise, 10);
    EXPECT_EQ(header.thresholds.slew_upper_rise, 90);
    EXPECT_EQ(header.thresholds.slew_lower_fall, 30);
    EXPECT_EQ(header.thresholds.slew_upper_fall, 70);
    EXPECT_EQ(header.thresholds.slew_derate, 1);
    EXPECT_FALSE(header.thresholds.derate_given);

    EXPECT_EQ(header.default_max_transition, 750);
}

TEST(LibertyHeader, OwnHeaderTemplatesAndConditions)
{
    Header header = liberty::read_header(case_file("header_own.lib"));

    ASSERT_EQ(header.templates.size(), 3u);
    const liberty::Template& delay = header.templates.at("delay_2x3");
    EXPECT_EQ(delay.name, "delay_2x3");
    EXPECT_EQ(delay.line, 29);
    EXPECT_EQ(delay.variables, (std::vector<std::string>{"input_net_transition", "total_output_net_capacitance"}));
    EXPECT_EQ(delay.indices, (std::vector<std::vector<double>>{{1, 2}, {1, 2, 3}}));
    const liberty::Template& hold = header.templates.at("hold_2");
    EXPECT_EQ(hold.variables, std::vector<std::string>{"related_pin_transition"});
    EXPECT_EQ(hold.indices, (std::vector<std::vector<double>>{{1, 2}}));
    const liberty::Template& power = header.templates.at("power_3");
    EXPECT_EQ(power.line, 167);
    EXPECT_EQ(power.variables.size(), 3u);
    EXPECT_EQ(power.variables[2], "related_out_total_output_net_capacitance");
    EXPECT_EQ(power.indices.size(), 3u);

    // the second operating_conditions group is the one named
    EXPECT_EQ(header.conditions.name, "slow_hot");
    EXPECT_EQ(header.conditions.process, 1.1);
    EXPECT_EQ(header.conditions.voltage, 1600);
    EXPECT_EQ(header.conditions.temperature, 100);
}

TEST(LibertyHeader, GivenDerateIsKept)
{
    Header header = liberty::read_header(case_file("header_derate_half.lib"));
    EXPECT_EQ(header.thresholds.slew_derate, 0.5);
    EXPECT_TRUE(header.thresholds.derate_given);
}

TEST(LibertyHeader, ThresholdsAtZeroAndOneHundredAreRead)
{
    Header header = liberty::read_header(case_file("header_threshold_limits.lib"));
    EXPECT_EQ(header.thresholds.slew_lower_rise, 0);
    EXPECT_EQ(header.thresholds.slew_upper_rise, 100);
}

TEST(LibertyHeader, SameHeaderFromAFullParse)
{
    std::string file = case_file("header_own.lib");
    Header partial = liberty::read_header(file);
    Header full = liberty::header_of(liberty::parse_file(file));
    EXPECT_EQ(full.name, partial.name);
    EXPECT_EQ(full.templates.size(), partial.templates.size());
    EXPECT_EQ(full.conditions.voltage, partial.conditions.voltage);
}

struct KitCorner {
    std::string name;
    double voltage;
    double temperature;
    double default_max_transition;
};

class LibertyHeaderKit : public ::testing::TestWithParam<KitCorner> {};

TEST_P(LibertyHeaderKit, PhaseCornerHeader)
{
    const KitCorner& corner = GetParam();
    std::string file = kit_liberty(corner.name);
    Header header = liberty::read_header(file);

    EXPECT_EQ(header.file, file);
    EXPECT_EQ(header.name, "sky130_fd_sc_hd__" + corner.name);

    EXPECT_EQ(header.units.time, "1ns");
    EXPECT_DOUBLE_EQ(header.units.time_seconds, 1e-9);
    EXPECT_EQ(header.units.capacitance_value, 1);
    EXPECT_EQ(header.units.capacitance_name, "pf");
    EXPECT_DOUBLE_EQ(header.units.capacitance_farads, 1e-12);
    EXPECT_EQ(header.units.voltage, "1V");
    EXPECT_EQ(header.units.current, "1mA");
    EXPECT_EQ(header.units.leakage_power, "1nW");
    EXPECT_DOUBLE_EQ(header.units.leakage_power_watts, 1e-9);
    EXPECT_EQ(header.units.pulling_resistance, "1kohm");

    EXPECT_EQ(header.thresholds.input_rise, 50);
    EXPECT_EQ(header.thresholds.input_fall, 50);
    EXPECT_EQ(header.thresholds.output_rise, 50);
    EXPECT_EQ(header.thresholds.output_fall, 50);
    EXPECT_EQ(header.thresholds.slew_lower_rise, 20);
    EXPECT_EQ(header.thresholds.slew_lower_fall, 20);
    EXPECT_EQ(header.thresholds.slew_upper_rise, 80);
    EXPECT_EQ(header.thresholds.slew_upper_fall, 80);
    EXPECT_EQ(header.thresholds.slew_derate, 1);
    EXPECT_TRUE(header.thresholds.derate_given);

    EXPECT_EQ(header.conditions.name, corner.name);
    EXPECT_EQ(header.conditions.process, 1);
    EXPECT_DOUBLE_EQ(header.conditions.voltage, corner.voltage);
    EXPECT_DOUBLE_EQ(header.conditions.temperature, corner.temperature);
    EXPECT_DOUBLE_EQ(header.default_max_transition, corner.default_max_transition);

    ASSERT_EQ(header.templates.count("del_1_7_7"), 1u);
    const liberty::Template& delay = header.templates.at("del_1_7_7");
    EXPECT_EQ(delay.variables, (std::vector<std::string>{"input_net_transition", "total_output_net_capacitance"}));
    ASSERT_EQ(delay.indices.size(), 2u);
    EXPECT_EQ(delay.indices[0], (std::vector<double>{1, 2, 3, 4, 5, 6, 7}));
    EXPECT_EQ(header.templates.count("vio_3_3_1"), 1u);
    EXPECT_EQ(header.templates.count("constraint_3_0_1"), 1u);
}

INSTANTIATE_TEST_SUITE_P(LibertyHeaderCorners, LibertyHeaderKit,
                         ::testing::Values(KitCorner{"tt_025C_1v80", 1.8, 25, 1.5},
                                           KitCorner{"ss_100C_1v40", 1.4, 100, 10},
                                           KitCorner{"ff_100C_1v65", 1.65, 100, 1.5},
                                           KitCorner{"ss_n40C_1v28", 1.28, -40, 5}),
                         [](const ::testing::TestParamInfo<KitCorner>& info) { return info.param.name; });

class LibertyHeaderError : public ::testing::TestWithParam<ParseError> {};

TEST_P(LibertyHeaderError, NamesFileAndLine)
{
    const ParseError& expected = GetParam();
    std::string file = case_file(expected.file);
    auto failure = input_failure([&] { liberty::read_header(file); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.file, file);
    EXPECT_EQ(failure.line, expected.line);
    EXPECT_TRUE(contains(failure.message, expected.words));
}

INSTANTIATE_TEST_SUITE_P(
    LibertyHeaderFiles, LibertyHeaderError,
    ::testing::Values(
        ParseError{"header_missing_threshold.lib", 1, "missing slew_upper_threshold_pct_fall in library (own_header)"},
        ParseError{"header_missing_unit.lib", 1, "missing current_unit"},
        ParseError{"header_garbled_number.lib", 12, "output_threshold_pct_fall: garbled number '5O'"},
        ParseError{"header_garbled_index.lib", 33, "index_2: garbled number '2x'"},
        ParseError{"header_unit_fs.lib", 3, "time_unit: unit 'fs' cannot be converted; use one of s, ms, us, ns, ps"},
        ParseError{"header_threshold_above_100.lib", 14, "slew_upper_threshold_pct_rise 100.5 lies outside 0 to 100"},
        ParseError{"header_threshold_below_0.lib", 13, "slew_lower_threshold_pct_rise -0.5 lies outside 0 to 100"},
        ParseError{"header_slew_equal.lib", 15,
                   "slew_lower_threshold_pct_fall 70 is not below slew_upper_threshold_pct_fall 70"},
        ParseError{"header_zero_derate.lib", 17, "slew_derate_from_library 0 is not positive"},
        ParseError{"header_template_gap.lib", 36, "variable_2 of lu_table_template hold_2 follows no variable_1"},
        ParseError{"header_duplicate_template.lib", 35, "a second lu_table_template delay_2x3 (the first is at line 29)"},
        ParseError{"header_no_conditions.lib", 18, "default_operating_conditions names typical"},
        ParseError{"header_conditions_no_voltage.lib", 24, "missing voltage in operating_conditions (slow_hot)"},
        ParseError{"header_complex_time_unit.lib", 3, "time_unit takes the form time_unit : value ;"},
        ParseError{"header_garbled_unit.lib", 3, "time_unit: garbled number in \"ps\""},
        ParseError{"header_zero_time_unit.lib", 3, "time_unit: \"0ps\" is not a positive size"},
        ParseError{"header_simple_capacitance.lib", 8, "capacitive_load_unit takes the form capacitive_load_unit (value, unit) ;"},
        ParseError{"header_zero_capacitance.lib", 8, "capacitive_load_unit: 0 is not a positive size"},
        ParseError{"header_unnamed_library.lib", 1, "library takes one name"},
        ParseError{"header_simple_index.lib", 32, "index_1 takes the form index_1 (\"a, b, ...\") ;"},
        ParseError{"header_unnamed_template.lib", 35, "lu_table_template takes one name"},
        ParseError{"no_such_header.lib", 0, "cannot read Liberty file"}));

// indices of a subject's own tables

TEST(LibertyHeaderIndex, EachKindReadsItsOwnTable)
{
    Document document = liberty::parse_file(case_file("header_own.lib"));

    liberty::Table rise = liberty::index_of(document, "own_inverter", "Y", "A", TableKind::cell_rise);
    EXPECT_EQ(rise.template_name, "delay_2x3");
    EXPECT_EQ(rise.index_1, (std::vector<double>{5, 50}));
    EXPECT_EQ(rise.index_2, (std::vector<double>{1, 4, 16}));
    EXPECT_TRUE(rise.values.empty());

    liberty::Table fall = liberty::index_of(document, "own_inverter", "Y", "A", TableKind::cell_fall);
    EXPECT_EQ(fall.index_1, (std::vector<double>{6, 60}));
    EXPECT_EQ(fall.index_2, (std::vector<double>{2, 8, 32}));

    liberty::Table transition = liberty::index_of(document, "own_inverter", "Y", "A", TableKind::rise_transition);
    EXPECT_EQ(transition.index_1, (std::vector<double>{7, 70}));
    EXPECT_EQ(transition.index_2, (std::vector<double>{3, 9, 27}));
}

TEST(LibertyHeaderIndex, WhenPicksTheArc)
{
    Document document = liberty::parse_file(case_file("header_own.lib"), {"own_mux"});

    EXPECT_EQ(liberty::index_of(document, "own_mux", "Z", "A", TableKind::cell_rise, "S").index_1,
              (std::vector<double>{1, 2}));
    EXPECT_EQ(liberty::index_of(document, "own_mux", "Z", "A", TableKind::cell_rise, "!S").index_1,
              (std::vector<double>{3, 4}));
    EXPECT_EQ(liberty::index_of(document, "own_mux", "Z", "A", TableKind::cell_rise).index_1,
              (std::vector<double>{5, 6}));
    EXPECT_EQ(liberty::index_of(document, "own_mux", "Z", "S", TableKind::cell_rise).index_2,
              (std::vector<double>{70, 80, 90}));
}

struct IndexError {
    std::string cell;
    std::string pin;
    std::string related_pin;
    TableKind kind;
    std::string when;
    int line;
    std::string words;
};

std::ostream& operator<<(std::ostream& stream, const IndexError& error)
{
    return stream << error.cell << " " << error.pin << " from " << error.related_pin << " "
                  << liberty::table_name(error.kind) << " when \"" << error.when << "\"";
}

class LibertyHeaderIndexError : public ::testing::TestWithParam<IndexError> {};

TEST_P(LibertyHeaderIndexError, NamesFileLineAndWhatIsMissing)
{
    const IndexError& expected = GetParam();
    std::string file = case_file("header_own.lib");
    Document document = liberty::parse_file(file, {"own_inverter", "own_mux", "own_flaws", "own_nothing"});
    auto failure = input_failure([&] {
        liberty::index_of(document, expected.cell, expected.pin, expected.related_pin, expected.kind, expected.when);
    });
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.file, file);
    EXPECT_EQ(failure.line, expected.line);
    EXPECT_TRUE(contains(failure.message, expected.words));
}

INSTANTIATE_TEST_SUITE_P(
    LibertyHeaderArcs, LibertyHeaderIndexError,
    ::testing::Values(
        IndexError{"own_nothing", "Y", "A", TableKind::cell_rise, "", 1, "no cell own_nothing in library (own_header)"},
        IndexError{"own_inverter", "Q", "A", TableKind::cell_rise, "", 39, "cell own_inverter has no pin Q"},
        IndexError{"own_inverter", "Y", "C", TableKind::cell_rise, "", 45,
                   "pin Y of cell own_inverter has no timing arc from C"},
        IndexError{"own_inverter", "Y", "A", TableKind::fall_transition, "", 48,
                   "the timing arc from A of pin Y of cell own_inverter has no fall_transition table"},
        IndexError{"own_mux", "Z", "A", TableKind::cell_rise, "S&A", 79,
                   "no timing arc from A with when \"S&A\"; its arcs from A have when \"S\", when \"!S\", no when"},
        IndexError{"own_mux", "Z", "A", TableKind::cell_fall, "", 106, "has no index_1 of its own"},
        IndexError{"own_flaws", "Y", "A", TableKind::cell_rise, "", 127, "index_1: values must increase, but 5 follows 5"},
        IndexError{"own_flaws", "Y", "A", TableKind::cell_fall, "", 131, "no lu_table_template no_such_template"},
        IndexError{"own_flaws", "Y", "B", TableKind::cell_rise, "", 138, "(lines 138 and 146)"},
        IndexError{"own_flaws", "Y", "C", TableKind::cell_rise, "", 154,
                   "template power_3 has 3 variables; tables of more than two are not read"},
        IndexError{"own_flaws", "Y", "C", TableKind::cell_fall, "", 160, "cell_fall takes one template name"}));

TEST(LibertyHeaderIndex, CellLeftOutOfAPartialParseFails)
{
    std::string file = case_file("header_own.lib");
    Document document = liberty::parse_file(file, {"own_mux"});
    auto failure = input_failure([&] { liberty::index_of(document, "own_inverter", "Y", "A", TableKind::cell_rise); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.file, file);
    EXPECT_EQ(failure.line, 1);
    EXPECT_TRUE(contains(failure.message, "cell own_inverter was not read"));
}

// the kit's own tables, header and four cells as characterisation reads them

TEST(LibertyHeaderIndex, KitInverterAtTt)
{
    Document document = liberty::parse_file(kit_liberty("tt_025C_1v80"), characterised_cells);
    EXPECT_EQ(cell_count(document), 4u);

    liberty::Table table = liberty::index_of(document, "sky130_fd_sc_hd__inv_1", "Y", "A", TableKind::cell_rise);
    EXPECT_EQ(table.template_name, "del_1_7_7");
    ASSERT_EQ(table.index_1.size(), 7u);
    EXPECT_DOUBLE_EQ(table.index_1.front(), 0.01);
    EXPECT_DOUBLE_EQ(table.index_1.back(), 1.5);
    ASSERT_EQ(table.index_2.size(), 7u);
    EXPECT_DOUBLE_EQ(table.index_2.front(), 0.0005);
    EXPECT_DOUBLE_EQ(table.index_2.back(), 0.181284);
    EXPECT_TRUE(table.values.empty());
}

TEST(LibertyHeaderIndex, KitFlipFlopFromItsClockAtTt)
{
    Document document = liberty::parse_file(kit_liberty("tt_025C_1v80"), characterised_cells);

    // the load axis ends at the pin's max_capacitance
    const Group& cell = group_of(document.library, "cell", "sky130_fd_sc_hd__dfxtp_1");
    double max_capacitance = std::stod(attribute_of(group_of(cell, "pin", "Q"), "max_capacitance").values.front());

    for (TableKind kind : {TableKind::cell_rise, TableKind::cell_fall, TableKind::rise_transition,
                           TableKind::fall_transition}) {
        SCOPED_TRACE(liberty::table_name(kind));
        liberty::Table table = liberty::index_of(document, "sky130_fd_sc_hd__dfxtp_1", "Q", "CLK", kind);
        EXPECT_EQ(table.template_name, "del_1_7_7");
        ASSERT_EQ(table.index_1.size(), 7u);
        EXPECT_DOUBLE_EQ(table.index_1.front(), 0.01);
        EXPECT_DOUBLE_EQ(table.index_1.back(), 1.5);
        ASSERT_EQ(table.index_2.size(), 7u);
        EXPECT_DOUBLE_EQ(table.index_2.front(), 0.0005);
        EXPECT_DOUBLE_EQ(table.index_2.back(), max_capacitance);
    }
}

TEST(LibertyHeaderIndex, KitFullParseAgreesWithThePartialOne)
{
    std::string file = kit_liberty("tt_025C_1v80");
    Document full = liberty::parse_file(file);
    Document partial = liberty::parse_file(file, characterised_cells);
    EXPECT_GT(cell_count(full), 400u);

    for (const char* cell : {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4"}) {
        liberty::Table from_full = liberty::index_of(full, cell, "Y", "A", TableKind::fall_transition);
        liberty::Table from_partial = liberty::index_of(partial, cell, "Y", "A", TableKind::fall_transition);
        EXPECT_EQ(from_full.index_1, from_partial.index_1);
        EXPECT_EQ(from_full.index_2, from_partial.index_2);
    }
    EXPECT_EQ(group_of(full.library, "cell", "sky130_fd_sc_hd__nand2_1").line,
              group_of(partial.library, "cell", "sky130_fd_sc_hd__nand2_1").line);
}

TEST(LibertyHeaderIndex, KitMissingCellFails)
{
    std::string file = kit_liberty("tt_025C_1v80");
    Document full = liberty::parse_file(file);
    auto failure = input_failure(
        [&] { liberty::index_of(full, "sky130_fd_sc_hd__no_such_cell", "Y", "A", TableKind::cell_rise); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.file, file);
    EXPECT_EQ(failure.line, 1);
    EXPECT_TRUE(contains(failure.message, "no cell sky130_fd_sc_hd__no_such_cell"));

    Document partial = liberty::parse_file(file, characterised_cells);
    failure = input_failure([&] { liberty::index_of(partial, "sky130_fd_sc_hd__inv_2", "Y", "A", TableKind::cell_rise); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_TRUE(contains(failure.message, "cell sky130_fd_sc_hd__inv_2 was not read"));
}

}
