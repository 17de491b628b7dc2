#include "reader_helpers.h"
#include "spice/deck.h"
#include "spice/number.h"
#include "spice/reader.h"

#include <gtest/gtest.h>

#include <stdexcept>
#include <string>

namespace {

using namespace windowfit::reader_testing;

using windowfit::mna::Circuit;
using windowfit::mna::Element;
using windowfit::mna::ElementKind;
using windowfit::mna::InputError;
using windowfit::mna::Rational;
using windowfit::spice::parse_number;
using windowfit::spice::read_deck;
using windowfit::spice::read_deck_text;
using windowfit::spice::write_deck;

Failure text_failure(const std::string& text)
{
    return input_failure([&] { read_deck_text(text, "deck.sp"); });
}

// plain numbers

TEST(NumberParse, IntegersAndSigns)
{
    EXPECT_EQ(parse_number("0"), Rational(0));
    EXPECT_EQ(parse_number("42"), Rational(42));
    EXPECT_EQ(parse_number("-2"), Rational(-2));
    EXPECT_EQ(parse_number("+7"), Rational(7));
}

TEST(NumberParse, DecimalFractionsAreExact)
{
    EXPECT_EQ(parse_number("0.1"), Rational(1, 10));
    EXPECT_EQ(parse_number("+.5"), Rational(1, 2));
    EXPECT_EQ(parse_number("-.25"), Rational(-1, 4));
    EXPECT_EQ(parse_number("3."), Rational(3));
    EXPECT_EQ(parse_number("1.5e-3"), Rational(3, 2000));
    EXPECT_EQ(parse_number("2E3"), Rational(2000));
    EXPECT_EQ(parse_number("2e+3"), Rational(2000));
    EXPECT_EQ(parse_number("0.1") + parse_number("0.2"), Rational(3, 10));
}

// scale suffixes

TEST(NumberParse, ScaleSuffixes)
{
    EXPECT_EQ(parse_number("1t"), Rational(1000000000000));
    EXPECT_EQ(parse_number("1g"), Rational(1000000000));
    EXPECT_EQ(parse_number("1meg"), Rational(1000000));
    EXPECT_EQ(parse_number("1k"), Rational(1000));
    EXPECT_EQ(parse_number("1m"), Rational(1, 1000));
    EXPECT_EQ(parse_number("1u"), Rational(1, 1000000));
    EXPECT_EQ(parse_number("1n"), Rational(1, 1000000000));
    EXPECT_EQ(parse_number("1p"), Rational(1, 1000000000000));
    EXPECT_EQ(parse_number("1f"), Rational(1, 1000000000000000));
    EXPECT_EQ(parse_number("1mil"), Rational(254, 10000000));
    EXPECT_EQ(parse_number("2.5k"), Rational(2500));
    EXPECT_EQ(parse_number("1e3k"), Rational(1000000));
}

TEST(NumberParse, SuffixesIgnoreCase)
{
    EXPECT_EQ(parse_number("1K"), Rational(1000));
    EXPECT_EQ(parse_number("1MEG"), Rational(1000000));
    EXPECT_EQ(parse_number("1Meg"), Rational(1000000));
    EXPECT_EQ(parse_number("4MIL"), Rational(4 * 254, 10000000));
    EXPECT_EQ(parse_number("3N"), Rational(3, 1000000000));
}

// an upper-case M is milli and a trailing F is femto, not farad: both are
// classic misreadings of SPICE decks.
TEST(NumberParse, MilliAndFemtoTraps)
{
    EXPECT_EQ(parse_number("1M"), Rational(1, 1000));
    EXPECT_EQ(parse_number("1F"), Rational(1, 1000000000000000));
    EXPECT_EQ(parse_number("1uF"), Rational(1, 1000000));
    EXPECT_EQ(parse_number("1mil"), Rational(254, 10000000));
    EXPECT_EQ(parse_number("1milli"), Rational(254, 10000000));
    EXPECT_EQ(parse_number("1megohm"), Rational(1000000));
    EXPECT_EQ(parse_number("1mohm"), Rational(1, 1000));
}

TEST(NumberParse, TrailingUnitLettersIgnored)
{
    EXPECT_EQ(parse_number("10kohm"), Rational(10000));
    EXPECT_EQ(parse_number("5V"), Rational(5));
    EXPECT_EQ(parse_number("3ohm"), Rational(3));
    EXPECT_EQ(parse_number("1e"), Rational(1));
}

// ngspice reads a as atto, so 2A is 2e-18, and a bare e as an empty exponent
TEST(NumberParse, AttoAndBareExponentAsNgspiceReadsThem)
{
    EXPECT_EQ(parse_number("2A"), Rational(2, 1000000000000000000));
    EXPECT_EQ(parse_number("1amp"), Rational(1, 1000000000000000000));
    EXPECT_EQ(parse_number("1ek"), Rational(1000));
    EXPECT_EQ(parse_number("1emeg"), Rational(1000000));
}

TEST(NumberParse, RejectsNonNumbers)
{
    EXPECT_THROW(parse_number("abc"), std::invalid_argument);
    EXPECT_THROW(parse_number(""), std::invalid_argument);
    EXPECT_THROW(parse_number("-"), std::invalid_argument);
    EXPECT_THROW(parse_number("."), std::invalid_argument);
    EXPECT_THROW(parse_number("k1"), std::invalid_argument);
    EXPECT_THROW(parse_number("dc"), std::invalid_argument);
}

TEST(NumberParse, RejectsTrailingDigitsAndPunctuation)
{
    EXPECT_THROW(parse_number("1k2"), std::invalid_argument);
    EXPECT_THROW(parse_number("1.2.3"), std::invalid_argument);
    EXPECT_THROW(parse_number("1e+"), std::invalid_argument);
    EXPECT_THROW(parse_number("1e999999999999999999999"), std::invalid_argument);
}

// cards

TEST(ReaderCards, TitleAndElementKinds)
{
    Circuit circuit = read_deck_text("My Title Line\n"
                                     "r1 a b 1k\n"
                                     "c1 b 0 1p\n"
                                     "v1 a 0 1.8\n"
                                     "i1 0 b 1m\n"
                                     "g1 b 0 a 0 2m\n"
                                     ".op\n"
                                     ".end\n",
                                     "deck.sp");
    EXPECT_EQ(circuit.title, "My Title Line");
    ASSERT_EQ(circuit.elements().size(), 5u);
    EXPECT_EQ(circuit.elements()[0].kind, ElementKind::resistor);
    EXPECT_EQ(circuit.elements()[1].kind, ElementKind::capacitor);
    EXPECT_EQ(circuit.elements()[2].kind, ElementKind::voltage_source);
    EXPECT_EQ(circuit.elements()[3].kind, ElementKind::current_source);
    EXPECT_EQ(circuit.elements()[4].kind, ElementKind::vccs);
    EXPECT_EQ(circuit.elements()[0].value, Rational(1000));
    EXPECT_EQ(circuit.elements()[1].value, Rational(1, 1000000000000));
    EXPECT_EQ(circuit.elements()[2].value, Rational(18, 10));
    EXPECT_EQ(circuit.node_count(), 3);
    EXPECT_EQ(circuit.branch_count(), 1);
}

TEST(ReaderCards, TitleIsNeverACard)
{
    Circuit circuit = read_deck_text("r1 a 0 1k\nr2 a 0 2k\n", "deck.sp");
    EXPECT_EQ(circuit.title, "r1 a 0 1k");
    ASSERT_EQ(circuit.elements().size(), 1u);
    EXPECT_EQ(circuit.elements()[0].name, "r2");
}

TEST(ReaderCards, SourceLocationsAreKept)
{
    Circuit circuit = read_deck_text("title\n* note\n\nr1 a 0 1k\nr2 a 0\n+ 2k\n", "here.sp");
    ASSERT_EQ(circuit.elements().size(), 2u);
    EXPECT_EQ(circuit.elements()[0].where.file, "here.sp");
    EXPECT_EQ(circuit.elements()[0].where.line, 4);
    EXPECT_EQ(circuit.elements()[1].where.line, 5);
}

TEST(ReaderCards, ContinuationLines)
{
    Circuit circuit = read_deck_text("title\n"
                                     "g1 out 0\n"
                                     "* a comment between the parts\n"
                                     "+ in 0\n"
                                     "\n"
                                     "+ 1m\n"
                                     "r1 out 0 1k\n",
                                     "deck.sp");
    ASSERT_EQ(circuit.elements().size(), 2u);
    const Element& vccs = element_named(circuit, "g1");
    EXPECT_EQ(circuit.node_name(vccs.p), "out");
    EXPECT_EQ(circuit.node_name(vccs.c), "in");
    EXPECT_EQ(vccs.value, Rational(1, 1000));
    EXPECT_EQ(vccs.where.line, 2);
}

TEST(ReaderCards, CommentsOfEachKind)
{
    Circuit circuit = read_deck_text("title\n"
                                     "* full line comment r9 a 0 1k\n"
                                     "   * indented comment\n"
                                     "r1 a 0 1k $ dollar comment r8 a 0 1\n"
                                     "r2 a 0 2k; semicolon comment\n"
                                     "r3 a 0 3k ;r7 a 0 1\n"
                                     "$ whole line after a dollar\n"
                                     "r4 a$b 0 4k\n",
                                     "deck.sp");
    ASSERT_EQ(circuit.elements().size(), 4u);
    EXPECT_EQ(element_named(circuit, "r1").value, Rational(1000));
    EXPECT_EQ(element_named(circuit, "r2").value, Rational(2000));
    EXPECT_EQ(element_named(circuit, "r3").value, Rational(3000));
    EXPECT_EQ(circuit.node_name(element_named(circuit, "r4").p), "a$b");
}

TEST(ReaderCards, DcKeyword)
{
    Circuit circuit = read_deck_text("title\n"
                                     "v1 a 0 dc 1.2\n"
                                     "v2 b 0 DC 3\n"
                                     "v3 c 0 5V\n"
                                     "i1 a 0 dc 1u\n"
                                     "i2 b 0 2u\n",
                                     "deck.sp");
    EXPECT_EQ(element_named(circuit, "v1").value, Rational(12, 10));
    EXPECT_EQ(element_named(circuit, "v2").value, Rational(3));
    EXPECT_EQ(element_named(circuit, "v3").value, Rational(5));
    EXPECT_EQ(element_named(circuit, "i1").value, Rational(1, 1000000));
    EXPECT_EQ(element_named(circuit, "i2").value, Rational(2, 1000000));
}

TEST(ReaderCards, VccsNodeOrder)
{
    Circuit circuit = read_deck_text("title\ng1 np nm cp cm 1m\n", "deck.sp");
    const Element& vccs = element_named(circuit, "g1");
    EXPECT_EQ(vccs.kind, ElementKind::vccs);
    EXPECT_EQ(circuit.node_name(vccs.p), "np");
    EXPECT_EQ(circuit.node_name(vccs.q), "nm");
    EXPECT_EQ(circuit.node_name(vccs.c), "cp");
    EXPECT_EQ(circuit.node_name(vccs.d), "cm");
}

TEST(ReaderCards, SourceNodeOrder)
{
    Circuit circuit = read_deck_text("title\ni1 from to 1m\nv1 plus minus 1\n", "deck.sp");
    EXPECT_EQ(circuit.node_name(element_named(circuit, "i1").p), "from");
    EXPECT_EQ(circuit.node_name(element_named(circuit, "i1").q), "to");
    EXPECT_EQ(circuit.node_name(element_named(circuit, "v1").p), "plus");
    EXPECT_EQ(circuit.node_name(element_named(circuit, "v1").q), "minus");
}

TEST(ReaderCards, NamesAreLowerCased)
{
    Circuit circuit = read_deck_text("Mixed Case Title\nRLoad OUT GND 1K\nVdd VDD 0 1\n", "deck.sp");
    EXPECT_EQ(circuit.title, "Mixed Case Title");
    const Element& load = element_named(circuit, "rload");
    EXPECT_EQ(circuit.node_name(load.p), "out");
    EXPECT_EQ(load.q, 0);
    EXPECT_EQ(circuit.node_name(element_named(circuit, "vdd").p), "vdd");
    EXPECT_EQ(circuit.find_node("OUT"), -1);
}

TEST(ReaderCards, GroundNames)
{
    Circuit circuit = read_deck_text("title\nr1 a 0 1k\nr2 a gnd 1k\nr3 a GND 1k\n", "deck.sp");
    for (const Element& element : circuit.elements())
        EXPECT_EQ(element.q, 0) << element.name;
    EXPECT_EQ(circuit.node_count(), 2);
}

TEST(ReaderCards, NothingAfterEndIsRead)
{
    Circuit circuit = read_deck_text("title\nr1 a 0 1k\n.end\nq1 c b e npn\n+ garbage\n", "deck.sp");
    EXPECT_EQ(circuit.elements().size(), 1u);
}

TEST(ReaderCards, MissingEndAndCarriageReturns)
{
    Circuit circuit = read_deck_text("title\r\nr1 a 0 1k\r\n.op\r\n", "deck.sp");
    EXPECT_EQ(circuit.title, "title");
    ASSERT_EQ(circuit.elements().size(), 1u);
    EXPECT_EQ(circuit.elements()[0].value, Rational(1000));
}

TEST(ReaderCards, NegativeResistanceIsAccepted)
{
    Circuit circuit = read_deck_text("title\nr1 a 0 -1k\n", "deck.sp");
    EXPECT_EQ(circuit.elements()[0].value, Rational(-1000));
}

TEST(ReaderCards, DeckWithoutElementsFails)
{
    for (const char* deck : {"", "title only\n", "title\n* comment\n.op\n.end\n"}) {
        Failure failure = text_failure(deck);
        ASSERT_TRUE(failure.thrown) << deck;
        EXPECT_TRUE(contains(failure.message, "deck.sp:1: the deck holds no element")) << failure.message;
    }
}

TEST(ReaderCards, CarriageReturnsAloneEndLines)
{
    Circuit circuit = read_deck_text("title\rv1 a 0 1\rr1 a 0 1k\r", "deck.sp");
    EXPECT_EQ(circuit.elements().size(), 2u);
    EXPECT_EQ(element_named(circuit, "r1").where.line, 3);
}

TEST(ReaderCards, CommentsAfterABlank)
{
    Circuit circuit = read_deck_text("title\n"
                                     "r1 a 0 2k $comment\n"
                                     "r2 a 0 3k //c\n"
                                     "r3 a$b 0 4k\n",
                                     "deck.sp");
    EXPECT_EQ(element_named(circuit, "r1").value, Rational(2000));
    EXPECT_EQ(element_named(circuit, "r2").value, Rational(3000));
    EXPECT_EQ(circuit.node_name(element_named(circuit, "r3").p), "a$b");
}

TEST(ReaderErrors, NamesThatNgspiceRewrites)
{
    for (const char* deck : {"title\nv1 a(1) 0 1\n", "title\nv1 a 0 1\nr1 v2#branch 0 1\n", "title\nv1(a) a 0 1\n"}) {
        Failure failure = text_failure(deck);
        ASSERT_TRUE(failure.thrown) << deck;
        EXPECT_TRUE(contains(failure.message, "ngspice rewrites")) << failure.message;
    }
}

// decks on disk

TEST(ReaderFiles, DividerDeck)
{
    std::string path = case_path("divider.sp");
    Circuit circuit = read_deck(path);
    EXPECT_EQ(circuit.title, "Divider With A Transconductance Stage");
    ASSERT_EQ(circuit.elements().size(), 7u);

    const Element& supply = element_named(circuit, "vdd");
    EXPECT_EQ(supply.value, Rational(18, 10));
    EXPECT_EQ(circuit.node_name(supply.p), "vdd");
    EXPECT_EQ(supply.q, 0);
    EXPECT_EQ(supply.where.file, path);
    EXPECT_EQ(supply.where.line, 3);

    EXPECT_EQ(element_named(circuit, "r1").value, Rational(10000));
    EXPECT_EQ(element_named(circuit, "r2").value, Rational(20000));
    EXPECT_EQ(element_named(circuit, "r2").where.line, 5);
    EXPECT_EQ(element_named(circuit, "g1").value, Rational(1, 1000));
    EXPECT_EQ(element_named(circuit, "g1").where.line, 9);
    EXPECT_EQ(element_named(circuit, "rload").value, Rational(1000000));
    EXPECT_EQ(element_named(circuit, "c1").value, Rational(1, 1000000000000000));

    const Element& bias = element_named(circuit, "ibias");
    EXPECT_EQ(bias.value, Rational(25, 10000000));
    EXPECT_EQ(bias.p, 0);
    EXPECT_EQ(circuit.node_name(bias.q), "mid");

    EXPECT_EQ(circuit.find_node("never"), -1);
}

TEST(ReaderFiles, GarbledDeckNamesFileAndLine)
{
    std::string path = case_path("garbled.sp");
    Failure failure = input_failure([&] { read_deck(path); });
    ASSERT_TRUE(failure.thrown) << "garbled deck was accepted";
    EXPECT_EQ(failure.file, path);
    EXPECT_EQ(failure.line, 5);
    EXPECT_TRUE(contains(failure.message, path + ":5: "));
    EXPECT_TRUE(contains(failure.message, "r2"));
}

TEST(ReaderFiles, BadValueNamesFileAndLine)
{
    std::string path = case_path("bad_value.sp");
    Failure failure = input_failure([&] { read_deck(path); });
    ASSERT_TRUE(failure.thrown) << "value abc was accepted";
    EXPECT_EQ(failure.line, 3);
    EXPECT_TRUE(contains(failure.message, path + ":3: "));
    EXPECT_TRUE(contains(failure.message, "r1"));
    EXPECT_TRUE(contains(failure.message, "abc"));
}

TEST(ReaderFiles, UnknownElementNamesFileAndLine)
{
    std::string path = case_path("unknown_element.sp");
    Failure failure = input_failure([&] { read_deck(path); });
    ASSERT_TRUE(failure.thrown) << "Q card was accepted";
    EXPECT_EQ(failure.line, 5);
    EXPECT_TRUE(contains(failure.message, path + ":5: "));
    EXPECT_TRUE(contains(failure.message, "unknown element q1"));
}

TEST(ReaderFiles, ContinuedCardReportsItsFirstLine)
{
    std::string path = case_path("continued_error.sp");
    Failure failure = input_failure([&] { read_deck(path); });
    ASSERT_TRUE(failure.thrown) << "value 1x2 was accepted";
    EXPECT_EQ(failure.line, 3);
    EXPECT_TRUE(contains(failure.message, path + ":3: "));
    EXPECT_TRUE(contains(failure.message, "g1"));
    EXPECT_TRUE(contains(failure.message, "1x2"));
}

TEST(ReaderFiles, MissingDeckNamesTheFile)
{
    std::string path = case_path("no_such_deck.sp");
    Failure failure = input_failure([&] { read_deck(path); });
    ASSERT_TRUE(failure.thrown) << "missing deck gave no error";
    EXPECT_EQ(failure.file, path);
    EXPECT_EQ(failure.line, 0);
    EXPECT_TRUE(contains(failure.message, path));
}

TEST(ReaderFiles, DirectoryIsNotADeck)
{
    std::string path = std::string(WINDOWFIT_SOURCE_DIR) + "/tests/cases/spice";
    Failure failure = input_failure([&] { read_deck(path); });
    ASSERT_TRUE(failure.thrown) << "directory read as a deck";
    EXPECT_TRUE(contains(failure.message, path));
}

// errors in deck text

TEST(ReaderErrors, MissingValue)
{
    Failure failure = text_failure("title\nr1 a 0 1k\nr2 a 0\n");
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.line, 3);
    EXPECT_TRUE(contains(failure.message, "deck.sp:3: "));
    EXPECT_TRUE(contains(failure.message, "r2"));
}

TEST(ReaderErrors, BadNumber)
{
    Failure failure = text_failure("title\nc1 a 0 abc\n");
    ASSERT_TRUE(failure.thrown);
    EXPECT_TRUE(contains(failure.message, "deck.sp:2: "));
    EXPECT_TRUE(contains(failure.message, "c1"));
    EXPECT_TRUE(contains(failure.message, "abc"));
}

TEST(ReaderErrors, WrongFieldCounts)
{
    const char* decks[] = {
        "title\nr1 a 0 1k 2k\n",
        "title\nc1 a\n",
        "title\nv1 a 0\n",
        "title\nv1 a 0 dc\n",
        "title\nv1 a 0 dc 1 ac 1\n",
        "title\ni1 a 0 ac 1\n",
        "title\ng1 a 0 b 1m\n",
        "title\ng1 a 0 b 0 1m 2\n",
    };
    for (const char* deck : decks) {
        Failure failure = text_failure(deck);
        ASSERT_TRUE(failure.thrown) << deck;
        EXPECT_EQ(failure.line, 2) << deck;
        EXPECT_TRUE(contains(failure.message, "deck.sp:2: ")) << deck;
    }
}

TEST(ReaderErrors, UnknownElement)
{
    Failure failure = text_failure("title\nr1 a 0 1k\nQ1 c b e npn\n");
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.line, 3);
    EXPECT_TRUE(contains(failure.message, "deck.sp:3: unknown element q1"));
}

TEST(ReaderErrors, UnsupportedControlCard)
{
    Failure failure = text_failure("title\nr1 a 0 1k\n.param w=1\n.end\n");
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.line, 3);
    EXPECT_TRUE(contains(failure.message, ".param"));

    Failure ends = text_failure("title\n.ends\n");
    ASSERT_TRUE(ends.thrown);
    EXPECT_TRUE(contains(ends.message, ".ends"));

    Failure op = text_failure("title\n.op extra\n");
    ASSERT_TRUE(op.thrown);
    EXPECT_TRUE(contains(op.message, ".op"));
}

TEST(ReaderErrors, ContinuedCardReportsItsFirstLine)
{
    Failure failure = text_failure("title\nr1 a 0 1k\nr2 a\n* note\n+ 0\n+ 1k 2k\nr3 a 0 1\n");
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.line, 3);
    EXPECT_TRUE(contains(failure.message, "deck.sp:3: "));
    EXPECT_TRUE(contains(failure.message, "r2"));
}

TEST(ReaderErrors, ContinuationWithoutCard)
{
    Failure failure = text_failure("title\n+ r1 a 0 1k\n");
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.line, 2);
}

TEST(ReaderErrors, ZeroResistance)
{
    const char* decks[] = {"title\nr1 a 0 0\n", "title\nr1 a 0 0.0k\n", "title\nr1 a 0 -0\n"};
    for (const char* deck : decks) {
        Failure failure = text_failure(deck);
        ASSERT_TRUE(failure.thrown) << deck;
        EXPECT_TRUE(contains(failure.message, "deck.sp:2: ")) << deck;
        EXPECT_TRUE(contains(failure.message, "r1")) << deck;
        EXPECT_TRUE(contains(failure.message, "zero resistance")) << deck;
    }
    EXPECT_NO_THROW(read_deck_text("title\nc1 a 0 0\nv1 a 0 0\ni1 a 0 0\ng1 a 0 a 0 0\nr1 a 0 1\n", "deck.sp"));
}

TEST(ReaderErrors, DuplicateName)
{
    Failure failure = text_failure("title\nr1 a 0 1k\nc1 a 0 1p\nR1 b 0 2k\n");
    ASSERT_TRUE(failure.thrown);
    EXPECT_EQ(failure.line, 4);
    EXPECT_TRUE(contains(failure.message, "deck.sp:4: "));
    EXPECT_TRUE(contains(failure.message, "duplicate element name r1"));
}

// written decks

void expect_same_elements(const Circuit& expected, const Circuit& actual)
{
    EXPECT_EQ(actual.title, expected.title);
    ASSERT_EQ(actual.elements().size(), expected.elements().size());
    for (size_t i = 0; i < expected.elements().size(); ++i) {
        const Element& want = expected.elements()[i];
        const Element& got = actual.elements()[i];
        EXPECT_EQ(got.kind, want.kind) << want.name;
        EXPECT_EQ(got.name, want.name);
        EXPECT_EQ(actual.node_name(got.p), expected.node_name(want.p)) << want.name;
        EXPECT_EQ(actual.node_name(got.q), expected.node_name(want.q)) << want.name;
        EXPECT_EQ(actual.node_name(got.c), expected.node_name(want.c)) << want.name;
        EXPECT_EQ(actual.node_name(got.d), expected.node_name(want.d)) << want.name;
        EXPECT_EQ(got.value.convert_to<double>(), want.value.convert_to<double>()) << want.name;
    }
}

TEST(ReaderWriteDeck, RoundTripOfDividerDeck)
{
    Circuit original = read_deck(case_path("divider.sp"));
    std::string deck = write_deck(original, ".op\n");
    Circuit copy = read_deck_text(deck, "written.sp");
    expect_same_elements(original, copy);
}

TEST(ReaderWriteDeck, RoundTripOfAwkwardValues)
{
    Circuit original;
    original.title = "awkward values";
    int a = original.node("a");
    int b = original.node("b");
    original.add(Element{ElementKind::resistor, "r1", a, b, 0, 0, Rational(1, 3), {}});
    original.add(Element{ElementKind::resistor, "r2", b, 0, 0, 0, Rational(2, 7) * 1000000007, {}});
    original.add(Element{ElementKind::capacitor, "c1", a, 0, 0, 0, Rational(1, 10) * Rational(1, 1000000000000000), {}});
    original.add(Element{ElementKind::voltage_source, "v1", a, 0, 0, 0, Rational(-9, 10), {}});
    original.add(Element{ElementKind::current_source, "i1", 0, b, 0, 0, Rational(1, 1000000000000), {}});
    original.add(Element{ElementKind::vccs, "g1", b, 0, a, b, Rational(123456789, 1000), {}});

    std::string deck = write_deck(original, "");
    Circuit copy = read_deck_text(deck, "written.sp");
    expect_same_elements(original, copy);
}

TEST(ReaderWriteDeck, LayoutOfTheDeck)
{
    Circuit circuit = read_deck_text("Layout\nR1 IN 0 1k\nV1 in 0 dc 1.8\nG1 out gnd in 0 0.1\n", "deck.sp");
    std::string deck = write_deck(circuit, ".op\n.print dc v(out)");
    EXPECT_EQ(deck, "Layout\n"
                    "r1 in 0 1000\n"
                    "v1 in 0 dc 1.8\n"
                    "g1 out 0 in 0 0.10000000000000001\n"
                    ".op\n"
                    ".print dc v(out)\n"
                    ".end\n");
}

TEST(ReaderWriteDeck, RefusesNamesTheReaderCannotRead)
{
    Circuit circuit;
    circuit.title = "bad names";
    int a = circuit.node("a");
    circuit.add(Element{ElementKind::resistor, "load", a, 0, 0, 0, Rational(1), {}});
    EXPECT_THROW(write_deck(circuit, ""), std::invalid_argument);

    Circuit spaced;
    int b = spaced.node("node b");
    spaced.add(Element{ElementKind::resistor, "r1", b, 0, 0, 0, Rational(1), {}});
    EXPECT_THROW(write_deck(spaced, ""), std::invalid_argument);

    Circuit bracketed;
    int c = bracketed.node("a(1)");
    bracketed.add(Element{ElementKind::resistor, "r1", c, 0, 0, 0, Rational(1), {}});
    EXPECT_THROW(write_deck(bracketed, ""), std::invalid_argument);
}

}
