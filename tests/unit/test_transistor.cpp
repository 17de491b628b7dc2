#include "device/table.h"
#include "ngspice/accounting.h"
#include "spice/reader.h"
#include "tran/engine.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>

namespace {

using windowfit::device::Axis;
using windowfit::device::Quantity;
using windowfit::device::Table;
using windowfit::mna::Element;
using windowfit::mna::ElementKind;
using windowfit::mna::Integration;
using windowfit::spice::Deck;
using windowfit::tran::DeviceTables;
using windowfit::tran::Result;
using windowfit::tran::Settings;
using windowfit::tran::run_transient;

using Bias = std::function<double(double vgs, double vds, double vbs)>;

// a table sampled from closed forms on a small grid; linear forms come back
// from the interpolation to float precision, so the device is an ideal element
Table sampled(const std::array<Bias, windowfit::device::quantity_count>& forms)
{
    Table table;
    table.geometry = "synthetic";
    table.vbs = Axis{-1.0, 0.5, 5};
    table.vgs = Axis{-1.0, 0.25, 9};
    table.vds = Axis{-1.0, 0.25, 9};
    for (int quantity = 0; quantity < windowfit::device::quantity_count; ++quantity)
        for (int body = 0; body < table.vbs.count; ++body)
            for (int gate = 0; gate < table.vgs.count; ++gate)
                for (int drain = 0; drain < table.vds.count; ++drain)
                    table.values[static_cast<size_t>(quantity)].push_back(static_cast<float>(
                        forms[static_cast<size_t>(quantity)](table.vgs.at(gate), table.vds.at(drain), table.vbs.at(body))));
    table.junction = Axis{-2.0, 0.5, 9};
    table.drain_junction_charge.assign(9, 0.0f);
    table.source_junction_charge.assign(9, 0.0f);
    table.overlap = Axis{-2.0, 0.5, 9};
    table.gate_source_overlap.assign(9, 0.0f);
    table.gate_drain_overlap.assign(9, 0.0f);
    table.gate_body_overlap.assign(9, 0.0f);
    return table;
}

Bias zero()
{
    return [](double, double, double) { return 0.0; };
}

// the transistor with drain, gate, source and body on the named nodes
void add_transistor(Deck& deck, const std::string& drain, const std::string& gate, const std::string& source,
                    const std::string& body)
{
    auto& circuit = deck.circuit;
    circuit.transistors.push_back({"synthetic", 1, {}, 1.0});
    Element element{ElementKind::transistor, "m1", circuit.node(drain), circuit.node(gate), circuit.node(source),
                    circuit.node(body), 0, {}};
    element.model = 0;
    circuit.add(element);
}

double worst_gap(const Result& first, const Result& second, int node)
{
    EXPECT_EQ(first.times.size(), second.times.size());
    double worst = 0;
    auto a = first.node_voltage(node);
    auto b = second.node_voltage(node);
    for (size_t point = 0; point < std::min(a.size(), b.size()); ++point)
        worst = std::max(worst, std::abs(a[point] - b[point]));
    return worst;
}

const char* rc_text = R"(rc into a gate
vin in 0 pwl(0 0 10p 0 30p 0.8 400p 0.8)
r1 in g 2k
.tran 1p 400p
.end
)";

// a gate charge of C vgs, with its image on the source, is a capacitor
TEST(TableTransistor, LinearGateChargeIsACapacitor)
{
    const double capacitance = 20e-15;
    for (auto method : {Integration::backward_euler, Integration::trapezoidal}) {
        Deck with_capacitor = windowfit::spice::read_spice_text(std::string(rc_text).replace(
                                                                    std::string(rc_text).find(".tran"), 0, "c1 g 0 20f\n"),
                                                                "rc");
        Deck with_table = windowfit::spice::read_spice_text(rc_text, "rc");
        add_transistor(with_table, "0", "g", "0", "0");
        Table table = sampled({zero(), zero(), zero(), [&](double vgs, double, double) { return capacitance * vgs; },
                               zero(), zero()});

        Settings settings;
        settings.method = method;
        Result expected = run_transient(with_capacitor, settings);
        Result got = run_transient(with_table, settings, DeviceTables{&table});
        EXPECT_LT(worst_gap(expected, got, with_table.circuit.find_node("g")), 1e-6);
        EXPECT_EQ(got.statistics.outside_points, 0);
    }
}

// a drain current of G vds is a resistor, and a drain charge of C vds a
// capacitor; the table holds C |vds| because below vds = 0 it keeps the
// charge of the channel's drain, which is then the source's -C vds
TEST(TableTransistor, LinearDrainCurrentIsAResistor)
{
    Deck with_elements = windowfit::spice::read_spice_text(R"(rc divider
vin in 0 pwl(0 0 10p 0 30p 0.8 400p 0.8)
r1 in d 2k
r2 d 0 1k
c1 d 0 5f
.tran 1p 400p
.end
)",
                                                          "divider");
    Deck with_table = windowfit::spice::read_spice_text(R"(rc divider
vin in 0 pwl(0 0 10p 0 30p 0.8 400p 0.8)
r1 in d 2k
.tran 1p 400p
.end
)",
                                                        "divider");
    add_transistor(with_table, "d", "0", "0", "0");
    Table table = sampled({[](double, double vds, double) { return vds / 1000.0; }, zero(), zero(), zero(),
                           [](double, double vds, double) { return 5e-15 * std::abs(vds); }, zero()});

    Result expected = run_transient(with_elements, Settings{});
    Result got = run_transient(with_table, Settings{}, DeviceTables{&table});
    EXPECT_LT(worst_gap(expected, got, with_table.circuit.find_node("d")), 1e-6);
}

// the same capacitor across a channel driven through vds = 0 both ways, with
// the body on the source, on the drain and on a node of its own, as the
// three ways a table is read
TEST(TableTransistor, DrainChargeBelowZeroIsTheSourceCharge)
{
    const char* stimulus = "vin in 0 pwl(0 0 10p 0 30p 0.8 150p 0.8 170p -0.8 400p -0.8)\nr1 in d 2k\n";
    Deck with_elements = windowfit::spice::read_spice_text(
        std::string("rc divider\n") + stimulus + "r2 d 0 1k\nc1 d 0 5f\n.tran 1p 400p\n.end\n", "both ways");
    Table table = sampled({[](double, double vds, double) { return vds / 1000.0; }, zero(), zero(), zero(),
                           [](double, double vds, double) { return 5e-15 * std::abs(vds); }, zero()});

    for (const char* body : {"0", "d", "b"}) {
        Deck with_table = windowfit::spice::read_spice_text(
            std::string("rc divider\n") + stimulus + "vb b 0 0\n.tran 1p 400p\n.end\n", "both ways");
        add_transistor(with_table, "d", "0", "0", body);
        for (auto method : {Integration::backward_euler, Integration::trapezoidal}) {
            Settings settings;
            settings.method = method;
            Result expected = run_transient(with_elements, settings);
            Result got = run_transient(with_table, settings, DeviceTables{&table});
            EXPECT_LT(worst_gap(expected, got, with_table.circuit.find_node("d")), 1e-6) << "body on " << body;
            EXPECT_LT(got.node_voltage(with_table.circuit.find_node("d")).back(), -0.26) << "body on " << body;
        }
    }
}

// the body current follows vbs
TEST(TableTransistor, BodyCurrentFromItsOwnBias)
{
    Deck with_elements = windowfit::spice::read_spice_text(R"(conductance on the body
vb b 0 0.5
r1 b s 1k
r2 s 0 4k
.tran 1p 50p
.end
)",
                                                          "body");
    Deck with_table = windowfit::spice::read_spice_text(R"(conductance on the body
vb b 0 0.5
r1 b s 1k
.tran 1p 50p
.end
)",
                                                        "body");
    // 4 kohm from s to ground as a body current of vbs / 4k, with the body on
    // s and the source grounded; the source current is its image
    add_transistor(with_table, "0", "0", "0", "s");
    Table table = sampled({zero(), zero(), [](double, double, double vbs) { return vbs / 4000.0; }, zero(), zero(),
                           zero()});
    Result expected = run_transient(with_elements, Settings{});
    Result got = run_transient(with_table, Settings{}, DeviceTables{&table});
    EXPECT_NEAR(got.node_voltage(with_table.circuit.find_node("s")).back(), 0.4, 1e-6);
    EXPECT_LT(worst_gap(expected, got, with_table.circuit.find_node("s")), 1e-6);
}

// the drain reaches exactly the grid's end, then just past it
TEST(TableTransistor, PointsOutsideTheGridAreCounted)
{
    auto run_to = [](const std::string& level) {
        Deck deck = windowfit::spice::read_spice_text("drain driven to " + level + "\nvin d 0 pwl(0 0 20p " + level +
                                                          ")\n.tran 1p 40p\n.end\n",
                                                      "drive");
        add_transistor(deck, "d", "0", "0", "0");
        static Table table = sampled({[](double, double vds, double) { return vds / 1000.0; }, zero(), zero(), zero(),
                                      zero(), zero()});
        return run_transient(deck, Settings{}, DeviceTables{&table}).statistics;
    };
    EXPECT_EQ(run_to("1.0").outside_points, 0);
    auto past = run_to("1.001");
    EXPECT_GT(past.outside_points, 0);
    EXPECT_LT(past.outside_points, past.accepted);
}

// a table that is not symmetric under an exchange of drain and source
// shows which terminal it was read from: k vgs vds read from the source, and
// k (vgs - vds) vds, in the card's own terms, read from the drain
TEST(TableTransistor, ReadFromTheTerminalTheBodyIsTiedTo)
{
    const double k = 1e-4;
    Table table = sampled({[&](double vgs, double vds, double) { return k * vgs * vds; }, zero(), zero(), zero(),
                           zero(), zero()});
    auto drain_voltage = [&](const std::string& body) {
        Deck deck = windowfit::spice::read_spice_text("channel read from one side\n"
                                                      "vg g 0 0.8\n"
                                                      "vs s 0 0.2\n"
                                                      "vin in 0 0.6\n"
                                                      "r1 in d 1k\n"
                                                      ".tran 1p 20p\n"
                                                      ".end\n",
                                                      "frame");
        add_transistor(deck, "d", "g", "s", body);
        Result result = run_transient(deck, Settings{}, DeviceTables{&table});
        return result.node_voltage(deck.circuit.find_node("d")).back();
    };

    // body on the source: (0.6 - vd) / 1k = k (0.6) (vd - 0.2), so vd = 0.2 + 0.4 / 1.06
    EXPECT_NEAR(drain_voltage("s"), 0.2 + 0.4 / 1.06, 1e-6);

    // body on the drain: (0.6 - vd) / 1k = k (0.8 - vd) (vd - 0.2), the root in
    // (0.2, 0.6) of vd^2 - 11 vd + 6.16 = 0
    double root = (11 - std::sqrt(11.0 * 11.0 - 4 * 6.16)) / 2;
    EXPECT_NEAR(drain_voltage("d"), root, 1e-6);

    // body on neither side, drain pulled below the source: the channel runs
    // from the drain, so -vd / 1k = -k (0.8 - vd) (0.2 - vd), the root of
    // vd^2 - 11 vd + 0.16 = 0; read from the source it would be 0.12 / 10.6
    Deck deck = windowfit::spice::read_spice_text("channel run backwards\n"
                                                  "vg g 0 0.8\n"
                                                  "vs s 0 0.2\n"
                                                  "r1 0 d 1k\n"
                                                  ".tran 1p 20p\n"
                                                  ".end\n",
                                                  "frame");
    add_transistor(deck, "d", "g", "s", "0");
    Result result = run_transient(deck, Settings{}, DeviceTables{&table});
    EXPECT_NEAR(result.node_voltage(deck.circuit.find_node("d")).back(), (11 - std::sqrt(121 - 0.64)) / 2, 1e-6);
}

// a channel that conducts only past 0.25 V leaves node d with no conductance
// at the zero guess, so the first operating-point solve is singular
TEST(TableTransistor, GminSteppingStartsAnOperatingPointThatPlainNewtonCannot)
{
    Table table = sampled({[](double, double vds, double) { return vds > 0.25 ? 1e-4 * (vds - 0.25) : 0.0; }, zero(),
                           zero(), zero(), zero(), zero()});
    auto run = [&](int shunt_steps) {
        Deck deck = windowfit::spice::read_spice_text("current into a dead channel\n"
                                                      "i1 0 d 1u\n"
                                                      ".tran 1p 5p\n"
                                                      ".end\n",
                                                      "dead");
        add_transistor(deck, "d", "0", "0", "0");
        Settings settings;
        settings.shunt_steps = shunt_steps;
        return run_transient(deck, settings, DeviceTables{&table}).node_voltage(deck.circuit.find_node("d")).front();
    };
    double settled = run(Settings{}.shunt_steps);
    EXPECT_GT(settled, 0.25);
    EXPECT_LT(settled, 0.5);
    EXPECT_THROW(run(0), windowfit::tran::ConvergenceError);
}

TEST(TableTransistor, MissingTableIsAnError)
{
    Deck deck = windowfit::spice::read_spice_text(rc_text, "rc");
    add_transistor(deck, "0", "g", "0", "0");
    try {
        run_transient(deck, Settings{});
        FAIL() << "no error";
    } catch (const windowfit::mna::InputError& error) {
        EXPECT_NE(std::string(error.what()).find("transistor m1 (synthetic) has no device table"), std::string::npos)
            << error.what();
    }
}

std::filesystem::path log_with(const std::string& text)
{
    auto path = std::filesystem::temp_directory_path() /
                ("windowfit_acct_" + std::to_string(getpid()) + "_" +
                 std::to_string(std::hash<std::string>{}(text)) + ".log");
    std::ofstream(path) << text;
    return path;
}

TEST(NgspiceAccounting, TransientTimeFromTheLog)
{
    auto path = log_with("Total analysis time (seconds) = 0.5\nTransient analysis time = 0.358086 \nTransient load time = 0.2\n");
    EXPECT_DOUBLE_EQ(windowfit::ngspice::transient_seconds(path), 0.358086);
}

TEST(NgspiceAccounting, AnalysisTimeFromTheLog)
{
    auto path = log_with("Total analysis time (seconds) = 0.5\nTransient analysis time = 0.358086 \n");
    EXPECT_DOUBLE_EQ(windowfit::ngspice::analysis_seconds(path), 0.5);
    EXPECT_THROW(windowfit::ngspice::analysis_seconds(log_with("Transient analysis time = 0.3\n")), std::runtime_error);
    EXPECT_THROW(windowfit::ngspice::analysis_seconds(log_with("Total analysis time (seconds) = 1\n"
                                                               "Total analysis time (seconds) = 2\n")),
                 std::runtime_error);
}

TEST(NgspiceAccounting, MissingGarbledOrRepeatedTimeFails)
{
    auto message = [](const std::string& text) {
        try {
            windowfit::ngspice::transient_seconds(log_with(text));
        } catch (const std::runtime_error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };
    EXPECT_NE(message("Total analysis time (seconds) = 0.5\n").find("needs .options acct"), std::string::npos);
    EXPECT_NE(message("Transient analysis time = fast\n").find(":1: unreadable"), std::string::npos);
    EXPECT_NE(message("Transient analysis time = 0.1\nTransient analysis time = 0.2\n").find(":2: "), std::string::npos);
    EXPECT_NE(message("Transient analysis time = -0.1\n").find("unreadable"), std::string::npos);
    EXPECT_THROW(windowfit::ngspice::transient_seconds("/nonexistent/ngspice.log"), std::runtime_error);
}

}
