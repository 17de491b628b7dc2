#include "reader_helpers.h"
#include "spice/deck.h"
#include "spice/reader.h"

#include <gtest/gtest.h>

#include <stdexcept>
#include <string>
#include <vector>

namespace {

using namespace windowfit::reader_testing;

using windowfit::mna::Circuit;
using windowfit::mna::DiodeModel;
using windowfit::mna::Element;
using windowfit::mna::ElementKind;
using windowfit::mna::InputError;
using windowfit::mna::Rational;
using windowfit::mna::Waveform;
using windowfit::spice::Deck;
using windowfit::spice::Edge;
using windowfit::spice::Measurement;
using windowfit::spice::read_spice;
using windowfit::spice::read_spice_text;
using windowfit::spice::write_deck;

void expect_error(const std::string& text, int line, const std::string& part)
{
    SCOPED_TRACE(text);
    Failure failure = input_failure([&] { read_spice_text(text, "deck.sp"); });
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.file, "deck.sp");
    EXPECT_EQ(failure.line, line);
    EXPECT_TRUE(contains(failure.message, "deck.sp:" + std::to_string(line) + ": "));
    EXPECT_TRUE(contains(failure.message, part));
}

const Waveform& waveform_of(const Circuit& circuit, const std::string& name)
{
    return circuit.waveforms.at(static_cast<size_t>(element_named(circuit, name).waveform));
}

void expect_numbers(const std::vector<double>& actual, const std::vector<double>& expected)
{
    ASSERT_EQ(actual.size(), expected.size());
    for (size_t i = 0; i < expected.size(); ++i)
        EXPECT_DOUBLE_EQ(actual[i], expected[i]) << "number " << i;
}

// accepted forms

TEST(ReaderTranFiles, EveryAcceptedForm)
{
    std::string path = case_path("tran_forms.sp");
    Deck deck = read_spice(path);
    const Circuit& circuit = deck.circuit;
    EXPECT_EQ(deck.file, path);
    ASSERT_EQ(circuit.elements().size(), 13u);

    EXPECT_EQ(element_named(circuit, "vdd").waveform, -1);
    EXPECT_EQ(element_named(circuit, "vdd").value, Rational(18, 10));
    EXPECT_EQ(element_named(circuit, "vin").value, Rational(0));
    EXPECT_EQ(element_named(circuit, "vramp").value, Rational(1, 2));
    EXPECT_EQ(element_named(circuit, "ibias").value, Rational(1, 1000000));

    ASSERT_EQ(circuit.waveforms.size(), 5u);
    EXPECT_EQ(waveform_of(circuit, "vin").shape, Waveform::Shape::pulse);
    expect_numbers(waveform_of(circuit, "vin").parameters, {0, 1.8, 100e-12, 20e-12, 20e-12, 1e-9, 2e-9});
    expect_numbers(waveform_of(circuit, "vstep").parameters, {0, 1, 10e-12, 5e-12});
    expect_numbers(waveform_of(circuit, "vramp").parameters, {0, 1});
    EXPECT_EQ(waveform_of(circuit, "ibias").shape, Waveform::Shape::pwl);
    expect_numbers(waveform_of(circuit, "ibias").parameters, {0, 0, 1e-9, 1e-6, 2e-9, 0});
    expect_numbers(waveform_of(circuit, "vset").parameters, {0, 0.2, 1e-9, 0.2});
    EXPECT_EQ(element_named(circuit, "ibias").where.line, 7);

    // diodes
    const Element& clamp = element_named(circuit, "d1");
    EXPECT_EQ(clamp.kind, ElementKind::diode);
    EXPECT_EQ(circuit.node_name(clamp.p), "out");
    EXPECT_EQ(circuit.node_name(clamp.q), "vdd");
    ASSERT_EQ(circuit.diode_models.size(), 2u);
    const DiodeModel& model = circuit.diode_models.at(static_cast<size_t>(clamp.model));
    EXPECT_EQ(model.name, "dclamp");
    EXPECT_DOUBLE_EQ(model.saturation_current, 2e-15);
    EXPECT_DOUBLE_EQ(model.emission, 1.05);
    EXPECT_EQ(model.where.line, 20);
    const DiodeModel& plain = circuit.diode_models.at(static_cast<size_t>(element_named(circuit, "d2").model));
    EXPECT_EQ(plain.name, "dplain");
    EXPECT_DOUBLE_EQ(plain.saturation_current, 1e-14);
    EXPECT_DOUBLE_EQ(plain.emission, 1);

    // analysis cards
    ASSERT_TRUE(deck.tran.has_value());
    EXPECT_DOUBLE_EQ(deck.tran->step, 1e-12);
    EXPECT_DOUBLE_EQ(deck.tran->stop, 5e-9);
    EXPECT_DOUBLE_EQ(deck.tran->start, 0);
    ASSERT_TRUE(deck.tran->max_step.has_value());
    EXPECT_DOUBLE_EQ(*deck.tran->max_step, 10e-12);
    EXPECT_EQ(deck.tran->line, 22);

    ASSERT_EQ(deck.initial_conditions.size(), 2u);
    EXPECT_EQ(deck.initial_conditions[0].node, circuit.find_node("out"));
    EXPECT_DOUBLE_EQ(deck.initial_conditions[0].voltage, 0);
    EXPECT_EQ(deck.initial_conditions[1].node, circuit.find_node("bias"));
    EXPECT_DOUBLE_EQ(deck.initial_conditions[1].voltage, 0.1);
    EXPECT_EQ(deck.initial_conditions[1].line, 23);

    ASSERT_EQ(deck.measurements.size(), 2u);
    const Measurement& delay = deck.measurements[0];
    EXPECT_EQ(delay.name, "tdelay");
    EXPECT_FALSE(delay.when);
    EXPECT_EQ(delay.trigger.node, circuit.find_node("in"));
    EXPECT_DOUBLE_EQ(delay.trigger.value, 0.9);
    EXPECT_EQ(delay.trigger.edge, Edge::rise);
    EXPECT_EQ(delay.trigger.count, 1);
    EXPECT_EQ(delay.target.node, circuit.find_node("out"));
    EXPECT_EQ(delay.target.edge, Edge::fall);
    EXPECT_EQ(delay.line, 24);
    const Measurement& crossing = deck.measurements[1];
    EXPECT_EQ(crossing.name, "tcross");
    EXPECT_TRUE(crossing.when);
    EXPECT_EQ(crossing.trigger.node, circuit.find_node("out"));
    EXPECT_DOUBLE_EQ(crossing.trigger.value, 0.9);
    EXPECT_EQ(crossing.trigger.edge, Edge::cross);
    EXPECT_EQ(crossing.trigger.count, 2);

    ASSERT_TRUE(deck.options.reltol && deck.options.abstol && deck.options.vntol);
    EXPECT_DOUBLE_EQ(*deck.options.reltol, 1e-4);
    EXPECT_DOUBLE_EQ(*deck.options.abstol, 1e-13);
    EXPECT_DOUBLE_EQ(*deck.options.vntol, 1e-6);
}

TEST(ReaderTranCards, DcDeckHasNoTransientParts)
{
    Deck deck = read_spice_text("title\nv1 a 0 1\nr1 a 0 1k\n.op\n", "deck.sp");
    EXPECT_FALSE(deck.tran.has_value());
    EXPECT_TRUE(deck.circuit.waveforms.empty());
    EXPECT_TRUE(deck.initial_conditions.empty());
    EXPECT_TRUE(deck.measurements.empty());
    EXPECT_FALSE(deck.options.reltol || deck.options.abstol || deck.options.vntol);
}

TEST(ReaderTranCards, TranWithoutOptionalFields)
{
    Deck deck = read_spice_text("title\nr1 a 0 1k\n.tran 1n 10n\n", "deck.sp");
    ASSERT_TRUE(deck.tran.has_value());
    EXPECT_DOUBLE_EQ(deck.tran->start, 0);
    EXPECT_FALSE(deck.tran->max_step.has_value());

    Deck started = read_spice_text("title\nr1 a 0 1k\n.tran 1n 10n 2n\n", "deck.sp");
    EXPECT_DOUBLE_EQ(started.tran->start, 2e-9);
}

// source errors

TEST(ReaderTranFiles, GarbledPulseNamesFileLineAndToken)
{
    std::string path = case_path("garbled_pulse.sp");
    Failure failure = input_failure([&] { read_spice(path); });
    ASSERT_TRUE(failure.thrown) << "pulse number 1x0p was accepted";
    EXPECT_EQ(failure.file, path);
    EXPECT_EQ(failure.line, 4);
    EXPECT_TRUE(contains(failure.message, path + ":4: "));
    EXPECT_TRUE(contains(failure.message, "vin"));
    EXPECT_TRUE(contains(failure.message, "1x0p"));
}

TEST(ReaderTranErrors, UnsupportedSourceFunctions)
{
    const char* cards[][2] = {
        {"sin(0 1 1meg)", "sin"}, {"exp(0 1)", "exp"},          {"sffm(0 1 1meg)", "sffm"},
        {"am(1 0 1k 1meg)", "am"}, {"trnoise(1m 1n)", "trnoise"}, {"trrandom(1 1n)", "trrandom"},
        {"ac 1", "ac"},           {"dc 1 ac 1", "ac"},           {"noise(1)", "noise"},
    };
    for (const auto& card : cards)
        expect_error(std::string("title\nr1 a 0 1k\nv1 a 0 ") + card[0] + "\n", 3, std::string("unsupported source function ") + card[1]);
}

TEST(ReaderTranErrors, PwlOptions)
{
    expect_error("title\nv1 a 0 pwl(0 0 1n 1) r=0\n", 2, "pwl option r=");
    expect_error("title\nv1 a 0 pwl(0 0 1n 1) td=1n\n", 2, "pwl option td=");
    expect_error("title\nv1 a 0 pwl(0 0 1n 1 r=0)\n", 2, "pwl option r=");
}

TEST(ReaderTranErrors, PulseCounts)
{
    expect_error("title\nv1 a 0 pulse(1)\n", 2, "pulse takes 2 to 7 numbers");
    expect_error("title\nv1 a 0 pulse()\n", 2, "found 0");
    expect_error("title\nv1 a 0 pulse(0 1 0 1p 1p 1n 2n 5)\n", 2, "found 8");
}

TEST(ReaderTranErrors, NegativePulseTimes)
{
    expect_error("title\nv1 a 0 pulse(0 1 -1n)\n", 2, "pulse td must not be negative, found -1n");
    expect_error("title\nv1 a 0 pulse(0 1 0 -1p)\n", 2, "pulse tr");
    expect_error("title\nv1 a 0 pulse(0 1 0 1p -1p)\n", 2, "pulse tf");
    expect_error("title\nv1 a 0 pulse(0 1 0 1p 1p -1n)\n", 2, "pulse pw");
    expect_error("title\nv1 a 0 pulse(0 1 0 1p 1p 1n -2n)\n", 2, "pulse per");
}

TEST(ReaderTranErrors, PwlShape)
{
    expect_error("title\ni1 a 0 pwl(0 0 1n)\n", 2, "odd count of 3");
    expect_error("title\ni1 a 0 pwl()\n", 2, "at least one time-value pair");
    expect_error("title\ni1 a 0 pwl\n", 2, "at least one time-value pair");
    expect_error("title\ni1 a 0 pwl(-1n 0 1n 1)\n", 2, "negative time -1n");
}

TEST(ReaderTranErrors, PwlTimesThatDecrease)
{
    expect_error("title\nr1 a 0 1k\nv1 a 0 pwl(0 0 2n 1 1n 0)\n", 3, "strictly increase, found 1n after 2n");
}

TEST(ReaderTranErrors, PwlTimesThatRepeat)
{
    expect_error("title\nr1 a 0 1k\nv1 a 0 pwl(0 0 1n 1 1n 0)\n", 3, "strictly increase, found 1n after 1n");
}

TEST(ReaderTranErrors, MalformedSourceCards)
{
    expect_error("title\nv1 a 0 pulse(0 1\n", 2, "no closing ')'");
    expect_error("title\nv1 a 0 pulse 0 1)\n", 2, "unexpected )");
    expect_error("title\nv1 a 0 pulse(0 1) 5\n", 2, "unexpected 5 after pulse");
    expect_error("title\nv1 a 0 dc pulse(0 1)\n", 2, "missing value after dc");
    expect_error("title\nv1 a 0 1 2\n", 2, "unexpected 2");
    expect_error("title\nv1 a 0 pwl(0 0 1n 1.2.3)\n", 2, "bad number 1.2.3");
}

// diode errors

TEST(ReaderTranFiles, UnknownDiodeModelNamesTheDiodeLine)
{
    std::string path = case_path("unknown_model.sp");
    Failure failure = input_failure([&] { read_spice(path); });
    ASSERT_TRUE(failure.thrown) << "diode with an undefined model was accepted";
    EXPECT_EQ(failure.file, path);
    EXPECT_EQ(failure.line, 4);
    EXPECT_TRUE(contains(failure.message, path + ":4: "));
    EXPECT_TRUE(contains(failure.message, "d1"));
    EXPECT_TRUE(contains(failure.message, "dmissing"));
}

TEST(ReaderTranErrors, DiodeCardExtras)
{
    expect_error("title\nd1 a 0 dm 2\n.model dm d\n", 2, "2 is not supported");
    expect_error("title\nd1 a 0 dm off\n.model dm d\n", 2, "off is not supported");
    expect_error("title\nd1 a 0 dm ic=0.6\n.model dm d\n", 2, "ic=0.6 is not supported");
    expect_error("title\nd1 a 0\n.model dm d\n", 2, "expected dname anode cathode model");
}

TEST(ReaderTranErrors, DiodeModels)
{
    expect_error("title\nd1 a 0 dm\n.model dm d (is=1e-14 rs=10)\n", 3, "unsupported parameter rs");
    expect_error("title\nd1 a 0 dm\n.model dm d cjo=1p\n", 3, "unsupported parameter cjo");
    expect_error("title\nd1 a 0 dm\n.model dm d (bv=5)\n", 3, "unsupported parameter bv");
    expect_error("title\nd1 a 0 dm\n.model dm nmos (level=1)\n", 3, "type nmos is not supported");
    expect_error("title\nd1 a 0 dm\n.model dm d\n.model dm d (n=2)\n", 4, "duplicate model name dm, first defined on line 3");
    expect_error("title\nd1 a 0 dm\n.model dm d (is=0)\n", 3, "is must be positive");
    expect_error("title\nd1 a 0 dm\n.model dm d (n=-1)\n", 3, "n must be positive");
    expect_error("title\nd1 a 0 dm\n.model dm d (is=1e-14 is=2e-14)\n", 3, "given twice");
    expect_error("title\nd1 a 0 dm\n.model dm d (is=1e-1.4)\n", 3, "bad number 1e-1.4");
    expect_error("title\nd1 a 0 dm\n.model dm d (is=1e-14\n", 3, "missing ')'");
}

// .tran errors

TEST(ReaderTranErrors, TranZeroStep)
{
    expect_error("title\nr1 a 0 1k\n.tran 0 10n\n", 3, "tstep must be positive, found 0");
}

TEST(ReaderTranErrors, TranNegativeStep)
{
    expect_error("title\nr1 a 0 1k\n.tran -1n 10n\n", 3, "tstep must be positive, found -1n");
}

TEST(ReaderTranErrors, TranFields)
{
    expect_error("title\nr1 a 0 1k\n.tran 1n 0\n", 3, "tstop must be positive");
    expect_error("title\nr1 a 0 1k\n.tran 1n 10n -1n\n", 3, "tstart must lie in [0, tstop)");
    expect_error("title\nr1 a 0 1k\n.tran 1n 10n 10n\n", 3, "tstart must lie in [0, tstop)");
    expect_error("title\nr1 a 0 1k\n.tran 1n 10n 0 0\n", 3, "tmax must be positive");
    expect_error("title\nr1 a 0 1k\n.tran 1n 10n uic\n", 3, "uic is not supported");
    expect_error("title\nr1 a 0 1k\n.tran 1n 10n 0 1n 5\n", 3, "unexpected 5");
    expect_error("title\nr1 a 0 1k\n.tran 1n\n", 3, "expected .tran tstep tstop");
    expect_error("title\nr1 a 0 1k\n.tran 1n 1n0\n", 3, "bad number 1n0");
    expect_error("title\nr1 a 0 1k\n.tran 1n 10n\n.tran 1n 20n\n", 4, "second .tran, the first is on line 3");
}

// .ic errors

TEST(ReaderTranErrors, InitialConditions)
{
    expect_error("title\n.ic v(b)=1\nr1 a 0 1k\n", 2, "v(b) names no node of the circuit");
    expect_error("title\nr1 a 0 1k\n.ic v(0)=1\n", 3, "v(0) is ground");
    expect_error("title\nr1 a 0 1k\n.ic v(a)=1\n.ic v(a)=2\n", 4, "v(a) is set twice, first on line 3");
    expect_error("title\nr1 a 0 1k\n.ic v(a)=1 v(a)=1\n", 3, "set twice");
    expect_error("title\nr1 a 0 1k\n.ic i(a)=1\n", 3, "expected v(node)");
    expect_error("title\nr1 a 0 1k\n.ic v(a)\n", 3, "expected =value");
    expect_error("title\nr1 a 0 1k\n.ic\n", 3, "expected v(node)=value");
}

TEST(ReaderTranCards, InitialConditionNodeMayBeDefinedLater)
{
    Deck deck = read_spice_text("title\n.ic v(a) = 0.5\nr1 a 0 1k\n", "deck.sp");
    ASSERT_EQ(deck.initial_conditions.size(), 1u);
    EXPECT_EQ(deck.initial_conditions[0].node, deck.circuit.find_node("a"));
    EXPECT_EQ(deck.initial_conditions[0].line, 2);
}

// .meas errors

TEST(ReaderTranErrors, WhenOnUnknownNode)
{
    expect_error("title\nr1 a 0 1k\n.meas tran t1 when v(b)=0.5 rise=1\n", 3, ".meas t1: v(b) names no node of the circuit");
}

TEST(ReaderTranErrors, UnsupportedMeasurementForms)
{
    const char* decks[] = {
        ".meas dc t1 when v(a)=0.5 rise=1",
        ".meas tran t1 trig v(a) val=0.5 rise=1 td=1n targ v(a) val=0.5 fall=1",
        ".meas tran t1 when v(a)=0.5 rise=last",
        ".meas tran t1 when v(a)=0.5 last",
        ".meas tran t1 trig at=1n targ v(a) val=0.5 rise=1",
        ".meas tran t1 find v(a) at=1n",
        ".meas tran t1 avg v(a) from=0 to=1n",
        ".meas tran t1 max v(a) from=0 to=1n",
        ".meas tran t1 pp v(a)",
        ".meas tran t1 trig v(a) val=0.5 rise=1",
        ".meas tran t1 trig v(a) rise=1 targ v(a) val=0.5 fall=1",
        ".meas tran t1 when v(a)=0.5",
        ".meas tran t1 when v(a)=0.5 rise=0",
        ".meas tran t1 when v(a)=0.5 rise=1 fall=2",
        ".meas tran t1 when v(a)=v(b) rise=1",
        ".meas tran",
    };
    for (const char* card : decks)
        expect_error(std::string("title\nr1 a 0 1k\n") + card + "\n", 3, ".meas");
}

TEST(ReaderTranErrors, DuplicateMeasurementName)
{
    expect_error("title\nr1 a 0 1k\n"
                 ".meas tran t1 when v(a)=0.5 rise=1\n"
                 ".measure tran T1 when v(a)=0.5 fall=1\n",
                 4, "duplicate measurement name t1, first defined on line 3");
}

TEST(ReaderTranCards, MeasurementPartsInEitherOrder)
{
    Deck deck = read_spice_text("title\nr1 a 0 1k\nr2 b 0 1k\n"
                                ".meas tran t1 trig v(a) fall=3 val=0.2 targ v(b) cross=1 val=-1\n",
                                "deck.sp");
    ASSERT_EQ(deck.measurements.size(), 1u);
    const Measurement& measurement = deck.measurements[0];
    EXPECT_EQ(measurement.trigger.edge, Edge::fall);
    EXPECT_EQ(measurement.trigger.count, 3);
    EXPECT_DOUBLE_EQ(measurement.trigger.value, 0.2);
    EXPECT_EQ(measurement.target.node, deck.circuit.find_node("b"));
    EXPECT_DOUBLE_EQ(measurement.target.value, -1);
}

// .option and other control cards

TEST(ReaderTranErrors, Options)
{
    expect_error("title\nr1 a 0 1k\n.option gmin=1e-12\n", 3, "unsupported option gmin");
    expect_error("title\nr1 a 0 1k\n.opt reltol=0\n", 3, "reltol must be positive");
    expect_error("title\nr1 a 0 1k\n.options abstol\n", 3, "expected =value");
    expect_error("title\nr1 a 0 1k\n.options klu=1\n", 3, "unsupported option klu");
    expect_error("title\nr1 a 0 1k\n.options vntol=1u\n.option vntol=2u\n", 4, "set twice, first on line 3");
}

TEST(ReaderTranErrors, OtherControlCards)
{
    for (const char* card : {".param w=1", ".control", ".global vdd", ".print tran v(a)"}) {
        std::string keyword = std::string(card).substr(0, std::string(card).find(' '));
        expect_error(std::string("title\nr1 a 0 1k\n") + card + "\n", 3, "unsupported control card " + keyword);
    }
}

// written decks

TEST(ReaderTranWriteDeck, RoundTrip)
{
    Circuit original = read_spice(case_path("tran_forms.sp")).circuit;
    Circuit copy = read_spice_text(write_deck(original, ".tran 1p 5n\n"), "written.sp").circuit;

    ASSERT_EQ(copy.elements().size(), original.elements().size());
    for (size_t i = 0; i < original.elements().size(); ++i) {
        const Element& want = original.elements()[i];
        const Element& got = copy.elements()[i];
        SCOPED_TRACE(want.name);
        EXPECT_EQ(got.kind, want.kind);
        EXPECT_EQ(got.name, want.name);
        EXPECT_EQ(copy.node_name(got.p), original.node_name(want.p));
        EXPECT_EQ(copy.node_name(got.q), original.node_name(want.q));
        EXPECT_EQ(got.value.convert_to<double>(), want.value.convert_to<double>());
        EXPECT_EQ(got.waveform, want.waveform);
        EXPECT_EQ(got.model, want.model);
    }
    ASSERT_EQ(copy.waveforms.size(), original.waveforms.size());
    for (size_t i = 0; i < original.waveforms.size(); ++i) {
        EXPECT_EQ(copy.waveforms[i].shape, original.waveforms[i].shape);
        EXPECT_EQ(copy.waveforms[i].parameters, original.waveforms[i].parameters);
    }
    ASSERT_EQ(copy.diode_models.size(), original.diode_models.size());
    for (size_t i = 0; i < original.diode_models.size(); ++i) {
        EXPECT_EQ(copy.diode_models[i].name, original.diode_models[i].name);
        EXPECT_EQ(copy.diode_models[i].saturation_current, original.diode_models[i].saturation_current);
        EXPECT_EQ(copy.diode_models[i].emission, original.diode_models[i].emission);
    }
}

TEST(ReaderTranWriteDeck, LayoutOfSourcesAndDiodes)
{
    Circuit circuit = read_spice_text("Layout\n"
                                      "V1 in 0 PULSE(0 1.8 0 1p 1p 1n)\n"
                                      "I1 0 out dc 1m pwl(0 0 1n 1m)\n"
                                      "D1 in out dm\n"
                                      ".model dm d (n=2)\n",
                                      "deck.sp")
                          .circuit;
    EXPECT_EQ(write_deck(circuit, ""), "Layout\n"
                                       "v1 in 0 dc 0 pulse(0 1.8 0 9.9999999999999998e-13 9.9999999999999998e-13 1.0000000000000001e-09)\n"
                                       "i1 0 out dc 0.001 pwl(0 0 1.0000000000000001e-09 0.001)\n"
                                       "d1 in out dm\n"
                                       ".model dm d (is=1e-14 n=2)\n"
                                       ".end\n");
}

}
