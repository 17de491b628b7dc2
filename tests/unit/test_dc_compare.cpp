#include "circuits.h"
#include "measure/dc_compare.h"
#include "mna/topology.h"
#include "ngspice/batch.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>

namespace windowfit {
namespace {

using namespace testing;

std::string case_path(const std::string& name)
{
    return std::string(WINDOWFIT_SOURCE_DIR) + "/tests/cases/" + name;
}

void expect_error_at(const std::function<void()>& action, const std::string& where)
{
    try {
        action();
        ADD_FAILURE() << "no error for " << where;
    } catch (const std::exception& error) {
        EXPECT_NE(std::string(error.what()).find(where), std::string::npos) << error.what();
    }
}

TEST(DcErrors, WorstInEitherOrder)
{
    measure::DcErrors rising;
    rising.add("v(a)", 1e-15);
    rising.add("v(b)", -3e-15);
    measure::DcErrors falling;
    falling.add("v(b)", -3e-15);
    falling.add("v(a)", 1e-15);
    EXPECT_DOUBLE_EQ(rising.voltage_fv, 3);
    EXPECT_DOUBLE_EQ(falling.voltage_fv, 3);
    EXPECT_EQ(rising.current_fa, 0);

    measure::DcErrors currents;
    currents.add("i(v1)", 2e-15);
    currents.add("i(v2)", 5e-15);
    EXPECT_DOUBLE_EQ(currents.current_fa, 5);
    EXPECT_EQ(currents.voltage_fv, 0);

    measure::DcErrors first = rising;
    first.widen(currents);
    measure::DcErrors second = currents;
    second.widen(rising);
    EXPECT_DOUBLE_EQ(first.voltage_fv, 3);
    EXPECT_DOUBLE_EQ(second.voltage_fv, 3);
    EXPECT_DOUBLE_EQ(first.current_fa, 5);
    EXPECT_DOUBLE_EQ(second.current_fa, 5);
}

TEST(DcCompare, AgainstTheRawFile)
{
    auto reference = ngspice::read_ascii_raw(case_path("raw/worked_example.raw"));
    ASSERT_EQ(reference.values.size(), 3u);
    auto comparison = measure::compare_dc({"v(1)", "v(2)", "i(v1)"}, {6, 4.8, -0.6}, reference.values, "worked example");
    EXPECT_NEAR(comparison.errors.voltage_fv, 0.888, 0.001);
    EXPECT_NEAR(comparison.errors.current_fa, 0.333, 0.001);
    EXPECT_TRUE(comparison.record.contains("i(v1)"));

    // a sign slip in one current is a factor of 2e15 on the figure
    auto wrong = measure::compare_dc({"v(1)", "v(2)", "i(v1)"}, {6, 4.8, 0.6}, reference.values, "worked example");
    EXPECT_NEAR(wrong.errors.current_fa, 1.2e15, 1e3);

    expect_error_at([&] { measure::compare_dc({"v(3)"}, {1}, reference.values, "deck.sp"); }, "deck.sp: the reference has no v(3)");
}

TEST(DcCompare, GarbledOrMissingRawFileFails)
{
    expect_error_at([] { ngspice::read_ascii_raw(case_path("raw/garbled.raw")); }, "garbled.raw:14:");
    expect_error_at([] { ngspice::read_ascii_raw(case_path("raw/truncated.raw")); }, "truncated.raw: incomplete");
    expect_error_at([] { ngspice::read_ascii_raw(case_path("raw/no_such.raw")); }, "no_such.raw");
}

TEST(DcCompare, RawFileOfAnotherPlotOrWithTwinNamesFails)
{
    auto folder = std::filesystem::path(::testing::TempDir()) / ("windowfit_raw_" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    std::ofstream(folder / "constants.raw") << "Title: t\nPlotname: constants\nFlags: complex\nNo. Variables: 1\n"
                                               "No. Points: 1\nVariables:\n\t0\tpi\tnotype\nValues:\n 0\t3.14\n";
    expect_error_at([&] { ngspice::read_ascii_raw(folder / "constants.raw"); }, "constants.raw:2: the plot is not");
    std::ofstream(folder / "twins.raw") << "Title: t\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\n"
                                           "No. Points: 1\nVariables:\n\t0\ti(v2)\tcurrent\n\t1\ti(v2)\tcurrent\n"
                                           "Values:\n 0\t1\n\t2\n";
    expect_error_at([&] { ngspice::read_ascii_raw(folder / "twins.raw"); }, "twins.raw:8: variable i(v2) appears twice");
}

TEST(HandValues, ReadsFractions)
{
    auto hand = measure::read_hand_values(case_path("dc/hand.toml"));
    ASSERT_TRUE(hand.decks.count("worked_example"));
    EXPECT_EQ(hand.decks["worked_example"]["v(2)"].value, Rational(24, 5));
    EXPECT_EQ(hand.decks["worked_example"]["i(v1)"].value, Rational(-3, 5));

    auto errors = measure::compare_hand({"v(1)", "v(2)", "i(v1)"}, {6, 4.8, -0.6}, hand.decks["worked_example"], hand.file);
    EXPECT_LT(errors.voltage_fv, 1);
    EXPECT_LT(errors.current_fa, 1);
    auto swapped = measure::compare_hand({"v(1)", "v(2)", "i(v1)"}, {4.8, 6, -0.6}, hand.decks["worked_example"], hand.file);
    EXPECT_NEAR(swapped.voltage_fv, 1.2e15, 1e3);
    expect_error_at([&] { measure::compare_hand({"v(1)"}, {6}, hand.decks["worked_example"], "hand.toml"); },
                    "hand.toml:");
}

TEST(HandValues, GarbledOrMissingFileFails)
{
    expect_error_at([] { measure::read_hand_values(case_path("hand/garbled.toml")); }, "garbled.toml:3:");
    expect_error_at([] { measure::read_hand_values(case_path("hand/not_a_fraction.toml")); }, "not_a_fraction.toml:3:");
    expect_error_at([] { measure::read_hand_values(case_path("hand/bare_number.toml")); }, "bare_number.toml:2:");
    expect_error_at([] { measure::read_hand_values(case_path("hand/no_such.toml")); }, "no_such.toml");
}

TEST(NgspiceRun, CircuitWithAFindingIsNeverSent)
{
    Circuit circuit = worked_example();
    add(circuit, ElementKind::current_source, "i2", "2", "float", 1);
    auto folder = std::filesystem::path(::testing::TempDir()) / ("windowfit_lint_refusal_" + std::to_string(getpid()));
    std::filesystem::remove_all(folder);
    EXPECT_THROW(ngspice::run_operating_point(circuit, folder), mna::TopologyError);
    EXPECT_FALSE(std::filesystem::exists(folder / "deck.sp"));
}

TEST(NgspiceRun, MissingSimulatorFails)
{
    std::string saved = std::getenv("PATH") ? std::getenv("PATH") : "";
    setenv("PATH", "/nonexistent", 1);
    auto folder = std::filesystem::path(::testing::TempDir()) / ("windowfit_no_ngspice_" + std::to_string(getpid()));
    expect_error_at([&] { ngspice::run_operating_point(worked_example(), folder); }, "ngspice is not on PATH");
    setenv("PATH", saved.c_str(), 1);
}

}
}
