#include "device/cache.h"
#include "kit/corner.h"
#include "measure/cell.h"
#include "ngspice/batch.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <string>

namespace windowfit {
namespace {

namespace fs = std::filesystem;

fs::path build_folder()
{
    return fs::read_symlink("/proc/self/exe").parent_path();
}

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

// inv_1 at tt_025C_1v80 on the tables of the device-region suite's cache,
// which holds the same two geometries
class CellBench : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        pdk = kit::find_pdk();
        corner = kit::kit_corner(pdk, "tt_025C_1v80");
        runs = build_folder() / "test-runs" / ("cell_" + std::to_string(getpid()));
        bench = new measure::CellBench(pdk.cell_netlist().string(), "sky130_fd_sc_hd__inv_1", corner.supply,
                                       measure::Levels{}, {"A"}, {"Y"});
        set = device::tables_for(bench->deck().circuit.transistors, pdk, corner,
                                 build_folder() / "test-cache" / "regions", runs / "sweep");
        for (const auto& transistor : bench->deck().circuit.transistors)
            tables.push_back(&set.tables.at(transistor.geometry()));
    }

    static void TearDownTestSuite()
    {
        delete bench;
        bench = nullptr;
    }

    // the same stimulus in ngspice on the kit's models, one thread
    static std::map<std::string, double> ngspice(const std::string& name, const std::string& body,
                                                 const std::vector<std::string>& measurements)
    {
        std::string deck = "inv_1 " + name + "\n.lib \"" + pdk.model_library().string() + "\" tt\n.temp 25\n" +
                           ".include " + pdk.cell_netlist().string() + "\n.options reltol=1e-4\n" +
                           "vdd vpwr 0 1.8\nx1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1\n" + body + ".end\n";
        fs::path folder = runs / name;
        fs::path log = ngspice::run_batch(deck, folder);
        return ngspice::read_measurements(log, measurements);
    }

    static kit::Pdk pdk;
    static kit::Corner corner;
    static fs::path runs;
    static measure::CellBench* bench;
    static device::TableSet set;
    static tran::DeviceTables tables;
};

kit::Pdk CellBench::pdk;
kit::Corner CellBench::corner;
fs::path CellBench::runs;
measure::CellBench* CellBench::bench = nullptr;
device::TableSet CellBench::set;
tran::DeviceTables CellBench::tables;

// 20-80% of 0.06 ns is a full-swing ramp of 0.1 ns
TEST(CellLevels, RampFromTheSlewThresholdsAndDerate)
{
    measure::Levels levels;
    EXPECT_NEAR(measure::full_swing_ramp(0.06e-9, true, levels), 0.1e-9, 1e-21);
    levels.derate = 0.5;
    levels.lower_fall = 0.1;
    levels.upper_fall = 0.9;
    EXPECT_NEAR(measure::full_swing_ramp(0.08e-9, false, levels), 0.05e-9, 1e-21);
    EXPECT_THROW(measure::full_swing_ramp(0.0, true, levels), measure::CellError);
    levels.upper_rise = levels.lower_rise;
    EXPECT_THROW(measure::full_swing_ramp(1e-12, true, levels), measure::CellError);
}

// the centre of a refined interval, where only the solver speaks for the
// table: windowfit against ngspice at the same point, to the solver's bound
TEST_F(CellBench, CentreOfAnIntervalAgreesWithNgspice)
{
    double transition = 0.5 * (0.0531329 + 0.1224745) * 1e-9;
    double load = 0.5 * (0.0035653 + 0.0095206) * 1e-12;
    measure::ArcSetup arc;
    arc.input = "A";
    arc.output = "Y";
    measure::PointResult point = bench->point(arc, false, transition, load, tables);

    double ramp = measure::full_swing_ramp(transition, false, measure::Levels{});
    auto reference = ngspice("centre",
                             "vin a 0 pwl(0 1.8 20p 1.8 " + number(20e-12 + ramp) + " 0)\ncy y 0 " + number(load) +
                                 "\n.tran 1p 1n\n"
                                 ".meas tran delay TRIG v(a) VAL=0.9 FALL=1 TARG v(y) VAL=0.9 RISE=1\n"
                                 ".meas tran slew TRIG v(y) VAL=0.36 RISE=1 TARG v(y) VAL=1.44 RISE=1\n",
                             {"delay", "slew"});
    for (const auto& [name, value] : {std::pair<std::string, double>{"delay", point.delay}, {"slew", point.transition}}) {
        double ngspice_value = reference.at(name);
        double bound = std::max(0.05 * std::abs(ngspice_value), 2e-12);
        EXPECT_LT(std::abs(value - ngspice_value), bound) << name << " windowfit " << value << " ngspice " << ngspice_value;
    }
}

// charge over swing against the integral of ngspice's source current
TEST_F(CellBench, PinCapacitanceAgreesWithNgspice)
{
    double capacitance = bench->pin_capacitance("A", true, 0.05e-9, {}, tables);
    double ramp = measure::full_swing_ramp(0.05e-9, true, measure::Levels{});
    double stop = bench->edge_start + ramp + std::max(4 * ramp, 200e-12);
    auto reference = ngspice("capacitance",
                             "vin a 0 pwl(0 0 " + number(bench->edge_start) + " 0 " + number(bench->edge_start + ramp) +
                                 " 1.8)\ncy y 0 0\n.tran 1p " + number(stop) + "\n.meas tran charge INTEG i(vin) FROM=0 TO=" +
                                 number(stop) + "\n",
                             {"charge"});
    double ngspice_capacitance = std::abs(reference.at("charge")) / 1.8;
    EXPECT_NEAR(capacitance, ngspice_capacitance, 0.02 * ngspice_capacitance);
    EXPECT_GT(capacitance, 1e-15);
}

TEST_F(CellBench, UnknownOutputOrMissingSideLevelIsAnError)
{
    measure::ArcSetup arc;
    arc.input = "A";
    arc.output = "Z";
    EXPECT_THROW(bench->point(arc, true, 0.05e-9, 1e-15, tables), measure::CellError);
}

TEST(CellBenchSetup, PortOutsideTheConfigurationOrMissingCellIsAnError)
{
    kit::Pdk pdk = kit::find_pdk();
    std::string netlist = pdk.cell_netlist().string();
    EXPECT_THROW(measure::CellBench(netlist, "sky130_fd_sc_hd__nand2_1", 1.8, measure::Levels{}, {"A"}, {"Y"}),
                 measure::CellError);
    EXPECT_THROW(measure::CellBench(netlist, "sky130_fd_sc_hd__no_such_cell", 1.8, measure::Levels{}, {"A"}, {"Y"}),
                 measure::CellError);
    EXPECT_THROW(measure::CellBench("/nonexistent/cells.spice", "sky130_fd_sc_hd__inv_1", 1.8, measure::Levels{}, {"A"},
                                    {"Y"}),
                 measure::CellError);
}

}
}
