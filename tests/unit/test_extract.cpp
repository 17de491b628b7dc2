#include "config/macro.h"
#include "extract/classes.h"
#include "extract/cut.h"
#include "extract/flow.h"
#include "extract/graph.h"
#include "extract/logic.h"
#include "extract/path_deck.h"
#include "reader_helpers.h"
#include "spice/reader.h"
#include "spice/template.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <memory>
#include <string>
#include <vector>

namespace {

using namespace windowfit;
using namespace windowfit::extract;
using windowfit::reader_testing::contains;
using windowfit::reader_testing::input_failure;

std::string extract_case(const std::string& name)
{
    return std::string(WINDOWFIT_SOURCE_DIR) + "/tests/cases/extract/" + name;
}

const CaptureCell capture{"dff", "d", "clk", "q"};
const std::vector<ClockPin> clocks{{"clk", 0}};

struct Macro {
    spice::Deck deck;
    std::unique_ptr<Graph> graph;
};

Macro read_macro(const std::string& name)
{
    Macro macro;
    macro.deck = spice::read_subcircuit(extract_case(name), "top", "vss");
    macro.graph = std::make_unique<Graph>(macro.deck, macro.deck.circuit.find_node("vdd"));
    return macro;
}

std::vector<std::string> names_of(const std::vector<PinClass>& classes)
{
    std::vector<std::string> names;
    for (const auto& pin_class : classes)
        names.push_back(pin_class.name);
    return names;
}

std::string extraction_failure(const std::string& name, const std::vector<std::string>& pins)
{
    Macro macro = read_macro(name);
    try {
        pin_classes(*macro.graph, pins, capture, clocks);
    } catch (const ExtractionError& error) {
        return error.what();
    }
    return "";
}

double unit_capacitance(const mna::Transistor& device)
{
    return 1e-15 * device.multiplier;
}

Level level(const Macro& macro, const std::string& node, const std::vector<Level>& levels)
{
    return levels.at(static_cast<size_t>(macro.deck.circuit.find_node(node)));
}

}

TEST(PinClasses, UnequalFanoutsSplitAndEqualOnesJoin)
{
    Macro macro = read_macro("fanout.sp");
    auto classes = pin_classes(*macro.graph, {"a", "b", "c"}, capture, clocks);
    EXPECT_EQ(names_of(classes), (std::vector<std::string>{"a_c", "b"}));
    ASSERT_EQ(classes.size(), 2u);
    EXPECT_EQ(classes[0].members.size(), 2u);
    EXPECT_EQ(classes[0].representative().pin, "a");
    EXPECT_EQ(fanout_text(*macro.graph, classes[0].representative()), "inv(a)");
    EXPECT_EQ(fanout_text(*macro.graph, classes[1].representative()), "inv(a) x2");
}

TEST(PinClasses, UnequalFanoutsSplitTheOtherWayRound)
{
    Macro macro = read_macro("fanout_swapped.sp");
    auto classes = pin_classes(*macro.graph, {"a", "b", "c"}, capture, clocks);
    EXPECT_EQ(names_of(classes), (std::vector<std::string>{"a_c", "b"}));
    EXPECT_EQ(fanout_text(*macro.graph, classes[0].representative()), "inv(a) x2");
    EXPECT_EQ(fanout_text(*macro.graph, classes[1].representative()), "inv(a)");
}

TEST(PinClasses, ClassOrderFollowsThePinList)
{
    Macro macro = read_macro("fanout.sp");
    auto classes = pin_classes(*macro.graph, {"b", "c", "a"}, capture, clocks);
    EXPECT_EQ(names_of(classes), (std::vector<std::string>{"b", "c_a"}));
}

TEST(PinClasses, ClockFollowedBackThroughTheBuffer)
{
    Macro macro = read_macro("fanout.sp");
    CapturePath path = capture_path(*macro.graph, "b", capture, clocks);
    EXPECT_EQ(path.clock.pin, "clk");
    ASSERT_EQ(path.clock_cells.size(), 2u);
    EXPECT_EQ(macro.graph->instance_of(path.clock_cells[0]).name, "xclk.xi1");
    EXPECT_EQ(macro.graph->instance_of(path.clock_cells[1]).name, "xclk.xi2");
    EXPECT_EQ(macro.deck.circuit.node_name(path.clock_nets.back()), "clk_buf");
    EXPECT_EQ(clock_driver_text(*macro.graph, path), "clkbuf (inv inv)");
    EXPECT_EQ(flip_flops_on(*macro.graph, path.clock_node, capture), 3);
}

TEST(PinClasses, PinThroughAnInverterIsAnError)
{
    EXPECT_TRUE(contains(extraction_failure("no_capture.sp", {"a", "b"}),
                         "pin a reaches xia (inv), which is not a capture cell dff"));
}

TEST(PinClasses, PinOnTwoCaptureCellsIsAnError)
{
    EXPECT_TRUE(contains(extraction_failure("two_captures.sp", {"a"}), "pin a reaches 2 capture cells"));
}

TEST(PinClasses, PinThatIsNoPortIsAnError)
{
    EXPECT_TRUE(contains(extraction_failure("fanout.sp", {"a", "d"}), "pin d: no such port of the macro"));
}

TEST(PinClasses, ClockThatReachesNoClockPinIsAnError)
{
    Macro macro = read_macro("fanout.sp");
    try {
        pin_classes(*macro.graph, {"a"}, capture, {{"b", 0}});
        FAIL() << "no error";
    } catch (const ExtractionError& error) {
        EXPECT_TRUE(contains(error.what(), "pin a: clock net clk has 0 driving cells, not one, and is no clock pin"));
    }
}

TEST(PinClasses, BusBitsNameTheirBus)
{
    EXPECT_EQ(bus_bit("din0[12]"), (std::pair<std::string, int>{"din0", 12}));
    EXPECT_EQ(bus_bit("csb0"), (std::pair<std::string, int>{"csb0", -1}));
    EXPECT_EQ(bus_bit("a[]"), (std::pair<std::string, int>{"a[]", -1}));
    EXPECT_EQ(bus_bit("a[x]"), (std::pair<std::string, int>{"a[x]", -1}));
}

TEST(MacroNetlist, GndPortOnAnotherNetIsAnErrorAtItsLine)
{
    auto failure = input_failure([] { spice::read_subcircuit(extract_case("gnd_port.sp"), "top", "vss"); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_TRUE(contains(failure.file, "gnd_port.sp"));
    EXPECT_EQ(failure.line, 6);
    EXPECT_TRUE(contains(failure.message, "port gnd of inv is ground inside it, but the card connects it to vss2"));
}

TEST(MacroNetlist, TruncatedNetlistIsAnErrorAtItsLine)
{
    auto failure = input_failure([] { spice::read_subcircuit(extract_case("truncated.sp"), "top", "vss"); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_TRUE(contains(failure.file, "truncated.sp"));
    EXPECT_EQ(failure.line, 3);
    EXPECT_TRUE(contains(failure.message, "unterminated .subckt top"));
}

TEST(MacroNetlist, GarbledNetlistIsAnErrorAtItsLine)
{
    auto failure = input_failure([] { spice::read_subcircuit(extract_case("garbled.sp"), "top", "vss"); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_TRUE(contains(failure.file, "garbled.sp"));
    EXPECT_EQ(failure.line, 6);
    EXPECT_TRUE(contains(failure.message, "bad number 1x5"));
}

TEST(MacroNetlist, MissingSubcircuitOrGroundPortIsAnError)
{
    auto missing = input_failure([] { spice::read_subcircuit(extract_case("fanout.sp"), "nokit_macro", "vss"); });
    EXPECT_TRUE(contains(missing.message, "no .subckt nokit_macro"));
    auto ground = input_failure([] { spice::read_subcircuit(extract_case("fanout.sp"), "top", "vssd1"); });
    EXPECT_TRUE(contains(ground.message, "subcircuit top has no port vssd1"));
    auto file = input_failure([] { spice::read_subcircuit(extract_case("no_such_macro.sp"), "top", "vss"); });
    EXPECT_TRUE(contains(file.message, "cannot open netlist"));
}

TEST(MacroNetlist, FileOptionsSizeTheSubcircuitsCards)
{
    spice::Deck deck = spice::read_subcircuit(extract_case("scaled.sp"), "top", "vss");
    ASSERT_EQ(deck.circuit.transistors.size(), 1u);
    EXPECT_EQ(deck.circuit.transistors[0].parameters,
              (std::vector<std::pair<std::string, double>>{{"l", 0.15e-6}, {"w", 1e-6}}));
}

TEST(MacroNetlist, InstancesAreRecordedWithTheirPorts)
{
    Macro macro = read_macro("fanout.sp");
    int buffer = -1;
    for (size_t index = 0; index < macro.deck.instances.size(); ++index)
        if (macro.deck.instances[index].name == "xclk.xi2")
            buffer = static_cast<int>(index);
    ASSERT_GE(buffer, 0);
    const auto& instance = macro.deck.instances[static_cast<size_t>(buffer)];
    EXPECT_EQ(instance.subcircuit, "inv");
    EXPECT_EQ(macro.deck.instances[static_cast<size_t>(instance.parent)].name, "xclk");
    EXPECT_EQ(macro.deck.circuit.node_name(instance.port_nodes[1]), "clk_buf");
    EXPECT_EQ(macro.deck.element_instance.size(), macro.deck.circuit.elements().size());
}

TEST(Background, LevelsFollowTheStoredPattern)
{
    Macro macro = read_macro("fanout.sp");
    std::vector<int> clock_pins{macro.deck.circuit.find_node("clk")};
    auto low = background_levels(*macro.graph, capture, clock_pins, false);
    auto high = background_levels(*macro.graph, capture, clock_pins, true);
    EXPECT_EQ(level(macro, "la", low), Level::high);
    EXPECT_EQ(level(macro, "la", high), Level::low);
    EXPECT_EQ(level(macro, "qb", high), Level::high);
    EXPECT_EQ(level(macro, "clk_buf", high), Level::low);
    EXPECT_EQ(level(macro, "xclk.mid", low), Level::high);
}

TEST(Background, LatchStaysUnknownAndItsInputIsAnError)
{
    Macro macro = read_macro("unknown_level.sp");
    std::vector<int> clock_pins{macro.deck.circuit.find_node("clk")};
    auto levels = background_levels(*macro.graph, capture, clock_pins, false);
    EXPECT_EQ(level(macro, "l1", levels), Level::unknown);

    // a low q decides the nand whatever its other input; a high one does not
    EXPECT_EQ(level(macro, "nz", levels), Level::high);
    auto high = background_levels(*macro.graph, capture, clock_pins, true);
    EXPECT_EQ(level(macro, "nz", high), Level::unknown);
    CapturePath path = capture_path(*macro.graph, "a", capture, clocks);
    try {
        cut_path(*macro.graph, path, capture, levels, unit_capacitance);
        FAIL() << "no error";
    } catch (const ExtractionError& error) {
        EXPECT_TRUE(contains(error.what(), "pin a: the background leaves the level of held input l1 unknown"));
    }
}

TEST(Cut, IdenticalLoadsMergeIntoOne)
{
    Macro macro = read_macro("fanout.sp");
    std::vector<int> clock_pins{macro.deck.circuit.find_node("clk")};
    auto levels = background_levels(*macro.graph, capture, clock_pins, false);
    CapturePath path = capture_path(*macro.graph, "a", capture, clocks);
    Cut cut = cut_path(*macro.graph, path, capture, levels, unit_capacitance);

    // capture cell, two buffer stages, two other flip-flops, the inverter on q
    EXPECT_EQ(cut.transistors_as_cut, 5 + 2 + 2 + 5 + 5 + 2);
    EXPECT_EQ(cut.transistors, 5 + 2 + 2 + 5 + 2);
    int merged = -1;
    for (const auto& [cell, count] : cut.multiplier)
        if (count == 2)
            merged = cell;
    ASSERT_GE(merged, 0);
    EXPECT_EQ(macro.graph->subcircuit_of(merged), "dff");
    EXPECT_EQ(cut.flip_flops.front(), path.capture);

    // the inverter's output is loaded by nothing outside the cut; the merged
    // flip-flops' data is held low
    ASSERT_EQ(cut.held.size(), 1u);
    EXPECT_FALSE(cut.held.front().high);
}

TEST(Cut, LoadsThatDifferOnlyInStateStayApart)
{
    Macro macro = read_macro("fanout.sp");
    std::vector<int> clock_pins{macro.deck.circuit.find_node("clk")};
    auto levels = background_levels(*macro.graph, capture, clock_pins, false);
    levels[static_cast<size_t>(macro.deck.circuit.find_node("b"))] = Level::high;
    CapturePath path = capture_path(*macro.graph, "a", capture, clocks);
    Cut cut = cut_path(*macro.graph, path, capture, levels, unit_capacitance);
    EXPECT_EQ(cut.transistors, cut.transistors_as_cut);
    for (const auto& [cell, count] : cut.multiplier)
        EXPECT_EQ(count, 1) << macro.graph->instance_of(cell).name;
    ASSERT_EQ(cut.held.size(), 2u);
    EXPECT_NE(cut.held[0].high, cut.held[1].high);
}

TEST(Cut, UnmergedCutKeepsEveryLoad)
{
    Macro macro = read_macro("fanout.sp");
    std::vector<int> clock_pins{macro.deck.circuit.find_node("clk")};
    auto levels = background_levels(*macro.graph, capture, clock_pins, true);
    CutOptions options;
    options.merge = false;
    Cut cut = cut_path(*macro.graph, capture_path(*macro.graph, "b", capture, clocks), capture, levels,
                       unit_capacitance, options);
    EXPECT_EQ(cut.transistors, cut.transistors_as_cut);
    EXPECT_TRUE(cut.multiplier.empty());
}

TEST(Cut, OutputThatAlsoGatesAKeptCellCarriesItsOutsideLoad)
{
    Macro macro = read_macro("shared_load.sp");
    std::vector<int> clock_pins{macro.deck.circuit.find_node("clk")};
    auto levels = background_levels(*macro.graph, capture, clock_pins, false);
    Cut cut = cut_path(*macro.graph, capture_path(*macro.graph, "a", capture, clocks), capture, levels,
                       unit_capacitance);
    bool found = false;
    for (const auto& load : cut.loads)
        if (macro.deck.circuit.node_name(load.node) == "la") {
            found = true;
            EXPECT_EQ(load.gates, 2);
            EXPECT_DOUBLE_EQ(load.farads, 2e-15);
        }
    EXPECT_TRUE(found) << "no load on la";
}

TEST(Cut, OutputsCarryTheGateCapacitanceOfWhatTheyDrive)
{
    Macro macro = read_macro("loads.sp");
    std::vector<int> clock_pins{macro.deck.circuit.find_node("clk")};
    auto levels = background_levels(*macro.graph, capture, clock_pins, false);
    CapturePath path = capture_path(*macro.graph, "a", capture, clocks);

    // the inverter on q is kept, and the four gates it drives are its load
    Cut cut = cut_path(*macro.graph, path, capture, levels, unit_capacitance);
    ASSERT_EQ(cut.loads.size(), 1u);
    EXPECT_EQ(macro.deck.circuit.node_name(cut.loads.front().node), "la");
    EXPECT_EQ(cut.loads.front().gates, 4);
    EXPECT_DOUBLE_EQ(cut.loads.front().farads, 4e-15);

    // one level deeper those inverters stand in the cut, and their outputs
    // drive nothing
    CutOptions deeper;
    deeper.depth = 2;
    Cut deep = cut_path(*macro.graph, path, capture, levels, unit_capacitance, deeper);
    EXPECT_EQ(deep.transistors_as_cut, cut.transistors_as_cut + 4);
    EXPECT_TRUE(deep.loads.empty());
}

namespace {

reader_testing::Failure config_failure(const std::string& name)
{
    setenv("WINDOWFIT_TEST_CASES", (std::string(WINDOWFIT_SOURCE_DIR) + "/tests/cases/extract").c_str(), 1);
    return input_failure([&] { config::read_macro(extract_case(name)); });
}

}

TEST(MacroConfig, ReadsEveryTableAndExpandsVariables)
{
    setenv("WINDOWFIT_TEST_CASES", "/cases", 1);
    config::Macro macro = config::read_macro(extract_case("macro.toml"));
    EXPECT_EQ(macro.name, "top");
    EXPECT_EQ(macro.spice.string(), "/cases/fanout.sp");
    EXPECT_EQ(macro.lef.string(), "/cases/fanout.lef");
    EXPECT_EQ(macro.supply, "vdd");
    ASSERT_EQ(macro.clocks.size(), 1u);
    EXPECT_EQ(macro.clocks[0].pin, "clk");
    EXPECT_EQ(macro.capture.subcircuit, "dff");
    EXPECT_EQ(macro.capture.clock, "clk");
    EXPECT_DOUBLE_EQ(macro.period, 2.5);
    EXPECT_EQ(macro.merge_checks, (std::vector<std::string>{"a_c"}));
    EXPECT_EQ(macro.checks_line, 27);
}

TEST(MacroConfig, BadInputNamesFileAndLine)
{
    auto misspelt = config_failure("misspelt_key.toml");
    EXPECT_EQ(misspelt.line, 24);
    EXPECT_TRUE(contains(misspelt.message, "unknown key periode"));

    auto negative = config_failure("negative_period.toml");
    EXPECT_EQ(negative.line, 24);
    EXPECT_TRUE(contains(negative.message, "period must be a positive number"));

    auto unset = config_failure("unset_variable.toml");
    EXPECT_EQ(unset.line, 3);
    EXPECT_TRUE(contains(unset.message, "$WINDOWFIT_NOKIT_ROOT is not set"));

    auto garbled = config_failure("garbled.toml");
    EXPECT_EQ(garbled.line, 22);
    EXPECT_TRUE(contains(garbled.file, "garbled.toml"));

    auto no_checks = config_failure("no_checks.toml");
    EXPECT_TRUE(contains(no_checks.message, "[checks] must be a table"));

    auto missing = config_failure("no_such_macro.toml");
    EXPECT_TRUE(missing.thrown);
    EXPECT_TRUE(contains(missing.file, "no_such_macro.toml"));
}

TEST(DeckTemplate, FieldsAreFilled)
{
    std::string text = spice::fill_template_text("title {name}\nv1 {node} 0 {value}\n.end\n", "t.sp",
                                                 {{"name", "x"}, {"node", "a"}, {"value", "1.8"}});
    EXPECT_EQ(text, "title x\nv1 a 0 1.8\n.end\n");
}

TEST(DeckTemplate, MissingUnusedAndOpenFieldsAreErrorsAtTheirLine)
{
    auto missing = input_failure([] { spice::fill_template_text("title\nv1 {node} 0 1\n", "t.sp", {}); });
    EXPECT_EQ(missing.line, 2);
    EXPECT_TRUE(contains(missing.message, "no value for field {node}"));

    auto unused = input_failure([] { spice::fill_template_text("title\n", "t.sp", {{"node", "a"}}); });
    EXPECT_TRUE(contains(unused.message, "the template has no field {node}"));

    auto open = input_failure([] { spice::fill_template_text("title\n\nv1 {node 0 1\n", "t.sp", {{"node", "a"}}); });
    EXPECT_EQ(open.line, 3);
    EXPECT_TRUE(contains(open.message, "a '{' with no '}' on its line"));

    auto closing = input_failure([] { spice::fill_template_text("title }\n", "t.sp", {}); });
    EXPECT_EQ(closing.line, 1);

    auto file = input_failure([] { spice::fill_template("/nonexistent/nokit.sp", {}); });
    EXPECT_TRUE(contains(file.message, "cannot open deck template"));
}

namespace {

std::unique_ptr<LoadedMacro> kit_macro(const std::string& name)
{
    if (!std::getenv("PDK_ROOT"))
        setenv("PDK_ROOT", "/opt/pdk", 1);
    return load_macro(config::read_macro(std::string(WINDOWFIT_SOURCE_DIR) + "/config/" + name + ".toml"));
}

}

TEST(KitMacros, OneKilobyteMacroGivesSeventeenClasses)
{
    auto macro = kit_macro("sky130_sram_1kbyte_1rw1r_32x256_8");
    EXPECT_EQ(macro->pins.size(), 55u);
    EXPECT_EQ(names_of(macro->classes),
              (std::vector<std::string>{"din0", "addr0_0", "addr0_1_3", "addr0_2_4", "addr0_5", "addr0_6", "addr0_7",
                                        "addr1_0", "addr1_1_3", "addr1_2_4", "addr1_5", "addr1_6", "addr1_7", "csb0",
                                        "csb1", "web0", "wmask0"}));
    const Graph& graph = *macro->graph;
    const CapturePath& din0 = macro->classes.front().representative();
    EXPECT_EQ(clock_driver_text(graph, din0), "pdriver_1 (pinv_6 pinv_6 pinv_7 pinv_8 pinv_9 pinv_10)");
    EXPECT_EQ(flip_flops_on(graph, din0.clock_node, macro->config.capture), 46);
    EXPECT_EQ(fanout_text(graph, din0), "sky130_fd_bd_sram__openram_write_driver(din)");

    // the din0 cut: 45 other flip-flops merged into one
    std::vector<int> clock_pins{macro->deck.circuit.find_node("clk0"), macro->deck.circuit.find_node("clk1")};
    for (bool pattern : {false, true}) {
        auto levels = background_levels(graph, macro->config.capture, clock_pins, pattern);
        Cut cut = cut_path(graph, din0, macro->config.capture, levels, unit_capacitance);
        EXPECT_EQ(cut.transistors_as_cut, 1046);
        EXPECT_EQ(cut.transistors, 78);
    }
}

TEST(KitMacros, TwoKilobyteMacroGivesNineteenClasses)
{
    auto macro = kit_macro("sky130_sram_2kbyte_1rw1r_32x512_8");
    EXPECT_EQ(names_of(macro->classes),
              (std::vector<std::string>{"din0", "addr0_0", "addr0_1", "addr0_2_4", "addr0_3_5", "addr0_6", "addr0_7",
                                        "addr0_8", "addr1_0", "addr1_1", "addr1_2_4", "addr1_3_5", "addr1_6",
                                        "addr1_7", "addr1_8", "csb0", "csb1", "web0", "wmask0"}));
    EXPECT_EQ(flip_flops_on(*macro->graph, macro->classes.front().representative().clock_node,
                            macro->config.capture), 47);
}

TEST(PathWindow, CaptureMustSettleInsideFourFifthsOfTheHalfPeriod)
{
    const double half = 1.25e-9;
    EXPECT_NO_THROW(check_window({{"output_rise", 0.99e-9}, {"output_fall", 1.0e-9}}, half, "deck"));
    for (auto late : {std::map<std::string, double>{{"output_rise", 1.001e-9}, {"output_fall", 0.5e-9}},
                      std::map<std::string, double>{{"output_rise", 0.5e-9}, {"output_fall", 1.001e-9}}}) {
        try {
            check_window(late, half, "deck");
            FAIL() << "no error";
        } catch (const ExtractionError& error) {
            EXPECT_TRUE(contains(error.what(), "so [stimulus] period must grow"));
        }
    }
    EXPECT_THROW(check_window({{"output_rise", 0.5e-9}}, half, "deck"), ExtractionError);
}

namespace {

// a path deck of pin a of fanout.sp, every node of a flip-flop at 0 V or the supply
std::string fanout_deck(double transition, double period)
{
    Macro macro = read_macro("fanout.sp");
    std::vector<int> clock_pins{macro.deck.circuit.find_node("clk")};
    auto levels = background_levels(*macro.graph, capture, clock_pins, true);
    CapturePath path = capture_path(*macro.graph, "a", capture, clocks);
    Cut cut = cut_path(*macro.graph, path, capture, levels, unit_capacitance);
    CaptureStates states;
    for (const auto& [node, name] : local_names(*macro.graph, path.capture)) {
        states.low[name] = 0;
        states.high[name] = 1.8;
    }
    Stimulus stimulus;
    stimulus.transition = transition;
    stimulus.period = period;
    stimulus.thresholds.slew_lower_rise = stimulus.thresholds.slew_lower_fall = 10;
    stimulus.thresholds.slew_upper_rise = stimulus.thresholds.slew_upper_fall = 90;
    PathDeck deck;
    deck.macro = "top";
    deck.class_name = "a_c";
    deck.corner = "tt_025C_1v80";
    deck.background = "setup";
    deck.pattern = true;
    deck.pins = {"a", "c"};
    deck.supply = 1.8;
    return path_deck(std::string(WINDOWFIT_SOURCE_DIR) + "/decks/path.sp", deck, *macro.graph, path, cut, capture,
                     states, stimulus);
}

}

TEST(PathDeck, DeckReadsBackWithItsSourcesLoadsAndStates)
{
    std::string text = fanout_deck(5e-12, 2.5e-9);
    spice::Deck deck = spice::read_spice_text(text, "a_c.setup.sp");
    EXPECT_EQ(deck.circuit.transistors.size(), 5u + 2 + 2 + 5 + 2);
    EXPECT_EQ(deck.measurements.size(), 8u);
    ASSERT_TRUE(deck.tran.has_value());
    EXPECT_DOUBLE_EQ(deck.tran->stop, 500e-12 + 1.5 * 2.5e-9);
    EXPECT_TRUE(contains(text, "vheld1 b 0 1.8"));
    EXPECT_TRUE(contains(text, "m=2"));

    // the path's own flip-flop starts low, the merged others high
    EXPECT_TRUE(contains(text, ".ic v(qa)=0\n"));
    EXPECT_TRUE(contains(text, ".ic v(qb)=1.8\n"));

    // the 10-90 transition of 5 ps is a 6.25 ps ramp
    EXPECT_TRUE(contains(text, "vclock clk 0 pwl(0 0 5e-10 0 5.0625e-10 1.8"));
}

TEST(PathDeck, RampTooLongForThePeriodIsAnError)
{
    EXPECT_NO_THROW(fanout_deck(0.49e-9, 2.5e-9));
    EXPECT_THROW(fanout_deck(0.51e-9, 2.5e-9), std::invalid_argument);
}
