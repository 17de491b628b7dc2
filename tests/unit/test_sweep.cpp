#include "device/cache.h"
#include "device/sweep.h"
#include "ngspice/batch.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace windowfit {
namespace {

namespace fs = std::filesystem;
using device::Axis;
using device::SweepAxes;
using device::SweepGrid;
using device::Table;

const mna::Transistor nfet{"sky130_fd_pr__nfet_01v8", 1, {{"l", 0.15}, {"w", 0.65}}, 1};
const mna::Transistor pfet{"sky130_fd_pr__pfet_01v8_hvt", -1, {{"l", 0.15}, {"w", 1}}, 1};

kit::Corner typical(double supply = 1.8)
{
    return kit::Corner{"tt_025C_1v80", "tt", supply, 25};
}

kit::Pdk sky130()
{
    return kit::find_pdk("sky130A");
}

::testing::AssertionResult contains(const std::string& text, const std::string& part)
{
    if (text.find(part) != std::string::npos)
        return ::testing::AssertionSuccess();
    return ::testing::AssertionFailure() << "'" << text << "' does not contain '" << part << "'";
}

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

int count_starting(const std::string& text, const std::string& start)
{
    int count = 0;
    for (const auto& line : lines_of(text))
        count += line.rfind(start, 0) == 0;
    return count;
}

std::string line_starting(const std::string& text, const std::string& start)
{
    for (const auto& line : lines_of(text))
        if (line.rfind(start, 0) == 0)
            return line;
    return "";
}

std::vector<std::string> lines_starting(const std::string& text, const std::string& start)
{
    std::vector<std::string> found;
    for (const auto& line : lines_of(text))
        if (line.rfind(start, 0) == 0)
            found.push_back(line);
    return found;
}

std::vector<std::string> words(const std::string& line)
{
    std::vector<std::string> list;
    std::istringstream in(line);
    for (std::string word; in >> word;)
        list.push_back(word);
    return list;
}

void expect_axis(const Axis& axis, double start, double end, double step)
{
    EXPECT_NEAR(axis.start, start, 1e-12);
    EXPECT_NEAR(axis.end(), end, 1e-12);
    EXPECT_DOUBLE_EQ(axis.step, step);
}

bool zero_on(const Axis& axis)
{
    double index = -axis.start / axis.step;
    return std::abs(index - std::round(index)) < 1e-9 && index >= 0 && index < axis.count;
}

TEST(SweepDeck, RangesAtOnePointEightVolts)
{
    std::string deck = device::sweep_deck(sky130(), typical(), {nfet, pfet});
    EXPECT_EQ(line_starting(deck, "dc vdrain"), "dc vdrain -2.8 2.8 0.05 vgate -2.8 2.8 0.05");
    EXPECT_EQ(line_starting(deck, "dc vbodyn"), "dc vbodyn -3.8 1 0.01");
    EXPECT_EQ(line_starting(deck, "dc vbodyp"), "dc vbodyp -1 3.8 0.01");
    EXPECT_EQ(lines_starting(deck, "dc vgate"),
              (std::vector<std::string>{"dc vgate -3.8 3.8 0.01", "dc vgate -3.8 3.8 0.01"}));

    std::vector<std::string> loop = words(line_starting(deck, "foreach body"));
    ASSERT_EQ(loop.size(), 41u);
    EXPECT_EQ(loop[2], "-2.8");
    EXPECT_EQ(loop.back(), "1");
    EXPECT_EQ(loop[2 + 28], "0");
}

TEST(SweepDeck, RangesAtOnePointFourVolts)
{
    std::string deck = device::sweep_deck(sky130(), typical(1.4), {nfet, pfet});
    EXPECT_EQ(line_starting(deck, "dc vdrain"), "dc vdrain -2.4 2.4 0.05 vgate -2.4 2.4 0.05");
    EXPECT_EQ(line_starting(deck, "dc vbodyn"), "dc vbodyn -3.4 1 0.01");
    EXPECT_EQ(line_starting(deck, "dc vbodyp"), "dc vbodyp -1 3.4 0.01");
    EXPECT_EQ(lines_starting(deck, "dc vgate"),
              (std::vector<std::string>{"dc vgate -3.4 3.4 0.01", "dc vgate -3.4 3.4 0.01"}));
    std::vector<std::string> loop = words(line_starting(deck, "foreach body"));
    ASSERT_EQ(loop.size(), 37u);
    EXPECT_EQ(loop[2], "-2.4");
    EXPECT_EQ(loop.back(), "1");
    EXPECT_EQ(loop[2 + 24], "0");
}

TEST(SweepDeck, RangesRoundOutwardToWholeSteps)
{
    SweepAxes axes = device::sweep_axes(1.62);
    expect_axis(axes.gate, -2.65, 2.65, 0.05);
    expect_axis(axes.drain, -2.65, 2.65, 0.05);
    expect_axis(axes.n_body, -2.7, 1.0, 0.1);
    expect_axis(axes.p_body, -1.0, 2.7, 0.1);
    expect_axis(axes.n_junction, -3.62, 1.0, 0.01);
    expect_axis(axes.p_junction, -1.0, 3.62, 0.01);
    expect_axis(axes.overlap, -3.62, 3.62, 0.01);

    axes = device::sweep_axes(1.625);
    expect_axis(axes.n_junction, -3.63, 1.0, 0.01);
    expect_axis(axes.p_junction, -1.0, 3.63, 0.01);
    expect_axis(axes.overlap, -3.63, 3.63, 0.01);

    // a margin off the steps widens the forward side too
    SweepGrid grid;
    grid.margin = 0.975;
    axes = device::sweep_axes(1.8, grid);
    expect_axis(axes.gate, -2.8, 2.8, 0.05);
    expect_axis(axes.n_body, -2.8, 1.0, 0.1);
    expect_axis(axes.p_body, -1.0, 2.8, 0.1);
    expect_axis(axes.n_junction, -3.75, 0.98, 0.01);
    expect_axis(axes.p_junction, -0.98, 3.75, 0.01);
    expect_axis(axes.overlap, -3.75, 3.75, 0.01);

    // a supply that lands on a whole step is not widened by one more
    expect_axis(device::sweep_axes(1.65).gate, -2.65, 2.65, 0.05);
    expect_axis(device::sweep_axes(1.66).gate, -2.7, 2.7, 0.05);
    expect_axis(device::sweep_axes(1.62).overlap, -3.62, 3.62, 0.01);
    expect_axis(device::sweep_axes(1.621).overlap, -3.63, 3.63, 0.01);
}

// nodes at -0.81 V and 2.50 V at a 1.65 V supply and a p-channel vbs of
// -0.514 V at 1.8 V must lie on the grid
TEST(SweepDeck, MarginHoldsKnownOvershoots)
{
    SweepAxes fast = device::sweep_axes(1.65);
    for (double node : {-0.81, 2.50}) {
        EXPECT_GE(node, fast.gate.start);
        EXPECT_LE(node, fast.gate.end());
        EXPECT_GE(node, fast.drain.start);
        EXPECT_LE(node, fast.drain.end());
    }
    EXPECT_GE(-0.514, device::sweep_axes(1.8).p_body.start);

    // the old margin of 0.5 V left that body bias outside
    SweepGrid old;
    old.margin = 0.5;
    EXPECT_LT(-0.514, device::sweep_axes(1.8, old).p_body.start);
}

TEST(SweepDeck, ZeroVoltsOnEveryAxis)
{
    for (double supply : {1.0, 1.4, 1.6, 1.62, 1.625, 1.65, 1.8, 1.95}) {
        SweepAxes axes = device::sweep_axes(supply);
        for (const Axis* axis : {&axes.gate, &axes.drain, &axes.n_body, &axes.p_body, &axes.n_junction,
                                 &axes.p_junction, &axes.overlap})
            EXPECT_TRUE(zero_on(*axis)) << supply << " V: axis from " << axis->start;
        EXPECT_EQ(axes.n_body.count, axes.p_body.count);
        EXPECT_NEAR(axes.overlap.start, -axes.overlap.end(), 1e-12) << supply << " V";
        EXPECT_NEAR(axes.overlap.start, axes.n_junction.start, 1e-12) << supply << " V";
        EXPECT_NEAR(axes.overlap.end(), axes.p_junction.end(), 1e-12) << supply << " V";
    }
}

TEST(SweepDeck, ModelsLoadOnceInsideOneLoop)
{
    std::string deck = device::sweep_deck(sky130(), typical(), {nfet, pfet});
    EXPECT_EQ(count_starting(deck, ".lib "), 1);
    EXPECT_EQ(line_starting(deck, ".lib "),
              ".lib \"" + sky130().model_library().string() + "\" tt");
    EXPECT_EQ(line_starting(deck, ".temp"), ".temp 25");
    EXPECT_EQ(line_starting(deck, ".option"), ".option reltol=1e-6 abstol=1e-15 vntol=1e-9");
    EXPECT_EQ(count_starting(deck, "foreach body "), 1);
    EXPECT_EQ(count_starting(deck, "dc vdrain"), 1);
    EXPECT_EQ(count_starting(deck, "end"), 1);
    EXPECT_TRUE(contains(deck, "set filetype=binary\nset appendwrite\n"));
    EXPECT_TRUE(contains(deck, "alter vbodyn dc = $body\nlet pbody = -1 * $body\nalter vbodyp dc = $&pbody\n"));
    EXPECT_TRUE(contains(deck, "quit\n.endc\n.end\n"));
}

TEST(SweepDeck, EachDeviceHasFourZeroVoltSources)
{
    mna::Transistor wide = nfet;
    wide.multiplier = 4;
    wide.parameters = {{"l", 0.15}, {"nf", 2}, {"w", 1.3}};
    std::string deck = device::sweep_deck(sky130(), typical(), {wide, pfet});
    EXPECT_TRUE(contains(deck, "vd1 drain d1 0\nvg1 gate g1 0\nvs1 0 s1 0\nvb1 bodyn b1 0\n"
                               "x1 d1 g1 s1 b1 sky130_fd_pr__nfet_01v8 l=0.15 nf=2 w=1.3\n"));
    EXPECT_TRUE(contains(deck, "vd2 drain d2 0\nvg2 gate g2 0\nvs2 0 s2 0\nvb2 bodyp b2 0\n"
                               "x2 d2 g2 s2 b2 sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1\n"));
    EXPECT_FALSE(contains(deck, " m=")) << deck;
    EXPECT_FALSE(contains(deck, "mult")) << deck;
}

TEST(SweepDeck, SavesCurrentsChargesAndJunctionCapacitances)
{
    std::string deck = device::sweep_deck(sky130(), typical(), {nfet, pfet});
    std::string save = line_starting(deck, "save ");
    for (const char* vector :
         {"i(vd1)", "i(vg1)", "i(vs1)", "i(vb1)", "@m.x1.msky130_fd_pr__nfet_01v8[qg]",
          "@m.x1.msky130_fd_pr__nfet_01v8[qd]", "@m.x1.msky130_fd_pr__nfet_01v8[qb]",
          "@m.x1.msky130_fd_pr__nfet_01v8[capbd]", "@m.x2.msky130_fd_pr__pfet_01v8_hvt[capbs]"})
        EXPECT_TRUE(contains(save, std::string(" ") + vector)) << vector;
    EXPECT_EQ(line_starting(deck, "write sweep.raw @"), "");
    EXPECT_TRUE(contains(deck, "write sweep.raw v(drain) v(gate) @m.x1.msky130_fd_pr__nfet_01v8[capbd] "
                               "@m.x1.msky130_fd_pr__nfet_01v8[capbs]\n"));
}

TEST(SweepDeck, GateSweepsSaveOverlapCapacitances)
{
    std::string deck = device::sweep_deck(sky130(), typical(), {nfet, pfet});
    std::string n = "@m.x1.msky130_fd_pr__nfet_01v8";
    std::string p = "@m.x2.msky130_fd_pr__pfet_01v8_hvt";
    std::string save = line_starting(deck, "save ");
    for (const std::string& device : {n, p})
        for (const char* capacitance : {"[cgso]", "[cgdo]", "[cgbo]"})
            EXPECT_TRUE(contains(save, " " + device + capacitance)) << device << capacitance;

    // bias, junction, then one gate sweep per polarity over the overlap axis
    std::vector<std::string> sweeps{"dc vdrain -2.8 2.8 0.05 vgate -2.8 2.8 0.05", "dc vbodyn -3.8 1 0.01",
                                    "dc vbodyp -1 3.8 0.01", "dc vgate -3.8 3.8 0.01", "dc vgate -3.8 3.8 0.01"};
    EXPECT_EQ(lines_starting(deck, "dc "), sweeps);
    std::string n_write = "write sweep.raw v(drain) v(bodyn) " + n + "[cgso] " + n + "[cgdo] " + n + "[cgbo]\n";
    std::string p_write = "write sweep.raw v(drain) v(bodyp) " + p + "[cgso] " + p + "[cgdo] " + p + "[cgbo]\n";
    EXPECT_TRUE(contains(deck, "alter vbodyn dc = 0\nalter vbodyp dc = 0\ndc vgate -3.8 3.8 0.01\n" + n_write +
                                   "destroy all\ndc vgate -3.8 3.8 0.01\n" + p_write + "destroy all\nquit\n"))
        << deck;
}

TEST(SweepDeck, OnePolarityHasOneGateSweep)
{
    std::string deck = device::sweep_deck(sky130(), typical(), {nfet});
    EXPECT_EQ(lines_starting(deck, "dc vgate"), std::vector<std::string>{"dc vgate -3.8 3.8 0.01"});
    EXPECT_EQ(line_starting(deck, "write sweep.raw v(drain) v(body"),
              "write sweep.raw v(drain) v(bodyn) @m.x1.msky130_fd_pr__nfet_01v8[cgso] "
              "@m.x1.msky130_fd_pr__nfet_01v8[cgdo] @m.x1.msky130_fd_pr__nfet_01v8[cgbo]");

    deck = device::sweep_deck(sky130(), typical(), {pfet});
    EXPECT_EQ(lines_starting(deck, "dc vgate"), std::vector<std::string>{"dc vgate -3.8 3.8 0.01"});
    EXPECT_EQ(line_starting(deck, "write sweep.raw v(drain) v(body"),
              "write sweep.raw v(drain) v(bodyp) @m.x1.msky130_fd_pr__pfet_01v8_hvt[cgso] "
              "@m.x1.msky130_fd_pr__pfet_01v8_hvt[cgdo] @m.x1.msky130_fd_pr__pfet_01v8_hvt[cgbo]");
}

TEST(SweepDeck, OnePolarityHasOneBodySource)
{
    std::string deck = device::sweep_deck(sky130(), typical(), {nfet});
    EXPECT_EQ(count_starting(deck, "vbodyn "), 1);
    EXPECT_EQ(count_starting(deck, "vbodyp "), 0);
    EXPECT_FALSE(contains(deck, "pbody"));
    EXPECT_EQ(count_starting(deck, "dc vbodyp"), 0);

    deck = device::sweep_deck(sky130(), typical(), {pfet});
    EXPECT_EQ(count_starting(deck, "vbodyn "), 0);
    EXPECT_EQ(count_starting(deck, "alter vbodyn"), 0);
    EXPECT_EQ(count_starting(deck, "dc vbodyn"), 0);
    EXPECT_EQ(count_starting(deck, "dc vbodyp"), 1);
}

TEST(SweepDeck, RefusesRepeatedOrUnsignedGeometry)
{
    EXPECT_THROW(device::sweep_deck(sky130(), typical(), {nfet, nfet}), std::invalid_argument);
    EXPECT_THROW(device::sweep_deck(sky130(), typical(), {}), std::invalid_argument);
    mna::Transistor unsigned_device = nfet;
    unsigned_device.polarity = 0;
    EXPECT_THROW(device::sweep_deck(sky130(), typical(), {unsigned_device}), std::invalid_argument);
    EXPECT_THROW(device::sweep_axes(0), std::invalid_argument);
}

// a raw file with the layout the deck's write lines ask for, on a coarse grid

const SweepGrid coarse{0.5, 0.5, 0.5, 0.5};

struct Plot {
    std::string name = "DC transfer characteristic";
    std::string flags = "real";
    std::vector<std::string> names;
    long points = 0;
    std::vector<double> values;

    double& at(long point, const std::string& variable)
    {
        for (size_t i = 0; i < names.size(); ++i)
            if (names[i] == variable)
                return values[point * names.size() + i];
        throw std::out_of_range("no variable " + variable);
    }
};

double drain_value(int device, int body, int gate, int drain)
{
    return 1e-6 * (device + 1) * (1 + 100 * body + 10 * gate + drain);
}

double gate_charge_value(int device, int body, int gate, int drain)
{
    return 1e-15 * (device + 1) * (1 + 100 * body + 10 * gate + drain);
}

// cgso, cgdo and cgbo of device x1, x2 and so on: a constant capacitance each
double overlap_capacitance(int device, const std::string& kind)
{
    const std::map<std::string, double> base{{"cgso", 3e-16}, {"cgdo", 4e-16}, {"cgbo", 5e-16}};
    return base.at(kind) * device;
}

double synthetic_capacitance(const std::string& vector)
{
    if (vector.find("[capbd]") != std::string::npos)
        return 1e-16;
    if (vector.find("[capbs]") != std::string::npos)
        return 2e-16;
    size_t open = vector.find('[');
    int device = std::stoi(vector.substr(4, vector.find('.', 4) - 4));
    return overlap_capacitance(device, vector.substr(open + 1, vector.size() - open - 2));
}

std::vector<Plot> synthetic_plots(const std::vector<mna::Transistor>& geometries)
{
    std::string deck = device::sweep_deck(sky130(), typical(1.0), geometries, coarse);
    SweepAxes axes = device::sweep_axes(1.0, coarse);
    std::vector<std::vector<std::string>> writes;
    for (const auto& line : lines_of(deck)) {
        if (line.rfind("write ", 0) != 0)
            continue;
        std::vector<std::string> list = words(line);
        list.erase(list.begin(), list.begin() + 2);
        list.insert(list.begin(), "v(v-sweep)");
        writes.push_back(list);
    }

    std::vector<Plot> plots;
    for (int k = 0; k < axes.n_body.count; ++k) {
        Plot plot;
        plot.names = writes[0];
        plot.points = static_cast<long>(axes.gate.count) * axes.drain.count;
        plot.values.assign(plot.points * plot.names.size(), 0.0);
        for (int g = 0; g < axes.gate.count; ++g) {
            for (int d = 0; d < axes.drain.count; ++d) {
                long point = static_cast<long>(g) * axes.drain.count + d;
                plot.at(point, "v(v-sweep)") = axes.drain.at(d);
                plot.at(point, "v(gate)") = axes.gate.at(g);
                for (size_t i = 0; i < geometries.size(); ++i) {
                    std::string index = std::to_string(i + 1);
                    std::string device = "@m.x" + index + ".m" + geometries[i].family;
                    if (geometries[i].polarity == 1)
                        plot.at(point, "v(bodyn)") = axes.n_body.at(k);
                    else
                        plot.at(point, "v(bodyp)") = -axes.n_body.at(k);
                    double drain = drain_value(static_cast<int>(i), k, g, d);
                    double body = -1e-12 * (k + 1);
                    plot.at(point, "i(vd" + index + ")") = drain;
                    plot.at(point, "i(vb" + index + ")") = body;
                    plot.at(point, "i(vs" + index + ")") = -drain - body;
                    double charge = gate_charge_value(static_cast<int>(i), k, g, d);
                    plot.at(point, device + "[qg]") = charge;
                    plot.at(point, device + "[qd]") = -charge / 4;
                    plot.at(point, device + "[qb]") = -charge / 2;
                }
            }
        }
        plots.push_back(plot);
    }

    for (size_t w = 1; w < writes.size(); ++w) {
        Plot plot;
        plot.names = writes[w];
        bool n_channel = writes[w][3].find("nfet") != std::string::npos;
        bool overlap = writes[w][2] != "v(gate)";
        const Axis& swept = overlap ? axes.overlap : n_channel ? axes.n_junction : axes.p_junction;
        plot.points = swept.count;
        plot.values.assign(plot.points * plot.names.size(), 0.0);
        for (int j = 0; j < swept.count; ++j) {
            plot.at(j, "v(v-sweep)") = swept.at(j);
            for (size_t v = 3; v < plot.names.size(); ++v)
                plot.at(j, plot.names[v]) = synthetic_capacitance(plot.names[v]);
        }
        plots.push_back(plot);
    }
    return plots;
}

fs::path scratch_path(const std::string& name)
{
    return fs::path(::testing::TempDir()) / ("windowfit_" + name + "_" + std::to_string(getpid()));
}

fs::path scratch_folder(const std::string& name)
{
    fs::path folder = scratch_path(name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

fs::path write_raw(const std::vector<Plot>& plots, const std::string& name, size_t cut = 0)
{
    std::string bytes;
    for (const auto& plot : plots) {
        std::ostringstream header;
        header << "Title: synthetic sweep\nDate: none\n";
        header << "Plotname: " << plot.name << "\nFlags: " << plot.flags << "\n";
        header << "No. Variables: " << plot.names.size() << "\nNo. Points: " << plot.points << "\n";
        header << "Variables:\n";
        for (size_t i = 0; i < plot.names.size(); ++i)
            header << "\t" << i << "\t" << plot.names[i] << "\t" << (i < 3 ? "voltage" : "current") << "\n";
        header << "Binary:\n";
        bytes += header.str();
        bytes.append(reinterpret_cast<const char*>(plot.values.data()), plot.values.size() * sizeof(double));
    }
    bytes.resize(bytes.size() - cut);
    fs::path file = scratch_folder("raw") / name;
    std::ofstream(file, std::ios::binary).write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    return file;
}

std::string read_error(const fs::path& file, const std::vector<mna::Transistor>& geometries)
{
    try {
        device::read_sweep(file, geometries, device::sweep_axes(1.0, coarse));
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "read without error";
}

class SweepRaw : public ::testing::Test {
protected:
    void TearDown() override
    {
        fs::remove_all(scratch_path("raw"));
    }
};

size_t bias_index(const Table& table, int body, int gate, int drain)
{
    return (static_cast<size_t>(body) * table.vgs.count + gate) * table.vds.count + drain;
}

TEST_F(SweepRaw, TablesTakeTheirPlacesFromTheRaw)
{
    std::vector<mna::Transistor> geometries{nfet, pfet};
    fs::path file = write_raw(synthetic_plots(geometries), "good.raw");
    std::vector<Table> tables = device::read_sweep(file, geometries, device::sweep_axes(1.0, coarse));
    ASSERT_EQ(tables.size(), 2u);

    const Table& n = tables[0];
    EXPECT_EQ(n.geometry, nfet.geometry());
    EXPECT_EQ(n.polarity, 1);
    EXPECT_EQ(n.vbs.count, 5);
    EXPECT_DOUBLE_EQ(n.vbs.start, -1.5);
    EXPECT_FLOAT_EQ(n.values[device::drain_current][bias_index(n, 3, 5, 2)],
                    static_cast<float>(drain_value(0, 3, 5, 2)));
    EXPECT_FLOAT_EQ(n.values[device::gate_charge][bias_index(n, 1, 6, 0)],
                    static_cast<float>(gate_charge_value(0, 1, 6, 0)));
    EXPECT_FLOAT_EQ(n.values[device::body_current][bias_index(n, 1, 6, 0)], -2e-12f);

    // body plot k holds the p-channel body at index count - 1 - k, charges turned
    const Table& p = tables[1];
    EXPECT_EQ(p.polarity, -1);
    EXPECT_DOUBLE_EQ(p.vbs.start, -0.5);
    EXPECT_FLOAT_EQ(p.values[device::drain_current][bias_index(p, 4 - 3, 5, 2)],
                    static_cast<float>(drain_value(1, 3, 5, 2)));
    EXPECT_FLOAT_EQ(p.values[device::gate_charge][bias_index(p, 4 - 1, 6, 0)],
                    static_cast<float>(-gate_charge_value(1, 1, 6, 0)));
    EXPECT_FLOAT_EQ(p.values[device::drain_charge][bias_index(p, 4 - 1, 6, 0)],
                    static_cast<float>(gate_charge_value(1, 1, 6, 0) / 4));

    SweepAxes axes = device::sweep_axes(1.0, coarse);
    expect_axis(n.junction, -2.0, 0.5, 0.5);
    expect_axis(p.junction, -0.5, 2.0, 0.5);
    expect_axis(n.overlap, -2.0, 2.0, 0.5);
    expect_axis(p.overlap, -2.0, 2.0, 0.5);
    EXPECT_EQ(n.overlap.count, axes.overlap.count);
    EXPECT_EQ(n.gate_source_overlap.size(), static_cast<size_t>(axes.overlap.count));
    EXPECT_EQ(p.gate_body_overlap.size(), static_cast<size_t>(axes.overlap.count));

    // constant capacitance integrates to a straight line through zero
    for (const Table* table : {&n, &p}) {
        int zero = static_cast<int>(std::lround(-table->junction.start / table->junction.step));
        EXPECT_FLOAT_EQ(table->drain_junction_charge[zero], 0.0f);
        EXPECT_FLOAT_EQ(table->source_junction_charge[zero], 0.0f);
        EXPECT_FLOAT_EQ(table->drain_junction_charge.back(), static_cast<float>(1e-16 * table->junction.end()));
        EXPECT_FLOAT_EQ(table->source_junction_charge.front(), static_cast<float>(2e-16 * table->junction.start));
    }
}

TEST_F(SweepRaw, MissingPlotNamesTheFile)
{
    auto plots = synthetic_plots({nfet, pfet});
    plots.pop_back();
    fs::path file = write_raw(plots, "short_of_plots.raw");
    EXPECT_EQ(read_error(file, {nfet, pfet}), file.string() + ": has 8 plots, the deck asked for 9");
}

TEST_F(SweepRaw, ExtraPlotNamesTheFile)
{
    auto plots = synthetic_plots({nfet});
    plots.push_back(plots.back());
    fs::path file = write_raw(plots, "extra_plot.raw");
    EXPECT_EQ(read_error(file, {nfet}), file.string() + ": holds more than the 7 plots the deck asked for");
}

TEST_F(SweepRaw, PointCountMustMatch)
{
    auto plots = synthetic_plots({nfet});
    plots[2].points -= 1;
    plots[2].values.resize(plots[2].values.size() - plots[2].names.size());
    fs::path file = write_raw(plots, "points.raw");
    EXPECT_EQ(read_error(file, {nfet}), file.string() + ": plot 3 has 48 points, the deck asked for 49");
}

TEST_F(SweepRaw, VariableNamesMustMatch)
{
    auto plots = synthetic_plots({nfet});
    plots[0].names[4] = "i(vg9)";
    fs::path file = write_raw(plots, "names.raw");
    EXPECT_EQ(read_error(file, {nfet}),
              file.string() + ": plot 1 variable 4 is i(vg9), the deck asked for i(vg1)");
}

TEST_F(SweepRaw, AsciiOrComplexPlotIsRefused)
{
    auto plots = synthetic_plots({nfet});
    plots[0].flags = "complex";
    fs::path file = write_raw(plots, "complex.raw");
    EXPECT_EQ(read_error(file, {nfet}), file.string() + ": plot 1 has flags 'complex', not real");

    plots = synthetic_plots({nfet});
    plots[1].name = "Operating Point";
    file = write_raw(plots, "op.raw");
    EXPECT_EQ(read_error(file, {nfet}), file.string() + ": plot 2 is 'Operating Point', not a dc sweep");
}

TEST_F(SweepRaw, ValueThatIsNotFiniteNamesItsPoint)
{
    auto plots = synthetic_plots({nfet});
    plots[1].at(9, "@m.x1.msky130_fd_pr__nfet_01v8[qd]") = std::numeric_limits<double>::quiet_NaN();
    fs::path file = write_raw(plots, "nan.raw");
    EXPECT_EQ(read_error(file, {nfet}),
              file.string() + ": plot 2 point 9: @m.x1.msky130_fd_pr__nfet_01v8[qd] is not finite");
}

TEST_F(SweepRaw, ShortFileNamesThePlotAndPoint)
{
    auto plots = synthetic_plots({nfet});
    size_t tail = plots.back().values.size() * sizeof(double) - 3 * plots.back().names.size() * sizeof(double) + 4;
    fs::path file = write_raw(plots, "short.raw", tail);
    EXPECT_EQ(read_error(file, {nfet}), file.string() + ": plot 7 ends at point 2; the raw file is short");

    file = write_raw(plots, "header_cut.raw", plots.back().values.size() * sizeof(double) + 20);
    EXPECT_EQ(read_error(file, {nfet}), file.string() + ": plot 7 ends inside its header");
}

TEST_F(SweepRaw, OffGridVoltageNamesThePoint)
{
    auto plots = synthetic_plots({nfet, pfet});
    plots[2].at(10, "v(bodyp)") += 2e-6;
    fs::path file = write_raw(plots, "off_grid.raw");
    EXPECT_EQ(read_error(file, {nfet, pfet}),
              file.string() + ": plot 3 point 10: v(bodyp) is 0.500002 V where the grid has 0.5 V");
}

TEST_F(SweepRaw, NegativeJunctionCapacitanceIsAnError)
{
    auto plots = synthetic_plots({nfet});
    plots[5].at(4, "@m.x1.msky130_fd_pr__nfet_01v8[capbs]") = -1e-18;
    fs::path file = write_raw(plots, "negative_cap.raw");
    EXPECT_EQ(read_error(file, {nfet}),
              file.string() + ": plot 6 point 4: @m.x1.msky130_fd_pr__nfet_01v8[capbs] is -1e-18 F, below zero");
}

TEST_F(SweepRaw, OverlapPlotsIntegrateFromZero)
{
    std::vector<mna::Transistor> geometries{nfet, pfet};
    fs::path file = write_raw(synthetic_plots(geometries), "overlap.raw");
    std::vector<Table> tables = device::read_sweep(file, geometries, device::sweep_axes(1.0, coarse));
    ASSERT_EQ(tables.size(), 2u);
    SweepAxes axes = device::sweep_axes(1.0, coarse);
    expect_axis(tables[0].junction, axes.n_junction.start, axes.n_junction.end(), axes.n_junction.step);
    expect_axis(tables[1].junction, axes.p_junction.start, axes.p_junction.end(), axes.p_junction.step);

    // one overlap axis for both polarities, longer than either junction axis
    for (const Table& table : tables) {
        expect_axis(table.overlap, axes.overlap.start, axes.overlap.end(), axes.overlap.step);
        EXPECT_GT(table.overlap.count, table.junction.count);
    }

    // a constant capacitance gives Q = C v on the gate's own voltage
    for (int device : {1, 2}) {
        const Table& table = tables[device - 1];
        for (auto [charge, kind] : {std::pair{&table.gate_source_overlap, "cgso"},
                                    std::pair{&table.gate_drain_overlap, "cgdo"},
                                    std::pair{&table.gate_body_overlap, "cgbo"}}) {
            ASSERT_EQ(charge->size(), static_cast<size_t>(table.overlap.count)) << device << " " << kind;
            double capacitance = overlap_capacitance(device, kind);
            for (int j = 0; j < table.overlap.count; ++j) {
                double expected = capacitance * table.overlap.at(j);
                EXPECT_NEAR((*charge)[j], expected, 1e-6 * capacitance)
                    << "x" << device << " " << kind << " at " << table.overlap.at(j) << " V";
            }
            int zero = static_cast<int>(std::lround(-table.overlap.start / table.overlap.step));
            EXPECT_EQ((*charge)[zero], 0.0f) << device << " " << kind;
            EXPECT_LT(charge->front(), 0.0f);
            EXPECT_GT(charge->back(), 0.0f);
        }
    }
}

TEST_F(SweepRaw, NegativeOverlapCapacitanceIsAnError)
{
    auto plots = synthetic_plots({nfet});
    plots[6].at(4, "@m.x1.msky130_fd_pr__nfet_01v8[cgdo]") = -1e-30;
    fs::path file = write_raw(plots, "negative_overlap_n.raw");
    EXPECT_EQ(read_error(file, {nfet}),
              file.string() + ": plot 7 point 4: @m.x1.msky130_fd_pr__nfet_01v8[cgdo] is -1e-30 F, below zero");

    plots = synthetic_plots({nfet, pfet});
    plots[8].at(2, "@m.x2.msky130_fd_pr__pfet_01v8_hvt[cgbo]") = -1e-18;
    file = write_raw(plots, "negative_overlap_p.raw");
    EXPECT_EQ(read_error(file, {nfet, pfet}),
              file.string() + ": plot 9 point 2: @m.x2.msky130_fd_pr__pfet_01v8_hvt[cgbo] is -1e-18 F, below zero");

    // zero itself is a capacitance
    plots = synthetic_plots({nfet, pfet});
    plots[7].at(3, "@m.x1.msky130_fd_pr__nfet_01v8[cgso]") = 0;
    plots[8].at(3, "@m.x2.msky130_fd_pr__pfet_01v8_hvt[cgso]") = 0;
    file = write_raw(plots, "zero_overlap.raw");
    EXPECT_EQ(read_error(file, {nfet, pfet}), "read without error");
}

TEST_F(SweepRaw, MissingFileNamesIt)
{
    EXPECT_EQ(read_error("/nonexistent/sweep.raw", {nfet}), "/nonexistent/sweep.raw: cannot open the raw file");
}

// the source current set so the four currents sum to factor times the limit
void unbalance(Plot& plot, long point, double factor)
{
    double drain = plot.at(point, "i(vd1)");
    double body = plot.at(point, "i(vb1)");
    double source = -drain - body;
    double largest = std::max({std::abs(drain), std::abs(body), std::abs(source)});
    double limit = device::kcl_relative * largest + device::kcl_absolute;
    plot.at(point, "i(vs1)") = source + factor * limit;
}

TEST_F(SweepRaw, KirchhoffSumJustPastTheLimitFails)
{
    auto plots = synthetic_plots({nfet});
    unbalance(plots[3], 17, 1.01);
    fs::path file = write_raw(plots, "kcl_past.raw");
    std::string message = read_error(file, {nfet});
    EXPECT_TRUE(contains(message, file.string() + ": plot 4 point 17: the terminal currents of x1, " +
                                      nfet.geometry() + ", sum to "))
        << message;

    plots = synthetic_plots({nfet});
    unbalance(plots[3], 17, -1.01);
    file = write_raw(plots, "kcl_past_below.raw");
    EXPECT_TRUE(contains(read_error(file, {nfet}), ": plot 4 point 17: the terminal currents of x1"));
}

TEST_F(SweepRaw, KirchhoffSumJustInsideTheLimitPasses)
{
    auto plots = synthetic_plots({nfet});
    unbalance(plots[3], 17, 0.99);
    unbalance(plots[1], 3, -0.99);
    fs::path file = write_raw(plots, "kcl_inside.raw");
    EXPECT_EQ(read_error(file, {nfet}), "read without error");
}

TEST_F(SweepRaw, KirchhoffFloorHoldsForTinyCurrents)
{
    auto plots = synthetic_plots({nfet});
    for (const char* name : {"i(vd1)", "i(vb1)", "i(vs1)"})
        plots[0].at(5, name) = 0;
    plots[0].at(5, "i(vs1)") = 0.99 * device::kcl_absolute;
    fs::path file = write_raw(plots, "kcl_floor_inside.raw");
    EXPECT_EQ(read_error(file, {nfet}), "read without error");

    plots[0].at(5, "i(vs1)") = 1.01 * device::kcl_absolute;
    file = write_raw(plots, "kcl_floor_past.raw");
    EXPECT_TRUE(contains(read_error(file, {nfet}), ": plot 1 point 5: the terminal currents of x1"));
}

// one real sweep of two geometries, shared by the two tests below so that a
// run of every test, one process per test or not, sweeps at most twice

struct Bias {
    double vgs, vds, vbs;
};

const std::vector<Bias> n_biases{
    {1.8, 0.9, 0}, {0.9, 1.8, -0.5}, {1.2, -0.6, -1.0}, {0.6, 0.05, 0.3}, {1.8, 1.8, -1.8}};
const std::vector<Bias> p_biases{
    {-1.8, -0.9, 0}, {-0.9, -1.8, 0.5}, {-1.2, 0.6, 1.0}, {-0.6, -0.05, -0.3}, {-1.8, -1.8, 1.8}};

std::string op_name(const std::string& kind, int copy, const mna::Transistor& device)
{
    if (kind.front() == 'i')
        return "i(v" + kind.substr(1) + std::to_string(copy) + ")";
    return "@m.x" + std::to_string(copy) + ".m" + device.family + "[" + kind + "]";
}

// every bias point a device copy of its own, so one op prints them all
std::map<std::string, double> operating_points(const fs::path& run_folder)
{
    std::string sweep = device::sweep_deck(sky130(), typical(), {nfet, pfet});
    std::ostringstream deck;
    deck << "windowfit operating points\n";
    deck << line_starting(sweep, ".lib") << "\n" << line_starting(sweep, ".temp") << "\n"
         << line_starting(sweep, ".option") << "\n";
    std::vector<std::string> names;
    int copy = 0;
    for (const auto* list : {&n_biases, &p_biases}) {
        const mna::Transistor& device = list == &n_biases ? nfet : pfet;
        for (const Bias& bias : *list) {
            std::string index = std::to_string(++copy);
            deck << "vd" << index << " d" << index << " 0 " << bias.vds << "\n";
            deck << "vg" << index << " g" << index << " 0 " << bias.vgs << "\n";
            deck << "vb" << index << " b" << index << " 0 " << bias.vbs << "\n";
            deck << "x" << index << " d" << index << " g" << index << " 0 b" << index << " " << device.family
                 << " l=0.15 w=" << device.parameters[1].second << "\n";
            for (const char* kind : {"id", "ib", "qg", "qd", "qb", "cgg"})
                names.push_back(op_name(kind, copy, device));
        }
    }
    deck << ".control\nop\nprint";
    for (const auto& name : names)
        deck << " " << name;
    deck << "\nquit\n.endc\n.end\n";
    fs::path log = ngspice::run_batch(deck.str(), run_folder);
    return ngspice::read_measurements(log, names);
}

class SweepRealTables : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        folder = scratch_folder("real_sweep");
        try {
            auto start = std::chrono::steady_clock::now();
            first = device::tables_for({nfet, pfet, nfet}, sky130(), typical(), folder / "cache", folder / "run");
            seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        } catch (const std::exception& error) {
            failure = error.what();
        }
    }

    static void TearDownTestSuite()
    {
        fs::remove_all(folder);
    }

    static fs::path folder;
    static device::TableSet first;
    static double seconds;
    static std::string failure;
};

fs::path SweepRealTables::folder;
device::TableSet SweepRealTables::first;
double SweepRealTables::seconds = 0;
std::string SweepRealTables::failure;

int grid_index(const Axis& axis, double value)
{
    double position = (value - axis.start) / axis.step;
    EXPECT_NEAR(position, std::round(position), 1e-9) << value << " V is not on the grid";
    int index = static_cast<int>(std::lround(position));
    if (index < 0 || index >= axis.count)
        throw std::out_of_range(std::to_string(value) + " V is beyond the grid");
    return index;
}

float table_value(const Table& table, device::Quantity quantity, const Bias& bias)
{
    return table.values[quantity][bias_index(table, grid_index(table.vbs, bias.vbs), grid_index(table.vgs, bias.vgs),
                                              grid_index(table.vds, bias.vds))];
}

TEST_F(SweepRealTables, SweptOnceThenLoadedFromTheCache)
{
    ASSERT_EQ(failure, "");
    EXPECT_EQ(first.swept, 2);
    EXPECT_EQ(first.loaded, 0);
    ASSERT_EQ(first.tables.size(), 2u);
    EXPECT_FALSE(fs::exists(folder / "run" / device::sweep_raw_name));

    uintmax_t cached = 0;
    int files = 0;
    for (const auto& entry : fs::directory_iterator(folder / "cache")) {
        EXPECT_EQ(entry.path().extension(), ".table") << entry.path();
        cached += entry.file_size();
        ++files;
    }
    EXPECT_EQ(files, 2);
    std::cout << "[ sweep    ] two geometries swept in " << seconds << " s; cached tables " << cached << " bytes\n";

    // no run folder appears, so no sweep ran; ngspice --version still runs for the key
    fs::remove_all(folder / "run");
    device::TableSet second =
        device::tables_for({pfet, nfet}, sky130(), typical(), folder / "cache", folder / "run");
    EXPECT_EQ(second.loaded, 2);
    EXPECT_EQ(second.swept, 0);
    EXPECT_FALSE(fs::exists(folder / "run"));
    for (const auto& [geometry, table] : first.tables) {
        ASSERT_EQ(second.tables.count(geometry), 1u) << geometry;
        const Table& loaded = second.tables.at(geometry);
        EXPECT_EQ(loaded.polarity, table.polarity);
        const Axis& overlap = device::sweep_axes(1.8).overlap;
        expect_axis(table.overlap, overlap.start, overlap.end(), overlap.step);
        expect_axis(loaded.overlap, overlap.start, overlap.end(), overlap.step);
        EXPECT_EQ(loaded.values, table.values);
        EXPECT_EQ(loaded.drain_junction_charge, table.drain_junction_charge);
        EXPECT_EQ(loaded.source_junction_charge, table.source_junction_charge);
        EXPECT_EQ(loaded.gate_source_overlap, table.gate_source_overlap);
        EXPECT_EQ(loaded.gate_drain_overlap, table.gate_drain_overlap);
        EXPECT_EQ(loaded.gate_body_overlap, table.gate_body_overlap);
    }
}

// the gate charge at a bias: the table's qg plus the three overlap charges,
// each at its own gate voltage
double gate_charge_with_overlap(const Table& table, const Bias& bias)
{
    auto overlap = [&table](const std::vector<float>& charge, double voltage) {
        return static_cast<double>(charge[grid_index(table.overlap, voltage)]);
    };
    return table_value(table, device::gate_charge, bias) + overlap(table.gate_source_overlap, bias.vgs) +
           overlap(table.gate_drain_overlap, bias.vgs - bias.vds) +
           overlap(table.gate_body_overlap, bias.vgs - bias.vbs);
}

// a gate ramped in 1 ns with the drain, source and body held
struct Ramp {
    const mna::Transistor* device;
    double drain, source, gate_start, gate_end;
};

// the charge each ramp moves into its gate in one ngspice transient
std::vector<double> ramp_charges(const std::vector<Ramp>& ramps, const fs::path& run_folder)
{
    std::string sweep = device::sweep_deck(sky130(), typical(), {nfet, pfet});
    std::ostringstream deck;
    deck << "windowfit gate ramps\n";
    deck << line_starting(sweep, ".lib") << "\n" << line_starting(sweep, ".temp") << "\n"
         << line_starting(sweep, ".option") << "\n";
    std::vector<std::string> names;
    for (size_t i = 0; i < ramps.size(); ++i) {
        const Ramp& ramp = ramps[i];
        std::string index = std::to_string(i + 1);
        deck << "vd" << index << " d" << index << " 0 " << ramp.drain << "\n";
        deck << "vs" << index << " s" << index << " 0 " << ramp.source << "\n";
        deck << "vg" << index << " g" << index << " 0 pwl(0 " << ramp.gate_start << " 1n " << ramp.gate_end << ")\n";
        deck << "x" << index << " d" << index << " g" << index << " s" << index << " s" << index << " "
             << ramp.device->family << " l=0.15 w=" << ramp.device->parameters[1].second << "\n";
        names.push_back("q" + index);
    }
    deck << ".tran 1p 1n\n";
    for (size_t i = 0; i < ramps.size(); ++i)
        deck << ".meas tran q" << i + 1 << " integ i(vg" << i + 1 << ")\n";
    deck << ".end\n";
    fs::path log = ngspice::run_batch(deck.str(), run_folder);
    std::map<std::string, double> measured = ngspice::read_measurements(log, names);

    // i(vg) runs from the source's + node through the source, out of the gate
    std::vector<double> charges;
    for (const auto& name : names)
        charges.push_back(-measured.at(name));
    return charges;
}

// the gate charge of each ramp from the tables, overlap included, against
// the charge an ngspice transient moves into the gate
void expect_ramp_charges_agree(const device::TableSet& swept, const std::vector<Ramp>& ramps,
                               const fs::path& run_folder)
{
    std::vector<double> transient = ramp_charges(ramps, run_folder);
    ASSERT_EQ(transient.size(), ramps.size());

    for (size_t i = 0; i < ramps.size(); ++i) {
        const Ramp& ramp = ramps[i];
        const Table& table = swept.tables.at(ramp.device->geometry());
        Bias start{ramp.gate_start - ramp.source, ramp.drain - ramp.source, 0};
        Bias end{ramp.gate_end - ramp.source, ramp.drain - ramp.source, 0};
        double table_charge = gate_charge_with_overlap(table, end) - gate_charge_with_overlap(table, start);
        double channel = table_value(table, device::gate_charge, end) - table_value(table, device::gate_charge, start);
        double body = table.gate_body_overlap[grid_index(table.overlap, end.vgs - end.vbs)] -
                      table.gate_body_overlap[grid_index(table.overlap, start.vgs - start.vbs)];
        std::cout << "[ overlap  ] " << ramp.device->family << ": gate charge of the ramp " << table_charge
                  << " C from the tables (qg " << channel << " C, gate-body overlap " << body << " C), "
                  << transient[i] << " C from the transient, " << 100 * (table_charge / transient[i] - 1) << " %\n";

        EXPECT_EQ(table_charge > 0, ramp.device->polarity == 1) << ramp.device->family;
        EXPECT_NEAR(table_charge, transient[i], 0.02 * std::abs(transient[i])) << ramp.device->family;

        // qg alone misses by more than the limit, so the overlap charge is what closes the gap
        EXPECT_GT(std::abs(channel - transient[i]), 0.02 * std::abs(transient[i])) << ramp.device->family;
    }

    // overlap charge zero at 0 V and rising with the gate
    for (const auto& [geometry, table] : swept.tables) {
        int zero = grid_index(table.overlap, 0.0);
        for (const auto* charge : {&table.gate_source_overlap, &table.gate_drain_overlap, &table.gate_body_overlap}) {
            ASSERT_EQ(charge->size(), static_cast<size_t>(table.overlap.count)) << geometry;
            EXPECT_EQ((*charge)[zero], 0.0f) << geometry;
            for (int j = 1; j < table.overlap.count; ++j)
                ASSERT_GE((*charge)[j], (*charge)[j - 1]) << geometry << " at " << table.overlap.at(j) << " V";
        }
    }
}

TEST_F(SweepRealTables, GridValuesAgreeWithNgspice)
{
    ASSERT_EQ(failure, "");
    std::map<std::string, double> printed = operating_points(folder / "op");

    int copy = 0;
    for (const auto* list : {&n_biases, &p_biases}) {
        const mna::Transistor& device = list == &n_biases ? nfet : pfet;
        const Table& table = first.tables.at(device.geometry());
        for (const Bias& bias : *list) {
            ++copy;
            std::string where = device.family + " at vgs " + std::to_string(bias.vgs) + " vds " +
                                std::to_string(bias.vds) + " vbs " + std::to_string(bias.vbs);

            // the op deck's sources run from the terminal's node to ground, so
            // the current into the terminal is minus the source current
            double drain = -printed.at(op_name("id", copy, device));
            EXPECT_NEAR(table_value(table, device::drain_current, bias), drain, 1e-3 * std::abs(drain)) << where;
            double body = -printed.at(op_name("ib", copy, device));
            EXPECT_NEAR(table_value(table, device::body_current, bias), body, 1e-2 * std::abs(body) + 1e-15)
                << where;

            // ngspice prints p-channel charges with the n-channel sign
            double turn = device.polarity;
            for (auto [quantity, kind] : {std::pair{device::gate_charge, "qg"}, std::pair{device::drain_charge, "qd"},
                                          std::pair{device::body_charge, "qb"}}) {
                double charge = turn * printed.at(op_name(kind, copy, device));
                EXPECT_NEAR(table_value(table, quantity, bias), charge, 1e-2 * std::abs(charge))
                    << where << " " << kind;
            }
        }

        // the gate charge slope at the first bias has the sign of ngspice's cgg
        const Bias& bias = list->front();
        int first_copy = copy - static_cast<int>(list->size()) + 1;
        double step = table.vgs.step;
        double slope = (table_value(table, device::gate_charge, {bias.vgs + step, bias.vds, bias.vbs}) -
                        table_value(table, device::gate_charge, {bias.vgs - step, bias.vds, bias.vbs})) /
                       (2 * step);
        double cgg = printed.at(op_name("cgg", first_copy, device));
        EXPECT_NE(cgg, 0) << device.family;
        EXPECT_EQ(slope > 0, cgg > 0) << device.family << ": d(qg)/d(vg) " << slope << ", cgg " << cgg;
    }

    // positive junction capacitance: charge zero at 0 V and rising
    for (const auto& [geometry, table] : first.tables) {
        int zero = static_cast<int>(std::lround(-table.junction.start / table.junction.step));
        for (const auto* charge : {&table.drain_junction_charge, &table.source_junction_charge}) {
            EXPECT_EQ((*charge)[zero], 0.0f) << geometry;
            for (int j = 1; j < table.junction.count; ++j)
                ASSERT_GE((*charge)[j], (*charge)[j - 1]) << geometry << " at " << table.junction.at(j) << " V";
        }
    }

    // n-channel: source and body at 0 V, drain at 1.8 V, gate 0 to 1.8 V;
    // p-channel: source and body at 1.8 V, drain at 0 V, gate 1.8 to 0 V
    expect_ramp_charges_agree(first, {{&nfet, 1.8, 0, 0, 1.8}, {&pfet, 0, 1.8, 1.8, 0}}, folder / "ramp");
}

}
}
