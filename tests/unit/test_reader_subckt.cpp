#include "mna/solve.h"
#include "mna/topology.h"
#include "reader_helpers.h"
#include "spice/deck.h"
#include "spice/reader.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <initializer_list>
#include <string>
#include <vector>

namespace {

using namespace windowfit::reader_testing;

using windowfit::mna::Circuit;
using windowfit::mna::Element;
using windowfit::mna::ElementKind;
using windowfit::mna::TopologyFinding;
using windowfit::mna::Transistor;
using windowfit::spice::Deck;
using windowfit::spice::read_spice;
using windowfit::spice::read_spice_text;
using windowfit::spice::write_deck;

std::string subckt_case(const std::string& name)
{
    return case_path("subckt/" + name);
}

Failure text_failure(const std::string& text)
{
    return input_failure([&] { read_spice_text(text, "deck.sp"); });
}

Failure file_failure(const std::string& path)
{
    return input_failure([&] { read_spice(path); });
}

std::string kit_netlist()
{
    const char* root = std::getenv("PDK_ROOT");
    return std::string(root != nullptr ? root : "/opt/pdk") + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}

const Transistor& transistor_of(const Circuit& circuit, const std::string& name)
{
    const Element& element = element_named(circuit, name);
    EXPECT_EQ(element.kind, ElementKind::transistor) << name;
    return circuit.transistors.at(static_cast<size_t>(element.model));
}

std::vector<std::pair<std::string, double>> parameters(std::initializer_list<std::pair<std::string, double>> list)
{
    return list;
}

size_t count_with_prefix(const Circuit& circuit, const std::string& prefix)
{
    size_t count = 0;
    for (const Element& element : circuit.elements())
        count += element.name.compare(0, prefix.size(), prefix) == 0 ? 1 : 0;
    return count;
}

// flattening

TEST(ReaderSubcktFlatten, TwoLevelsWithDottedNames)
{
    Circuit circuit = read_spice(subckt_case("two_level.sp")).circuit;
    std::vector<std::string> names;
    for (const Element& element : circuit.elements())
        names.push_back(element.name);
    EXPECT_EQ(names, (std::vector<std::string>{"vdd", "vin", "xb.x1.xn", "xb.x1.xp", "xb.x1.rs", "xb.x2.xn",
                                                "xb.x2.xp", "xb.x2.rs", "xb.rleak", "cload"}));

    const Element& first = element_named(circuit, "xb.x1.xn");
    EXPECT_EQ(circuit.node_name(first.p), "xb.x1.drain");
    EXPECT_EQ(circuit.node_name(first.q), "a");
    EXPECT_EQ(first.c, 0);
    EXPECT_EQ(first.d, 0);
    const Element& second = element_named(circuit, "xb.x2.xp");
    EXPECT_EQ(circuit.node_name(second.p), "xb.x2.drain");
    EXPECT_EQ(circuit.node_name(second.q), "xb.mid");
    EXPECT_EQ(circuit.node_name(second.c), "vdd");
    EXPECT_EQ(circuit.node_name(element_named(circuit, "xb.x2.rs").q), "y");
    EXPECT_EQ(element_named(circuit, "xb.rleak").q, 0);

    EXPECT_EQ(circuit.find_node("mid"), -1);
    EXPECT_EQ(circuit.find_node("drain"), -1);
    EXPECT_EQ(circuit.find_node("xb.gnd"), -1);
    EXPECT_EQ(circuit.node_count(), 7);

    EXPECT_EQ(transistor_of(circuit, "xb.x1.xn").polarity, 1);
    EXPECT_EQ(transistor_of(circuit, "xb.x1.xp").polarity, -1);
    EXPECT_EQ(transistor_of(circuit, "xb.x1.xp").family, "sky130_fd_pr__pfet_01v8_hvt");
    EXPECT_EQ(circuit.transistors.size(), 4u);

    std::string included = subckt_case("Inverter_Cells.inc");
    EXPECT_EQ(first.where.file, included);
    EXPECT_EQ(first.where.line, 3);
}

TEST(ReaderSubcktFlatten, DefinitionsMayFollowTheirInstances)
{
    Circuit circuit = read_spice_text("title\nx1 a 0 pair\nv1 a 0 1\n.subckt pair p n\nr1 p n 1k\nr2 p n 2k\n.ends\n",
                                      "deck.sp")
                          .circuit;
    EXPECT_EQ(circuit.elements().size(), 3u);
    EXPECT_EQ(element_named(circuit, "x1.r2").q, 0);
}

TEST(ReaderSubcktFlatten, UnusedDefinitionMayHoldUnsupportedCards)
{
    Circuit circuit = read_spice_text("title\n"
                                      ".subckt unused a b\n"
                                      "q1 a b 0 npn\n"
                                      "xr a b sky130_fd_pr__res_generic_po w=1 l=1\n"
                                      ".model dm d\n"
                                      ".ends\n"
                                      "r1 a 0 1k\n",
                                      "deck.sp")
                          .circuit;
    EXPECT_EQ(circuit.elements().size(), 1u);
}

TEST(ReaderSubcktFlatten, HashNodeNamesThatNgspiceKeeps)
{
    Circuit circuit = read_spice_text("title\nr1 a_113_47# n#5 1k\nr2 n#5 0 1k\n", "deck.sp").circuit;
    EXPECT_EQ(circuit.node_name(element_named(circuit, "r1").p), "a_113_47#");
    EXPECT_EQ(circuit.node_name(element_named(circuit, "r1").q), "n#5");

    for (const char* node : {"x#drain", "v2#branch", "a#b"}) {
        Failure failure = text_failure(std::string("title\nr1 ") + node + " 0 1k\n");
        ASSERT_TRUE(failure.thrown) << node;
        EXPECT_TRUE(contains(failure.message, "ngspice rewrites")) << node;
    }
}

// structure errors

TEST(ReaderSubcktErrors, PortCountMismatch)
{
    const std::string definition = "title\n.subckt pair p n\nr1 p n 1k\n.ends\n";
    Failure fewer = text_failure(definition + "x1 a pair\n");
    ASSERT_TRUE(fewer.thrown);
    EXPECT_EQ(fewer.line, 5);
    EXPECT_TRUE(contains(fewer.message, "deck.sp:5: instance x1: subcircuit pair has 2 ports, the card gives 1 nodes"));

    Failure more = text_failure(definition + "x1 a b c pair\n");
    ASSERT_TRUE(more.thrown);
    EXPECT_TRUE(contains(more.message, "has 2 ports, the card gives 3 nodes"));
}

TEST(ReaderSubcktErrors, UndefinedSubcircuit)
{
    Failure failure = text_failure("title\nr1 a 0 1k\nx1 a 0 nosuch\n");
    ASSERT_TRUE(failure.thrown);
    EXPECT_TRUE(contains(failure.message, "deck.sp:3: instance x1: subcircuit nosuch is not defined"));

    // only the instance that uses it names the body card
    Failure inner = text_failure("title\n.subckt wrap a\nxr a 0 sky130_fd_pr__res_generic_po w=1\n.ends\nx1 n wrap\n");
    ASSERT_TRUE(inner.thrown);
    EXPECT_EQ(inner.line, 3);
    EXPECT_TRUE(contains(inner.message, "instance x1.xr: subcircuit sky130_fd_pr__res_generic_po is not defined"));
}

TEST(ReaderSubcktErrors, UnterminatedSubckt)
{
    Failure failure = text_failure("title\nr1 a 0 1k\n.subckt pair p n\nr2 p n 1k\n");
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.line, 3);
    EXPECT_TRUE(contains(failure.message, "unterminated .subckt pair"));

    Failure ended = text_failure("title\nr1 a 0 1k\n.subckt pair p n\nr2 p n 1k\n.end\n.ends\n");
    ASSERT_TRUE(ended.thrown);
    EXPECT_EQ(ended.line, 3);
}

TEST(ReaderSubcktErrors, StrayEnds)
{
    Failure failure = text_failure("title\nr1 a 0 1k\n.ends\n");
    ASSERT_TRUE(failure.thrown);
    EXPECT_TRUE(contains(failure.message, "deck.sp:3: .ends without a .subckt"));

    Failure wrong = text_failure("title\n.subckt pair p n\nr1 p n 1k\n.ends other\n");
    ASSERT_TRUE(wrong.thrown);
    EXPECT_TRUE(contains(wrong.message, "deck.sp:4: .ends other closes .subckt pair"));
}

TEST(ReaderSubcktErrors, SubcircuitParameters)
{
    for (const char* line : {".subckt pair p n w=1", ".subckt pair p n params: w=1", ".subckt pair p n w = 1"}) {
        Failure failure = text_failure(std::string("title\n") + line + "\nr1 p n 1k\n.ends\nr2 a 0 1\n");
        ASSERT_TRUE(failure.thrown) << line;
        EXPECT_TRUE(contains(failure.message, "deck.sp:2: .subckt pair: subcircuit parameters are not supported"));
    }
    Failure instance = text_failure("title\n.subckt pair p n\nr1 p n 1k\n.ends\nx1 a 0 pair w=1\n");
    ASSERT_TRUE(instance.thrown);
    EXPECT_TRUE(contains(instance.message, "deck.sp:5: instance x1: subcircuit parameters are not supported"));
}

TEST(ReaderSubcktErrors, OtherDefinitionFaults)
{
    Failure nested = text_failure("title\n.subckt outer a\n.subckt inner b\n.ends\n.ends\n");
    ASSERT_TRUE(nested.thrown);
    EXPECT_TRUE(contains(nested.message, "deck.sp:3: .subckt inside .subckt outer (line 2): nested definitions"));

    Failure twice = text_failure("title\n.subckt pair p n\n.ends\n.subckt pair a b\n.ends\nr1 a 0 1\n");
    ASSERT_TRUE(twice.thrown);
    EXPECT_TRUE(contains(twice.message, "deck.sp:4: duplicate subcircuit name pair, first defined on line 2"));

    Failure port = text_failure("title\n.subckt pair p p\n.ends\nr1 a 0 1\n");
    ASSERT_TRUE(port.thrown);
    EXPECT_TRUE(contains(port.message, "port p named twice"));

    Failure itself = text_failure("title\n.subckt loop a\nx1 a loop\n.ends\nx9 n loop\n");
    ASSERT_TRUE(itself.thrown);
    EXPECT_TRUE(contains(itself.message, "deck.sp:3: instance x9.x1: subcircuit loop instantiates itself"));

    Failure control = text_failure("title\n.subckt pair p n\n.model dm d\n.ends\nx1 a 0 pair\n");
    ASSERT_TRUE(control.thrown);
    EXPECT_TRUE(contains(control.message, "deck.sp:3: control card .model inside .subckt pair is not supported"));

    Failure duplicate = text_failure("title\n.subckt pair p n\nr1 p n 1k\nr1 p n 2k\n.ends\nx1 a 0 pair\n");
    ASSERT_TRUE(duplicate.thrown);
    EXPECT_TRUE(contains(duplicate.message, "deck.sp:4: duplicate element name x1.r1, first defined on line 3"));
}

TEST(ReaderSubcktErrors, GroundPortConnectedElsewhere)
{
    Circuit circuit = read_spice_text("title\n.subckt cell a gnd\nr1 a gnd 1k\n.ends\nx1 n 0 cell\nv1 n 0 1\n", "deck.sp")
                          .circuit;
    EXPECT_EQ(element_named(circuit, "x1.r1").q, 0);

    Failure failure = text_failure("title\n.subckt cell a gnd\nr1 a gnd 1k\n.ends\nx1 n vss cell\n");
    ASSERT_TRUE(failure.thrown);
    EXPECT_TRUE(contains(failure.message, "deck.sp:5: instance x1: port gnd of cell is ground inside it, but the card "
                                          "connects it to vss"));
}

// includes

TEST(ReaderSubcktInclude, MissingFileNamesTheIncludingLine)
{
    std::string path = subckt_case("include_missing.sp");
    Failure failure = file_failure(path);
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.file, path);
    EXPECT_EQ(failure.line, 3);
    EXPECT_TRUE(contains(failure.message, path + ":3: .include: cannot open " + subckt_case("no_such_cells.inc")));
}

TEST(ReaderSubcktInclude, ErrorInsideNamesTheIncludedFile)
{
    Failure failure = file_failure(subckt_case("include_garbled.sp"));
    ASSERT_TRUE(failure.thrown);
    std::string included = subckt_case("garbled_cells.inc");
    EXPECT_EQ(failure.file, included);
    EXPECT_EQ(failure.line, 3);
    EXPECT_TRUE(contains(failure.message, included + ":3: resistor rbad: bad value abc"));
}

TEST(ReaderSubcktInclude, LoopIsAnError)
{
    Failure failure = file_failure(subckt_case("loop_a.sp"));
    ASSERT_TRUE(failure.thrown);
    std::string inner = subckt_case("loop_b.inc");
    EXPECT_EQ(failure.file, inner);
    EXPECT_EQ(failure.line, 2);
    EXPECT_TRUE(contains(failure.message, "include loop: " + subckt_case("loop_a.sp") + " includes " + inner +
                                              " includes " + subckt_case("loop_a.sp")));
}

TEST(ReaderSubcktInclude, ForbiddenForms)
{
    Failure bare = text_failure("title\nr1 a 0 1\n.include\n");
    ASSERT_TRUE(bare.thrown);
    EXPECT_TRUE(contains(bare.message, "deck.sp:3: .include: expected one file name, found 0 words"));

    Failure quote = text_failure("title\nr1 a 0 1\n.include \"cells.inc\n");
    ASSERT_TRUE(quote.thrown);
    EXPECT_TRUE(contains(quote.message, "deck.sp:3: .include: unbalanced quote"));

    std::string folder = std::string(WINDOWFIT_SOURCE_DIR) + "/tests/cases/spice";
    Failure directory = text_failure("title\nr1 a 0 1\n.include " + folder + "\n");
    ASSERT_TRUE(directory.thrown);
    EXPECT_TRUE(contains(directory.message, "it is a directory"));
}

TEST(ReaderSubcktInclude, EndInsideAnIncludedFile)
{
    Failure failure = file_failure(subckt_case("include_ends_early.sp"));
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.file, subckt_case("ends_early.inc"));
    EXPECT_EQ(failure.line, 2);
    EXPECT_TRUE(contains(failure.message, ".end in an included file"));
}

TEST(ReaderSubcktInclude, AnalysisCardInsideAnIncludedFile)
{
    Failure failure = file_failure(subckt_case("include_analysis.sp"));
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.file, subckt_case("analysis.inc"));
    EXPECT_EQ(failure.line, 2);
    EXPECT_TRUE(contains(failure.message, ".tran in an included file is not supported"));

    Failure library = file_failure(subckt_case("include_library.sp"));
    ASSERT_TRUE(library.thrown);
    EXPECT_EQ(library.file, subckt_case("library.inc"));
    EXPECT_EQ(library.line, 2);
    EXPECT_TRUE(contains(library.message, ".lib in an included file is not supported"));
}

// the kit's cell netlist

TEST(ReaderSubcktKit, InstantiatesCellsOfTheWholeNetlist)
{
    std::string kit = kit_netlist();
    ASSERT_TRUE(std::filesystem::is_regular_file(kit)) << "no kit netlist at " << kit;
    Deck deck = read_spice_text("kit cells\n"
                                ".include " + kit + "\n"
                                "vdd vdd 0 1.8\n"
                                "x1 in1 gnd1 nb1 pb1 vdd out1 sky130_fd_sc_hd__inv_1\n"
                                "x4 in4 gnd4 nb4 pb4 vdd out4 sky130_fd_sc_hd__inv_4\n"
                                "x2 a2 b2 gnd2 nb2 pb2 vdd out2 sky130_fd_sc_hd__nand2_1\n"
                                "xw out1 in1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n",
                                "kit_cells.sp");
    const Circuit& circuit = deck.circuit;
    EXPECT_EQ(count_with_prefix(circuit, "x1."), 2u);
    EXPECT_EQ(count_with_prefix(circuit, "x4."), 8u);
    EXPECT_EQ(count_with_prefix(circuit, "x2."), 4u);
    EXPECT_EQ(circuit.elements().size(), 16u);

    // X0 VGND A Y VNB: drain VGND, gate A, source Y, body VNB
    const Element& nfet = element_named(circuit, "x1.x0");
    EXPECT_EQ(circuit.node_name(nfet.p), "gnd1");
    EXPECT_EQ(circuit.node_name(nfet.q), "in1");
    EXPECT_EQ(circuit.node_name(nfet.c), "out1");
    EXPECT_EQ(circuit.node_name(nfet.d), "nb1");
    EXPECT_EQ(nfet.where.file, kit);
    const Transistor& n = transistor_of(circuit, "x1.x0");
    EXPECT_EQ(n.family, "sky130_fd_pr__nfet_01v8");
    EXPECT_EQ(n.polarity, 1);
    EXPECT_EQ(n.parameters, parameters({{"l", 0.15}, {"w", 0.65}}));
    EXPECT_EQ(n.multiplier, 1);

    const Transistor& p = transistor_of(circuit, "x1.x1");
    EXPECT_EQ(p.family, "sky130_fd_pr__pfet_01v8_hvt");
    EXPECT_EQ(p.polarity, -1);
    EXPECT_EQ(p.parameters, parameters({{"l", 0.15}, {"w", 1}}));

    const Element& inner = element_named(circuit, "x2.x3");
    EXPECT_EQ(circuit.node_name(inner.p), "x2.a_113_47#");
    EXPECT_EQ(circuit.node_name(inner.q), "a2");
    EXPECT_EQ(circuit.node_name(inner.c), "out2");
}

TEST(ReaderSubcktKit, GeometryTextSharedByEqualInstances)
{
    std::string kit = kit_netlist();
    ASSERT_TRUE(std::filesystem::is_regular_file(kit)) << "no kit netlist at " << kit;
    Circuit circuit = read_spice_text("kit cells\n"
                                      ".include " + kit + "\n"
                                      "x1 in1 0 0 vdd vdd out1 sky130_fd_sc_hd__inv_1\n"
                                      "x4 in4 0 0 vdd vdd out4 sky130_fd_sc_hd__inv_4\n"
                                      "xw out1 in1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n",
                                      "kit_cells.sp")
                          .circuit;
    std::string one = transistor_of(circuit, "x1.x0").geometry();
    EXPECT_EQ(one, "sky130_fd_pr__nfet_01v8 l=0.15 w=0.65");
    EXPECT_EQ(transistor_of(circuit, "x4.x0").geometry(), one);
    EXPECT_NE(transistor_of(circuit, "xw").geometry(), one);
    EXPECT_EQ(transistor_of(circuit, "xw").geometry(), "sky130_fd_pr__nfet_01v8 l=0.15 w=0.42");
}

TEST(ReaderSubcktKit, CellWithAnUndefinedDeviceFailsOnlyWhenUsed)
{
    std::string kit = kit_netlist();
    ASSERT_TRUE(std::filesystem::is_regular_file(kit)) << "no kit netlist at " << kit;
    Failure failure = input_failure([&] {
        read_spice_text("kit cells\n.include " + kit + "\nx1 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1\n", "kit_cells.sp");
    });
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.file, kit);
    EXPECT_TRUE(contains(failure.message, "instance x1.xr0: subcircuit sky130_fd_pr__res_generic_po is not defined"));

    std::ifstream stream(kit);
    std::string line;
    for (int number = 0; number < failure.line && std::getline(stream, line); ++number) {
    }
    EXPECT_TRUE(contains(line, "sky130_fd_pr__res_generic_po"));
}

// transistor cards

TEST(ReaderSubcktTransistors, ScaleOptionOnMCardsOnly)
{
    Circuit circuit = read_spice(subckt_case("mos_scale.sp")).circuit;
    const Transistor& scaled = transistor_of(circuit, "m1");
    EXPECT_EQ(scaled.parameters, parameters({{"ad", 2e-13}, {"as", 3e-13}, {"l", 1.5e-7}, {"nf", 2}, {"pd", 1.2e-6},
                                             {"ps", 1.4e-6}, {"w", 6.5e-7}}));
    EXPECT_EQ(transistor_of(circuit, "x1").parameters, parameters({{"ad", 0.2}, {"l", 0.15}, {"w", 0.65}}));

    Circuit plain = read_spice_text("title\nm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nr1 d 0 1\n", "deck.sp")
                        .circuit;
    EXPECT_EQ(transistor_of(plain, "m1").parameters, parameters({{"l", 0.15}, {"w", 0.65}}));
}

TEST(ReaderSubcktTransistors, SramCardStyle)
{
    Circuit circuit = read_spice_text("title\n"
                                      "X0 Q WL1 BL1 GND sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1\n"
                                      "X9 Q Q_bar VDD VDD sky130_fd_pr__special_pfet_latch W=0.14 L=0.15 m=1\n",
                                      "deck.sp")
                          .circuit;
    const Transistor& n = transistor_of(circuit, "x0");
    EXPECT_EQ(n.family, "sky130_fd_pr__special_nfet_latch");
    EXPECT_EQ(n.polarity, 1);
    EXPECT_EQ(n.parameters, parameters({{"l", 0.15}, {"w", 0.21}}));
    EXPECT_EQ(element_named(circuit, "x0").d, 0);
    EXPECT_EQ(transistor_of(circuit, "x9").polarity, -1);
}

TEST(ReaderSubcktTransistors, MultiplierFromMAlone)
{
    Circuit circuit = read_spice_text("title\n"
                                      "x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n"
                                      "x2 d g 0 0 sky130_fd_pr__nfet_01v8 mult=3 w=1 l=0.15\n"
                                      "x3 d g 0 0 sky130_fd_pr__nfet_01v8 m=2 w=1 l=0.15 mult=3\n"
                                      "x4 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                                      "m5 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4\n",
                                      "deck.sp")
                          .circuit;
    EXPECT_EQ(transistor_of(circuit, "x1").multiplier, 2);
    EXPECT_EQ(transistor_of(circuit, "x2").multiplier, 1);
    EXPECT_EQ(transistor_of(circuit, "x3").multiplier, 2);
    EXPECT_EQ(transistor_of(circuit, "x4").multiplier, 1);
    EXPECT_EQ(transistor_of(circuit, "m5").multiplier, 4);
    for (const char* name : {"x1", "x4", "m5"})
        EXPECT_EQ(transistor_of(circuit, name).parameters, parameters({{"l", 0.15}, {"w", 1}})) << name;

    // mult is a parameter of the kit's subcircuit, used only in its mismatch term
    for (const char* name : {"x2", "x3"})
        EXPECT_EQ(transistor_of(circuit, name).parameters, parameters({{"l", 0.15}, {"mult", 3}, {"w", 1}})) << name;
    EXPECT_EQ(transistor_of(circuit, "x1").geometry(), transistor_of(circuit, "x4").geometry());
    EXPECT_NE(transistor_of(circuit, "x2").geometry(), transistor_of(circuit, "x4").geometry());

    Failure zero = text_failure("title\nx1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 m=0\n");
    ASSERT_TRUE(zero.thrown);
    EXPECT_TRUE(contains(zero.message, "deck.sp:2: transistor x1: m must be positive, found 0"));
}

TEST(ReaderSubcktTransistors, MCardNamingAnotherModelFails)
{
    Failure failure = text_failure("title\nr1 d 0 1k\nm1 d g 0 0 nch w=1 l=0.15\n");
    ASSERT_TRUE(failure.thrown);
    EXPECT_TRUE(contains(failure.message, "deck.sp:3: transistor m1: model nch is not a sky130_fd_pr__ nfet or pfet family"));

    Failure resistor = text_failure("title\nm1 d g 0 0 sky130_fd_pr__res_generic_po w=1\n");
    ASSERT_TRUE(resistor.thrown);
    EXPECT_TRUE(contains(resistor.message, "model sky130_fd_pr__res_generic_po is not"));

    Failure short_card = text_failure("title\nm1 d g 0 sky130_fd_pr__nfet_01v8 w=1\n");
    ASSERT_TRUE(short_card.thrown);
    EXPECT_TRUE(contains(short_card.message, "deck.sp:2: transistor m1: expected mname drain gate source body model"));
}

TEST(ReaderSubcktTransistors, GarbledParameterNamesFileAndLine)
{
    std::string path = subckt_case("garbled_parameter.sp");
    Failure failure = file_failure(path);
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.file, path);
    EXPECT_EQ(failure.line, 3);
    EXPECT_TRUE(contains(failure.message, path + ":3: transistor x1 w: bad number abc"));
}

TEST(ReaderSubcktTransistors, OtherParameterFaults)
{
    const std::pair<const char*, const char*> cases[] = {
        {"x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 w=2", "parameter w given twice"},
        {"x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=", "transistor x1 w: missing number"},
        {"x1 d g 0 sky130_fd_pr__nfet_01v8 w=1", "expected 4 nodes (drain gate source body) before "
                                                 "sky130_fd_pr__nfet_01v8, found 3"},
        {"x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 2", "expected name=value, found 2"},
        {"x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1e999", "does not fit a double"},
    };
    for (const auto& [card, message] : cases) {
        Failure failure = text_failure(std::string("title\n") + card + "\n");
        ASSERT_TRUE(failure.thrown) << card;
        EXPECT_EQ(failure.line, 2) << card;
        EXPECT_TRUE(contains(failure.message, message)) << card;
    }
}

// .lib, .temp and the cards that stay unsupported

TEST(ReaderSubcktCards, LibraryAndTemperatureRecorded)
{
    std::string path = subckt_case("lib_temp.sp");
    Deck deck = read_spice(path);
    ASSERT_EQ(deck.libraries.size(), 2u);
    EXPECT_EQ(deck.libraries[0].file, case_path("Models/Kit.lib.spice"));
    EXPECT_EQ(deck.libraries[0].section, "tt");
    EXPECT_EQ(deck.libraries[0].line, 2);
    EXPECT_EQ(deck.libraries[1].file, "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice");
    EXPECT_EQ(deck.libraries[1].section, "ff");
    EXPECT_EQ(deck.libraries[1].line, 3);
    ASSERT_TRUE(deck.temperature.has_value());
    EXPECT_EQ(*deck.temperature, 85);
    EXPECT_EQ(deck.temperature_line, 4);

    Deck bare = read_spice_text("title\nr1 a 0 1\n", "deck.sp");
    EXPECT_TRUE(bare.libraries.empty());
    EXPECT_FALSE(bare.temperature.has_value());
}

TEST(ReaderSubcktCards, LibraryAndTemperatureFaults)
{
    const std::pair<const char*, const char*> cases[] = {
        {".lib models.lib", ".lib: expected .lib file section, found 1 words"},
        {".lib models.lib tt ff", "found 3 words"},
        {".temp", ".temp: expected .temp degrees, found 0 values"},
        {".temp hot", ".temp: bad number hot"},
        {".temp 27\n.temp 85", "second .temp, the first is on line 3"},
        {".param w=1", "unsupported control card .param"},
        {".global vdd", "unsupported control card .global"},
        {".option scale=0", ".option scale must be positive"},
    };
    for (const auto& [cards, message] : cases) {
        Failure failure = text_failure(std::string("title\nr1 a 0 1\n") + cards + "\n");
        ASSERT_TRUE(failure.thrown) << cards;
        EXPECT_TRUE(contains(failure.message, message)) << cards;
    }
}

// topology of table transistors

TEST(ReaderSubcktTopology, NodeMeetingOnlyGatesIsReported)
{
    Circuit circuit = read_spice_text("title\n"
                                      "vdd vdd 0 1.8\n"
                                      "xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                                      "xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n",
                                      "deck.sp")
                          .circuit;
    auto findings = windowfit::mna::check_topology(circuit);
    ASSERT_EQ(findings.size(), 1u);
    EXPECT_EQ(findings[0].kind, TopologyFinding::Kind::no_ground_path);
    EXPECT_EQ(findings[0].nodes, (std::vector<std::string>{"in"}));
    EXPECT_EQ(findings[0].elements, (std::vector<std::string>{"xn", "xp"}));
    EXPECT_TRUE(contains(findings[0].message(), "node in has no path to ground"));
}

TEST(ReaderSubcktTopology, ChannelAndJunctionsArePaths)
{
    Circuit circuit = read_spice_text("title\n"
                                      "vin in 0 0.9\n"
                                      "xn out in 0 body sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                                      "xs far in out far sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                                      "cload out 0 1f\n",
                                      "deck.sp")
                          .circuit;
    EXPECT_TRUE(windowfit::mna::check_topology(circuit).empty());
}

TEST(ReaderSubcktTopology, LinearSolveRefusesATransistor)
{
    Circuit circuit = read_spice_text("title\n"
                                      "vdd vdd 0 1.8\n"
                                      "vin in 0 0.9\n"
                                      "rload vdd out 10k\n"
                                      "xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n",
                                      "deck.sp")
                          .circuit;
    EXPECT_FALSE(circuit.linear());
    Failure failure = input_failure([&] { windowfit::mna::solve_dc(circuit); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.line, 5);
    EXPECT_TRUE(contains(failure.message, "transistor xn needs Newton iteration"));
}

// written decks

void expect_same_transistors(const Circuit& expected, const Circuit& actual)
{
    ASSERT_EQ(actual.elements().size(), expected.elements().size());
    for (size_t i = 0; i < expected.elements().size(); ++i) {
        const Element& want = expected.elements()[i];
        const Element& got = actual.elements()[i];
        SCOPED_TRACE(want.name);
        EXPECT_EQ(got.kind, want.kind);
        EXPECT_EQ(got.name, want.name);
        EXPECT_EQ(actual.node_name(got.p), expected.node_name(want.p));
        EXPECT_EQ(actual.node_name(got.q), expected.node_name(want.q));
        EXPECT_EQ(actual.node_name(got.c), expected.node_name(want.c));
        EXPECT_EQ(actual.node_name(got.d), expected.node_name(want.d));
        EXPECT_EQ(got.value.convert_to<double>(), want.value.convert_to<double>());
        if (want.kind != ElementKind::transistor)
            continue;
        const Transistor& a = expected.transistors.at(static_cast<size_t>(want.model));
        const Transistor& b = actual.transistors.at(static_cast<size_t>(got.model));
        EXPECT_EQ(b.family, a.family);
        EXPECT_EQ(b.polarity, a.polarity);
        EXPECT_EQ(b.parameters, a.parameters);
        EXPECT_EQ(b.multiplier, a.multiplier);
    }
}

TEST(ReaderSubcktWriteDeck, RoundTripOfKitCells)
{
    std::string kit = kit_netlist();
    ASSERT_TRUE(std::filesystem::is_regular_file(kit)) << "no kit netlist at " << kit;
    Circuit original = read_spice_text("kit cells\n"
                                       ".include " + kit + "\n"
                                       "vdd vdd 0 1.8\n"
                                       "vin a 0 0.9\n"
                                       "x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\n"
                                       "x2 y a 0 0 vdd vdd z sky130_fd_sc_hd__nand2_1\n"
                                       "xm z y 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=2 mult=3\n"
                                       "cload z 0 1f\n",
                                       "kit_cells.sp")
                           .circuit;
    std::string written = write_deck(original, ".op\n");
    EXPECT_TRUE(contains(written, "\nx1.x0 0 a y 0 sky130_fd_pr__nfet_01v8 l=0.14999999999999999 "
                                  "w=0.65000000000000002 m=1\n"));
    EXPECT_TRUE(contains(written, "\nx2.x2 0 a x2.a_113_47# 0 sky130_fd_pr__nfet_01v8 "));
    EXPECT_TRUE(contains(written, "\nxm z y 0 0 sky130_fd_pr__nfet_01v8 l=0.14999999999999999 mult=3 nf=2 "
                                  "w=0.41999999999999998 m=1\n"));
    Circuit copy = read_spice_text(written, "written.sp").circuit;
    expect_same_transistors(original, copy);
}

TEST(ReaderSubcktWriteDeck, MCardBecomesAnXCard)
{
    Circuit original = read_spice_text("title\nm1 d g 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2\nr1 d 0 1\n", "deck.sp")
                           .circuit;
    std::string written = write_deck(original, "");
    EXPECT_EQ(written, "title\n"
                       "xm1 d g 0 0 sky130_fd_pr__pfet_01v8 l=0.14999999999999999 w=1 m=2\n"
                       "r1 d 0 1\n"
                       ".end\n");
    Circuit copy = read_spice_text(written, "written.sp").circuit;
    EXPECT_EQ(transistor_of(copy, "xm1").geometry(), transistor_of(original, "m1").geometry());
    EXPECT_EQ(transistor_of(copy, "xm1").multiplier, 2);
}

}
