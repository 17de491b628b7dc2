#include "device/cache.h"
#include "device/interpolate.h"
#include "device/sweep.h"
#include "kit/corner.h"
#include "ngspice/batch.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

namespace windowfit {
namespace {

namespace fs = std::filesystem;
using device::Evaluation;
using device::Table;

const mna::Transistor nfet{"sky130_fd_pr__nfet_01v8", 1, {{"l", 0.15}, {"w", 0.65}}, 1};
const mna::Transistor pfet{"sky130_fd_pr__pfet_01v8_hvt", -1, {{"l", 0.15}, {"w", 1}}, 1};

// table against ngspice: a drain current within 1 % of ngspice's value or
// 10 pA, and a charge within 1 % of the largest of ngspice's three charges
// of the device at that bias or 1e-19 C, whichever is larger in each case
constexpr double current_share = 0.01;
constexpr double current_floor = 10e-12;
constexpr double charge_share = 0.01;
constexpr double charge_floor = 1e-19;

struct Comparison {
    double table = 0;
    double reference = 0;
    double bound = 0;

    double difference() const { return table - reference; }
    bool within() const { return std::abs(table - reference) <= bound; }
};

Comparison compare_current(double table, double reference)
{
    return {table, reference, std::max(current_share * std::abs(reference), current_floor)};
}

Comparison compare_charge(double table, double reference, const std::array<double, 3>& reference_charges)
{
    double largest = 0;
    for (double charge : reference_charges)
        largest = std::max(largest, std::abs(charge));
    return {table, reference, std::max(charge_share * largest, charge_floor)};
}

std::string describe(const Comparison& comparison, const char* unit)
{
    char text[200];
    std::snprintf(text, sizeof text, "table %.6g %s, ngspice %.6g %s, difference %+.3g %% of ngspice, %.3g of the bound",
                  comparison.table, unit, comparison.reference, unit,
                  100 * comparison.difference() / std::abs(comparison.reference),
                  std::abs(comparison.difference()) / comparison.bound);
    return text;
}

// bias points, one per region

enum Region { off, saturation, triode, reverse_drain, beyond_rails, region_count };

const std::array<const char*, region_count> region_names{"off", "saturation", "triode", "reverse drain",
                                                         "beyond the rails"};

struct Bias {
    double vgs, vds, vbs;
};

// n-channel; the p-channel takes each with its signs turned. No value lies
// on the grid, so the off gate is 13 mV above 0 V and every vbs but the
// saturation point's -0.37 V is 13 mV to 47 mV below it.
const std::array<Bias, region_count> n_biases{{
    {0.013, 1.763, -0.013},
    {0.887, 1.413, -0.37},
    {1.637, 0.113, -0.023},
    {1.237, -0.713, -0.031},
    {2.237, 2.113, -0.047},
}};

Bias bias_of(const mna::Transistor& device, Region region)
{
    const Bias& bias = n_biases[region];
    double sign = device.polarity;
    return {sign * bias.vgs, sign * bias.vds, sign * bias.vbs};
}

// ngspice at the same points

struct Measured {
    double drain = 0;
    double gate = 0;
    double body = 0;
    std::array<double, 3> charges{};  // qg, qd, qb with real signs
};

using Reference = std::array<Measured, region_count>;

const std::array<const char*, 3> charge_names{"qg", "qd", "qb"};

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

std::string current_name(char terminal, int copy)
{
    return std::string("i(v") + terminal + std::to_string(copy) + ")";
}

std::string charge_name(const char* kind, int copy, const mna::Transistor& device)
{
    return "@m.x" + std::to_string(copy) + ".m" + device.family + "[" + kind + "]";
}

std::vector<std::string> printed_names(const mna::Transistor& device)
{
    std::vector<std::string> names;
    for (int copy = 1; copy <= region_count; ++copy) {
        for (char terminal : {'d', 'g', 'b'})
            names.push_back(current_name(terminal, copy));
        for (const char* kind : charge_names)
            names.push_back(charge_name(kind, copy, device));
    }
    return names;
}

std::string line_starting(const std::string& text, const std::string& start)
{
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        if (line.rfind(start, 0) == 0)
            return line;
    throw std::runtime_error("the sweep deck has no line starting " + start);
}

// one copy of the device per region, driven from its own sources through
// zero-volt sources in each terminal, so that i(vdN) is the current into the
// drain; the model, temperature and tolerance lines are the sweep's own
std::string reference_deck(const mna::Transistor& device, const kit::Pdk& pdk, const kit::Corner& corner)
{
    std::string sweep = device::sweep_deck(pdk, corner, {device});
    std::ostringstream deck;
    deck << "windowfit region reference, " << device.geometry() << "\n";
    deck << line_starting(sweep, ".lib ") << "\n" << line_starting(sweep, ".temp ") << "\n"
         << line_starting(sweep, ".option ") << "\n";

    for (int region = 0; region < region_count; ++region) {
        Bias bias = bias_of(device, static_cast<Region>(region));
        std::string copy = std::to_string(region + 1);
        deck << "vdrain" << copy << " drain" << copy << " 0 " << number(bias.vds) << "\n";
        deck << "vgate" << copy << " gate" << copy << " 0 " << number(bias.vgs) << "\n";
        deck << "vbody" << copy << " body" << copy << " 0 " << number(bias.vbs) << "\n";
        deck << "vd" << copy << " drain" << copy << " d" << copy << " 0\n";
        deck << "vg" << copy << " gate" << copy << " g" << copy << " 0\n";
        deck << "vs" << copy << " 0 s" << copy << " 0\n";
        deck << "vb" << copy << " body" << copy << " b" << copy << " 0\n";
        deck << "x" << copy << " d" << copy << " g" << copy << " s" << copy << " b" << copy << " " << device.family;
        for (const auto& [name, value] : device.parameters)
            deck << " " << name << "=" << number(value);
        deck << "\n";
    }

    deck << ".control\nop\nprint";
    for (const auto& name : printed_names(device))
        deck << " " << name;
    deck << "\nquit\n.endc\n.end\n";
    return deck.str();
}

// a name ngspice did not print, or printed twice or garbled, is an error
// naming the log
Reference read_reference(const fs::path& log, const mna::Transistor& device)
{
    std::map<std::string, double> printed = ngspice::read_measurements(log, printed_names(device));

    // ngspice prints p-channel charges with the n-channel sign
    Reference reference;
    for (int copy = 1; copy <= region_count; ++copy) {
        Measured& measured = reference[copy - 1];
        measured.drain = printed.at(current_name('d', copy));
        measured.gate = printed.at(current_name('g', copy));
        measured.body = printed.at(current_name('b', copy));
        for (size_t k = 0; k < charge_names.size(); ++k)
            measured.charges[k] = device.polarity * printed.at(charge_name(charge_names[k], copy, device));
    }
    return reference;
}

// the folder of the test binary, which is the build tree
fs::path build_folder()
{
    return fs::read_symlink("/proc/self/exe").parent_path();
}

class DeviceRegions : public ::testing::Test {
protected:
    // tables from a cache of this suite's own, so that one process per test
    // sweeps once and the rest load; run folders carry the process id
    // because ctest may run these tests side by side
    static void SetUpTestSuite()
    {
        runs = build_folder() / "test-runs" / ("regions_" + std::to_string(getpid()));
        try {
            kit::Pdk pdk = kit::find_pdk("sky130A");
            kit::Corner corner = kit::kit_corner(pdk, "tt_025C_1v80");

            auto start = std::chrono::steady_clock::now();
            tables = device::tables_for({nfet, pfet}, pdk, corner, build_folder() / "test-cache" / "regions",
                                        runs / "sweep");
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            std::cout << "[ regions  ] tables: " << tables.swept << " swept, " << tables.loaded << " loaded in "
                      << seconds << " s\n";

            start = std::chrono::steady_clock::now();
            for (const mna::Transistor* device : {&nfet, &pfet}) {
                fs::path folder = runs / (device->polarity == 1 ? "nfet" : "pfet");
                fs::path log = ngspice::run_batch(reference_deck(*device, pdk, corner), folder);
                references[device->polarity] = read_reference(log, *device);
            }
            seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            std::cout << "[ regions  ] ngspice operating points in " << seconds << " s\n";
        } catch (const std::exception& error) {
            failure = error.what();
        }
    }

    // the run folders stay when anything failed, for their logs
    static void TearDownTestSuite()
    {
        const ::testing::TestSuite* suite = ::testing::UnitTest::GetInstance()->current_test_suite();
        if (failure.empty() && suite && !suite->Failed())
            fs::remove_all(runs);
    }

    static void expect_region(Region region);

    static fs::path runs;
    static device::TableSet tables;
    static std::map<int, Reference> references;
    static std::string failure;
};

fs::path DeviceRegions::runs;
device::TableSet DeviceRegions::tables;
std::map<int, Reference> DeviceRegions::references;
std::string DeviceRegions::failure;

void DeviceRegions::expect_region(Region region)
{
    ASSERT_EQ(failure, "");
    for (const mna::Transistor* device : {&nfet, &pfet}) {
        ASSERT_EQ(tables.tables.count(device->geometry()), 1u) << device->geometry();
        const Table& table = tables.tables.at(device->geometry());
        const Measured& ngspice = references.at(device->polarity)[region];
        Bias bias = bias_of(*device, region);
        std::string where = device->family + " " + region_names[region] + " (vgs " + number(bias.vgs) + " vds " +
                            number(bias.vds) + " vbs " + number(bias.vbs) + ")";

        Evaluation at = device::evaluate(table, bias.vgs, bias.vds, bias.vbs);
        EXPECT_FALSE(at.outside) << where;

        Comparison drain = compare_current(at.value[device::drain_current], ngspice.drain);
        std::cout << "[ regions  ] " << where << " id: " << describe(drain, "A") << "\n";
        EXPECT_TRUE(drain.within()) << where << " drain current: " << describe(drain, "A");

        // gate and body currents are shown, not bounded
        std::printf("[ regions  ] %s ig: table %.6g A, ngspice %.6g A; ib: table %.6g A, ngspice %.6g A\n",
                    where.c_str(), at.value[device::gate_current], ngspice.gate, at.value[device::body_current],
                    ngspice.body);
        std::fflush(stdout);

        const std::array<device::Quantity, 3> quantities{device::gate_charge, device::drain_charge,
                                                         device::body_charge};
        for (size_t k = 0; k < quantities.size(); ++k) {
            Comparison charge = compare_charge(at.value[quantities[k]], ngspice.charges[k], ngspice.charges);
            std::cout << "[ regions  ] " << where << " " << charge_names[k] << ": " << describe(charge, "C") << "\n";
            EXPECT_TRUE(charge.within()) << where << " " << charge_names[k] << ": " << describe(charge, "C");
        }
    }
}

TEST_F(DeviceRegions, Off)
{
    expect_region(off);
}

TEST_F(DeviceRegions, Saturation)
{
    expect_region(saturation);
}

TEST_F(DeviceRegions, Triode)
{
    expect_region(triode);
}

TEST_F(DeviceRegions, ReverseDrain)
{
    expect_region(reverse_drain);
}

TEST_F(DeviceRegions, BeyondTheRails)
{
    expect_region(beyond_rails);
}

// no bias point on a grid line of any axis, and none beyond the grid
TEST_F(DeviceRegions, BiasPointsLieBetweenGridPoints)
{
    ASSERT_EQ(failure, "");
    for (const mna::Transistor* device : {&nfet, &pfet}) {
        const Table& table = tables.tables.at(device->geometry());
        for (int region = 0; region < region_count; ++region) {
            Bias bias = bias_of(*device, static_cast<Region>(region));
            for (auto [axis, value, name] : {std::tuple{&table.vgs, bias.vgs, "vgs"},
                                             std::tuple{&table.vds, bias.vds, "vds"},
                                             std::tuple{&table.vbs, bias.vbs, "vbs"}}) {
                double position = (value - axis->start) / axis->step;
                EXPECT_GT(std::abs(position - std::round(position)), 0.1)
                    << device->family << " " << region_names[region] << " " << name << " " << value;
                EXPECT_GT(position, 0) << device->family << " " << name << " " << value;
                EXPECT_LT(position, axis->count - 1) << device->family << " " << name << " " << value;
            }
        }
    }
}

// the comparison helper at its bounds

TEST(DeviceRegionsBounds, CurrentJustPastTheBoundMisses)
{
    for (double reference : {2.5e-5, -2.5e-5, 3e-13, -3e-13}) {
        double bound = std::max(current_share * std::abs(reference), current_floor);
        for (double side : {1.0, -1.0}) {
            EXPECT_FALSE(compare_current(reference + side * 1.01 * bound, reference).within()) << reference << side;
            EXPECT_TRUE(compare_current(reference + side * 0.99 * bound, reference).within()) << reference << side;
        }
    }

    // the floor takes over below 1 nA
    EXPECT_DOUBLE_EQ(compare_current(0, 1e-9).bound, 10e-12);
    EXPECT_DOUBLE_EQ(compare_current(0, -2e-9).bound, 20e-12);
}

TEST(DeviceRegionsBounds, ChargeBoundFollowsTheLargestCharge)
{
    // the largest first, then last, with the compared charge never the largest
    for (std::array<double, 3> charges :
         {std::array<double, 3>{2e-15, -0.5e-15, -1.5e-15}, std::array<double, 3>{0.5e-15, 1.5e-15, -2e-15}}) {
        double bound = charge_share * 2e-15;
        for (size_t k = 0; k < charges.size(); ++k) {
            double reference = charges[k];
            for (double side : {1.0, -1.0}) {
                EXPECT_FALSE(compare_charge(reference + side * 1.01 * bound, reference, charges).within())
                    << k << " " << side;
                EXPECT_TRUE(compare_charge(reference + side * 0.99 * bound, reference, charges).within())
                    << k << " " << side;
            }
        }
    }

    std::array<double, 3> tiny{3e-18, -1e-18, -2e-18};
    for (double side : {1.0, -1.0}) {
        EXPECT_FALSE(compare_charge(tiny[1] + side * 1.01 * charge_floor, tiny[1], tiny).within()) << side;
        EXPECT_TRUE(compare_charge(tiny[1] + side * 0.99 * charge_floor, tiny[1], tiny).within()) << side;
    }
}

TEST(DeviceRegionsBounds, NotANumberMisses)
{
    double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_FALSE(compare_current(nan, 1e-6).within());
    EXPECT_FALSE(compare_current(1e-6, nan).within());
    EXPECT_FALSE(compare_charge(nan, 1e-15, {1e-15, 0, 0}).within());
}

const fs::path cases = fs::path(WINDOWFIT_SOURCE_DIR) / "tests" / "cases" / "device" / "regions";

std::string reference_error(const fs::path& log)
{
    try {
        read_reference(log, nfet);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "read without error";
}

// p-channel charges come back with their signs turned, currents as printed
TEST(DeviceRegionsBounds, LogsReadBack)
{
    Reference n_channel = read_reference(cases / "nfet.txt", nfet);
    EXPECT_DOUBLE_EQ(n_channel[saturation].drain, 1.437351e-05);
    EXPECT_DOUBLE_EQ(n_channel[saturation].body, -5.22624e-10);
    EXPECT_DOUBLE_EQ(n_channel[saturation].charges[0], 6.168262e-16);
    EXPECT_DOUBLE_EQ(n_channel[saturation].charges[2], -5.20584e-16);

    Reference p_channel = read_reference(cases / "pfet.txt", pfet);
    EXPECT_DOUBLE_EQ(p_channel[saturation].drain, -1.15954e-06);
    EXPECT_DOUBLE_EQ(p_channel[saturation].charges[0], -9.853601e-16);
    EXPECT_DOUBLE_EQ(p_channel[saturation].charges[2], 8.71011e-16);
}

TEST(DeviceRegionsBounds, MissingValueFails)
{
    fs::path log = cases / "missing_charge.txt";
    EXPECT_EQ(reference_error(log),
              log.string() + ": ngspice printed no value for @m.x3.msky130_fd_pr__nfet_01v8[qd]");
}

TEST(DeviceRegionsBounds, GarbledValueNamesTheLine)
{
    fs::path log = cases / "garbled_current.txt";
    EXPECT_EQ(reference_error(log), log.string() + ":22: unreadable value of i(vd2): 1.43x7351e-05");
}

TEST(DeviceRegionsBounds, AbsentLogFails)
{
    fs::path log = cases / "no_such.txt";
    EXPECT_EQ(reference_error(log), "cannot read " + log.string());
}

}
}
