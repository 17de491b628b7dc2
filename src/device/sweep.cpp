#include "device/sweep.h"

#include "ngspice/batch.h"

#include <sys/wait.h>

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace windowfit::device {

const char* const sweep_raw_name = "sweep.raw";

namespace {

constexpr double voltage_tolerance = 1e-6;

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

// whole steps reaching at least span; a span already whole stays as it is
int steps_covering(double span, double step)
{
    return static_cast<int>(std::ceil(span / step - 1e-9));
}

Axis axis_between(double low, double high, double step)
{
    int first = static_cast<int>(std::floor(low / step + 1e-9));
    int last = steps_covering(high, step);
    return Axis{first * step, step, last - first + 1};
}

std::string device_name(int index, const mna::Transistor& geometry)
{
    return "@m.x" + std::to_string(index) + ".m" + geometry.family;
}

bool has_polarity(const std::vector<mna::Transistor>& geometries, int polarity)
{
    return std::any_of(geometries.begin(), geometries.end(),
                       [polarity](const mna::Transistor& geometry) { return geometry.polarity == polarity; });
}

// vectors of a bias plot as the deck writes them; ngspice puts its sweep scale first
std::vector<std::string> bias_vectors(const std::vector<mna::Transistor>& geometries)
{
    std::vector<std::string> names{"v(gate)"};
    if (has_polarity(geometries, 1))
        names.push_back("v(bodyn)");
    if (has_polarity(geometries, -1))
        names.push_back("v(bodyp)");
    for (size_t i = 0; i < geometries.size(); ++i) {
        std::string index = std::to_string(static_cast<int>(i) + 1);
        std::string device = device_name(static_cast<int>(i) + 1, geometries[i]);
        for (const char* terminal : {"d", "g", "s", "b"})
            names.push_back("i(v" + std::string(terminal) + index + ")");
        for (const char* charge : {"qg", "qd", "qb"})
            names.push_back(device + "[" + charge + "]");
    }
    return names;
}

std::vector<std::string> junction_vectors(const std::vector<mna::Transistor>& geometries, int polarity)
{
    std::vector<std::string> names{"v(drain)", "v(gate)"};
    for (size_t i = 0; i < geometries.size(); ++i) {
        if (geometries[i].polarity != polarity)
            continue;
        std::string device = device_name(static_cast<int>(i) + 1, geometries[i]);
        names.push_back(device + "[capbd]");
        names.push_back(device + "[capbs]");
    }
    return names;
}

std::vector<std::string> overlap_vectors(const std::vector<mna::Transistor>& geometries, int polarity)
{
    std::vector<std::string> names{"v(drain)", polarity == 1 ? "v(bodyn)" : "v(bodyp)"};
    for (size_t i = 0; i < geometries.size(); ++i) {
        if (geometries[i].polarity != polarity)
            continue;
        std::string device = device_name(static_cast<int>(i) + 1, geometries[i]);
        for (const char* capacitance : {"[cgso]", "[cgdo]", "[cgbo]"})
            names.push_back(device + capacitance);
    }
    return names;
}

std::string joined(const std::vector<std::string>& words)
{
    std::string text;
    for (const auto& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

std::string sweep_text(const std::string& source, const Axis& axis)
{
    return source + " " + number(axis.start) + " " + number(axis.end()) + " " + number(axis.step);
}

void check_geometries(const std::vector<mna::Transistor>& geometries)
{
    if (geometries.empty())
        throw std::invalid_argument("a device sweep needs at least one geometry");
    std::set<std::string> seen;
    for (const auto& geometry : geometries) {
        if (geometry.polarity != 1 && geometry.polarity != -1)
            throw std::invalid_argument(geometry.geometry() + ": polarity must be 1 or -1");
        if (geometry.family.empty())
            throw std::invalid_argument("a geometry without a family");
        if (!seen.insert(geometry.geometry()).second)
            throw std::invalid_argument(geometry.geometry() + " appears twice in one sweep");
    }
}

[[noreturn]] void fail(const std::filesystem::path& file, const std::string& message)
{
    throw std::runtime_error(file.string() + ": " + message);
}

struct PlotHeader {
    std::string name;
    std::string flags;
    long variables = -1;
    long points = -1;
    std::vector<std::string> names;
};

class RawFile {
public:
    explicit RawFile(const std::filesystem::path& path) : path_(path), in_(path, std::ios::binary)
    {
        if (!in_)
            fail(path_, "cannot open the raw file");
    }

    bool at_end()
    {
        return in_.peek() == std::char_traits<char>::eof();
    }

    PlotHeader header(int plot)
    {
        PlotHeader header;
        std::string where = "plot " + std::to_string(plot);
        for (std::string line;;) {
            if (!std::getline(in_, line))
                fail(path_, where + " ends inside its header");
            if (line.rfind("Plotname:", 0) == 0)
                header.name = trimmed(line.substr(9));
            else if (line.rfind("Flags:", 0) == 0)
                header.flags = trimmed(line.substr(6));
            else if (line.rfind("No. Variables:", 0) == 0)
                header.variables = count(line.substr(14), where);
            else if (line.rfind("No. Points:", 0) == 0)
                header.points = count(line.substr(11), where);
            else if (line.rfind("Values:", 0) == 0)
                fail(path_, where + " holds ascii values; the deck asks for binary");
            else if (line.rfind("Variables:", 0) == 0) {
                if (header.variables < 0)
                    fail(path_, where + " lists variables before their count");
                for (long i = 0; i < header.variables; ++i) {
                    if (!std::getline(in_, line))
                        fail(path_, where + " ends inside its variable list");
                    std::istringstream fields(line);
                    long index = -1;
                    std::string name;
                    if (!(fields >> index >> name) || index != i)
                        fail(path_, where + " has an unreadable variable line: " + line);
                    header.names.push_back(name);
                }
            } else if (line.rfind("Binary:", 0) == 0)
                break;
        }
        if (header.points < 0 || header.variables < 0 || static_cast<long>(header.names.size()) != header.variables)
            fail(path_, where + " header lacks its variable or point count");
        return header;
    }

    void point(std::vector<double>& values, int plot, long point)
    {
        in_.read(reinterpret_cast<char*>(values.data()), static_cast<std::streamsize>(values.size() * sizeof(double)));
        if (!in_)
            fail(path_, "plot " + std::to_string(plot) + " ends at point " + std::to_string(point) +
                            "; the raw file is short");
    }

private:
    static std::string trimmed(const std::string& text)
    {
        size_t first = text.find_first_not_of(" \t\r");
        size_t last = text.find_last_not_of(" \t\r");
        return first == std::string::npos ? "" : text.substr(first, last - first + 1);
    }

    long count(const std::string& text, const std::string& where)
    {
        std::istringstream fields(text);
        long value = -1;
        std::string rest;
        if (!(fields >> value) || fields >> rest || value < 0)
            fail(path_, where + " has an unreadable count: " + text);
        return value;
    }

    std::filesystem::path path_;
    std::ifstream in_;
};

class PlotReader {
public:
    PlotReader(RawFile& raw, const std::filesystem::path& path, int plot, const std::vector<std::string>& expected,
               long points)
        : path_(path), plot_(plot), names_(expected)
    {
        names_.insert(names_.begin(), "v(v-sweep)");
        PlotHeader header = raw.header(plot);
        if (header.name != "DC transfer characteristic")
            fail(path_, where() + " is '" + header.name + "', not a dc sweep");
        if (header.flags != "real")
            fail(path_, where() + " has flags '" + header.flags + "', not real");
        if (header.names != names_) {
            size_t first = 0;
            while (first < header.names.size() && first < names_.size() && header.names[first] == names_[first])
                ++first;
            std::string found = first < header.names.size() ? header.names[first] : "nothing";
            std::string asked = first < names_.size() ? names_[first] : "nothing";
            fail(path_, where() + " variable " + std::to_string(first) + " is " + found + ", the deck asked for " +
                            asked);
        }
        if (header.points != points)
            fail(path_, where() + " has " + std::to_string(header.points) + " points, the deck asked for " +
                            std::to_string(points));
        values_.resize(names_.size());
    }

    const std::vector<double>& next(RawFile& raw)
    {
        raw.point(values_, plot_, point_);
        for (size_t i = 0; i < values_.size(); ++i)
            if (!std::isfinite(values_[i]))
                fail(path_, where() + " point " + std::to_string(point_) + ": " + names_[i] + " is not finite");
        ++point_;
        return values_;
    }

    void expect_voltage(size_t variable, double value)
    {
        if (std::abs(values_[variable] - value) > voltage_tolerance)
            fail(path_, here() + ": " + names_[variable] + " is " + number(values_[variable]) +
                            " V where the grid has " + number(value) + " V");
    }

    // drain, gate, source and body current of device index of the sweep
    void expect_balance(const double* current, size_t index, const mna::Transistor& geometry) const
    {
        double sum = current[0] + current[1] + current[2] + current[3];
        double largest = std::max({std::abs(current[0]), std::abs(current[1]), std::abs(current[2]),
                                   std::abs(current[3])});
        if (std::abs(sum) > kcl_relative * largest + kcl_absolute)
            fail(path_, here() + ": the terminal currents of x" + std::to_string(index) + ", " + geometry.geometry() +
                            ", sum to " + number(sum) + " A");
    }

    double capacitance(size_t variable) const
    {
        double value = values_[variable];
        if (value < 0)
            fail(path_, here() + ": " + names_[variable] + " is " + number(value) + " F, below zero");
        return value;
    }

private:
    std::string where() const
    {
        return "plot " + std::to_string(plot_);
    }

    std::string here() const
    {
        return where() + " point " + std::to_string(point_ - 1);
    }

    std::filesystem::path path_;
    int plot_;
    std::vector<std::string> names_;
    std::vector<double> values_;
    long point_ = 0;
};

// charge from 0 V by the trapezoidal rule over the samples
std::vector<float> integrated(const std::vector<double>& capacitance, const Axis& axis)
{
    int zero = static_cast<int>(std::lround(-axis.start / axis.step));
    std::vector<double> charge(capacitance.size(), 0.0);
    for (int i = zero + 1; i < axis.count; ++i)
        charge[i] = charge[i - 1] + 0.5 * (capacitance[i - 1] + capacitance[i]) * axis.step;
    for (int i = zero - 1; i >= 0; --i)
        charge[i] = charge[i + 1] - 0.5 * (capacitance[i + 1] + capacitance[i]) * axis.step;
    return std::vector<float>(charge.begin(), charge.end());
}

std::string version_output()
{
    FILE* pipe = popen("ngspice --version 2>&1", "r");
    if (!pipe)
        throw std::runtime_error("cannot start ngspice --version");
    std::string output;
    char chunk[512];
    while (size_t size = std::fread(chunk, 1, sizeof chunk, pipe))
        output.append(chunk, size);
    int status = pclose(pipe);
    if (status != 0 && WIFEXITED(status) && WEXITSTATUS(status) == 127)
        throw std::runtime_error("ngspice is not on PATH");
    if (status != 0)
        throw std::runtime_error("ngspice --version failed:\n" + output);
    return output;
}

}

SweepAxes sweep_axes(double supply, const SweepGrid& grid)
{
    if (!(supply > 0) || !(grid.bias_step > 0) || !(grid.body_step > 0) || !(grid.junction_step > 0) ||
        !(grid.margin >= 0))
        throw std::invalid_argument("a sweep needs a positive supply and steps and a margin of at least 0 V");

    SweepAxes axes;
    int bias = steps_covering(supply + grid.margin, grid.bias_step);
    axes.gate = Axis{-bias * grid.bias_step, grid.bias_step, 2 * bias + 1};
    axes.drain = axes.gate;

    int below = steps_covering(supply + grid.margin, grid.body_step);
    int above = steps_covering(grid.margin, grid.body_step);
    axes.n_body = Axis{-below * grid.body_step, grid.body_step, below + above + 1};
    axes.p_body = Axis{-above * grid.body_step, grid.body_step, below + above + 1};

    // a junction whose body sits at its rail is reverse biased by up to the
    // supply plus twice the margin, and forward biased by up to the margin;
    // a gate overlap sees the same span either way
    double reach = supply + 2 * grid.margin;
    axes.n_junction = axis_between(-reach, grid.margin, grid.junction_step);
    axes.p_junction = axis_between(-grid.margin, reach, grid.junction_step);
    axes.overlap = axis_between(-reach, reach, grid.junction_step);
    return axes;
}

std::string sweep_deck(const kit::Pdk& pdk, const kit::Corner& corner, const std::vector<mna::Transistor>& geometries,
                       const SweepGrid& grid)
{
    check_geometries(geometries);
    SweepAxes axes = sweep_axes(corner.supply, grid);
    bool n_channel = has_polarity(geometries, 1);
    bool p_channel = has_polarity(geometries, -1);

    std::ostringstream deck;
    deck << "windowfit device sweep, section " << corner.section << ", supply " << number(corner.supply) << " V, "
         << number(corner.temperature) << " C\n";
    deck << ".lib \"" << pdk.model_library().string() << "\" " << corner.section << "\n";
    deck << ".temp " << number(corner.temperature) << "\n";

    // a thousand times tighter than ngspice's defaults so every grid value
    // carries six digits; gmin keeps its default so the junction leakage is
    // what ngspice's own runs of the same netlist see
    deck << ".option reltol=1e-6 abstol=1e-15 vntol=1e-9\n";

    deck << "vgate gate 0 0\n";
    deck << "vdrain drain 0 0\n";
    if (n_channel)
        deck << "vbodyn bodyn 0 0\n";
    if (p_channel)
        deck << "vbodyp bodyp 0 0\n";

    // each source runs from the shared node to the device terminal, so its
    // ngspice current is the current into that terminal
    for (size_t i = 0; i < geometries.size(); ++i) {
        const auto& geometry = geometries[i];
        std::string index = std::to_string(static_cast<int>(i) + 1);
        std::string body = geometry.polarity == 1 ? "bodyn" : "bodyp";
        deck << "vd" << index << " drain d" << index << " 0\n";
        deck << "vg" << index << " gate g" << index << " 0\n";
        deck << "vs" << index << " 0 s" << index << " 0\n";
        deck << "vb" << index << " " << body << " b" << index << " 0\n";
        deck << "x" << index << " d" << index << " g" << index << " s" << index << " b" << index << " "
             << geometry.family;
        for (const auto& [name, value] : geometry.parameters)
            deck << " " << name << "=" << number(value);
        deck << "\n";
    }

    std::vector<std::string> bias = bias_vectors(geometries);
    deck << ".control\n";
    deck << "save v(drain) " << joined(bias);
    for (size_t i = 0; i < geometries.size(); ++i) {
        std::string device = device_name(static_cast<int>(i) + 1, geometries[i]);
        deck << " " << device << "[capbd] " << device << "[capbs] " << device << "[cgso] " << device << "[cgdo] "
             << device << "[cgbo]";
    }
    deck << "\n";
    deck << "set filetype=binary\n";
    deck << "set appendwrite\n";

    // one loop over the n-channel body values, the p-channel body at the
    // negated value, so the models load once
    deck << "foreach body";
    for (int k = 0; k < axes.n_body.count; ++k)
        deck << " " << number(axes.n_body.at(k));
    deck << "\n";
    if (n_channel)
        deck << "alter vbodyn dc = $body\n";
    if (p_channel) {
        deck << "let pbody = -1 * $body\n";
        deck << "alter vbodyp dc = $&pbody\n";
    }
    deck << "dc " << sweep_text("vdrain", axes.drain) << " " << sweep_text("vgate", axes.gate) << "\n";
    deck << "write " << sweep_raw_name << " " << joined(bias) << "\n";

    // each plot is dropped once written, so ngspice holds one at a time
    deck << "destroy all\n";
    deck << "end\n";

    // one-dimensional sweeps, each written and dropped at once
    auto sweep_alone = [&](const std::string& source, const Axis& axis, const std::vector<std::string>& vectors) {
        deck << "dc " << sweep_text(source, axis) << "\n";
        deck << "write " << sweep_raw_name << " " << joined(vectors) << "\n";
        deck << "destroy all\n";
    };

    deck << "alter vdrain dc = 0\n";
    deck << "alter vgate dc = 0\n";
    if (n_channel)
        sweep_alone("vbodyn", axes.n_junction, junction_vectors(geometries, 1));
    if (p_channel)
        sweep_alone("vbodyp", axes.p_junction, junction_vectors(geometries, -1));

    // overlap capacitances against the gate alone
    if (n_channel)
        deck << "alter vbodyn dc = 0\n";
    if (p_channel)
        deck << "alter vbodyp dc = 0\n";
    if (n_channel)
        sweep_alone("vgate", axes.overlap, overlap_vectors(geometries, 1));
    if (p_channel)
        sweep_alone("vgate", axes.overlap, overlap_vectors(geometries, -1));
    deck << "quit\n";
    deck << ".endc\n";
    deck << ".end\n";
    return deck.str();
}

std::vector<Table> read_sweep(const std::filesystem::path& raw_file, const std::vector<mna::Transistor>& geometries,
                              const SweepAxes& axes)
{
    check_geometries(geometries);
    bool n_channel = has_polarity(geometries, 1);
    bool p_channel = has_polarity(geometries, -1);
    int body_count = axes.n_body.count;
    if (axes.p_body.count != body_count)
        throw std::invalid_argument("the n-channel and p-channel body axes differ in length");
    int plot_count = body_count + 2 * ((n_channel ? 1 : 0) + (p_channel ? 1 : 0));

    std::vector<Table> tables(geometries.size());
    size_t bias_size = static_cast<size_t>(body_count) * axes.gate.count * axes.drain.count;
    for (size_t i = 0; i < geometries.size(); ++i) {
        Table& table = tables[i];
        table.geometry = geometries[i].geometry();
        table.polarity = geometries[i].polarity;
        table.vbs = table.polarity == 1 ? axes.n_body : axes.p_body;
        table.vgs = axes.gate;
        table.vds = axes.drain;
        table.junction = table.polarity == 1 ? axes.n_junction : axes.p_junction;
        table.overlap = axes.overlap;
        for (auto& values : table.values)
            values.assign(bias_size, 0.0f);
    }

    RawFile raw(raw_file);
    int plot = 0;
    auto next_plot = [&]() {
        if (raw.at_end())
            fail(raw_file, "has " + std::to_string(plot) + " plots, the deck asked for " + std::to_string(plot_count));
        return ++plot;
    };

    // bias plots, one per body value, drain fastest within
    std::vector<std::string> bias = bias_vectors(geometries);
    size_t first_device = 2 + (n_channel ? 1 : 0) + (p_channel ? 1 : 0);
    for (int k = 0; k < body_count; ++k) {
        PlotReader reader(raw, raw_file, next_plot(), bias, static_cast<long>(axes.gate.count) * axes.drain.count);
        for (int g = 0; g < axes.gate.count; ++g) {
            for (int d = 0; d < axes.drain.count; ++d) {
                const std::vector<double>& values = reader.next(raw);
                reader.expect_voltage(0, axes.drain.at(d));
                reader.expect_voltage(1, axes.gate.at(g));
                size_t body_variable = 2;
                if (n_channel)
                    reader.expect_voltage(body_variable++, axes.n_body.at(k));
                if (p_channel)
                    reader.expect_voltage(body_variable++, axes.p_body.at(body_count - 1 - k));

                for (size_t i = 0; i < geometries.size(); ++i) {
                    const double* device = &values[first_device + 7 * i];
                    reader.expect_balance(device, i + 1, geometries[i]);
                    Table& table = tables[i];
                    int body_index = table.polarity == 1 ? k : body_count - 1 - k;
                    size_t at = (static_cast<size_t>(body_index) * axes.gate.count + g) * axes.drain.count + d;
                    table.values[drain_current][at] = static_cast<float>(device[0]);
                    table.values[gate_current][at] = static_cast<float>(device[1]);
                    table.values[body_current][at] = static_cast<float>(device[3]);

                    // ngspice gives p-channel charges the n-channel sign
                    double turn = table.polarity;
                    table.values[gate_charge][at] = static_cast<float>(turn * device[4]);
                    table.values[drain_charge][at] = static_cast<float>(turn * device[5]);
                    table.values[body_charge][at] = static_cast<float>(turn * device[6]);
                }
            }
        }
    }

    // junction plots, n-channel then p-channel
    for (int polarity : {1, -1}) {
        if (!has_polarity(geometries, polarity))
            continue;
        const Axis& junction = polarity == 1 ? axes.n_junction : axes.p_junction;
        PlotReader reader(raw, raw_file, next_plot(), junction_vectors(geometries, polarity), junction.count);

        std::vector<size_t> members;
        for (size_t i = 0; i < geometries.size(); ++i)
            if (geometries[i].polarity == polarity)
                members.push_back(i);
        std::vector<std::vector<double>> drain_side(members.size(), std::vector<double>(junction.count));
        std::vector<std::vector<double>> source_side = drain_side;
        for (int j = 0; j < junction.count; ++j) {
            reader.next(raw);
            reader.expect_voltage(0, junction.at(j));
            reader.expect_voltage(1, 0.0);
            reader.expect_voltage(2, 0.0);
            for (size_t m = 0; m < members.size(); ++m) {
                drain_side[m][j] = reader.capacitance(3 + 2 * m);
                source_side[m][j] = reader.capacitance(4 + 2 * m);
            }
        }
        for (size_t m = 0; m < members.size(); ++m) {
            tables[members[m]].drain_junction_charge = integrated(drain_side[m], junction);
            tables[members[m]].source_junction_charge = integrated(source_side[m], junction);
        }
    }

    // overlap plots, n-channel then p-channel
    for (int polarity : {1, -1}) {
        if (!has_polarity(geometries, polarity))
            continue;
        const Axis& gate = axes.overlap;
        PlotReader reader(raw, raw_file, next_plot(), overlap_vectors(geometries, polarity), gate.count);

        std::vector<size_t> members;
        for (size_t i = 0; i < geometries.size(); ++i)
            if (geometries[i].polarity == polarity)
                members.push_back(i);
        std::vector<std::array<std::vector<double>, 3>> sides(members.size());
        for (auto& side : sides)
            for (auto& values : side)
                values.assign(static_cast<size_t>(gate.count), 0.0);
        for (int j = 0; j < gate.count; ++j) {
            reader.next(raw);
            reader.expect_voltage(0, gate.at(j));
            reader.expect_voltage(1, 0.0);
            reader.expect_voltage(2, 0.0);
            for (size_t m = 0; m < members.size(); ++m)
                for (size_t c = 0; c < 3; ++c)
                    sides[m][c][static_cast<size_t>(j)] = reader.capacitance(3 + 3 * m + c);
        }
        for (size_t m = 0; m < members.size(); ++m) {
            tables[members[m]].gate_source_overlap = integrated(sides[m][0], gate);
            tables[members[m]].gate_drain_overlap = integrated(sides[m][1], gate);
            tables[members[m]].gate_body_overlap = integrated(sides[m][2], gate);
        }
    }

    if (!raw.at_end())
        fail(raw_file, "holds more than the " + std::to_string(plot) + " plots the deck asked for");
    return tables;
}

std::vector<Table> run_sweep(const kit::Pdk& pdk, const kit::Corner& corner,
                             const std::vector<mna::Transistor>& geometries, const std::filesystem::path& run_folder,
                             const SweepGrid& grid)
{
    std::string deck = sweep_deck(pdk, corner, geometries, grid);
    std::filesystem::path log = ngspice::run_batch(deck, run_folder);
    std::filesystem::path raw = run_folder / sweep_raw_name;
    if (!std::filesystem::exists(raw))
        throw std::runtime_error(log.string() + ": ngspice wrote no " + raw.string());

    std::vector<Table> tables;
    try {
        tables = read_sweep(raw, geometries, sweep_axes(corner.supply, grid));
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(std::string(error.what()) + " (ngspice log " + log.string() + ")");
    }
    std::filesystem::remove(raw);
    return tables;
}

std::string ngspice_version()
{
    std::istringstream lines(version_output());
    for (std::string line; std::getline(lines, line);) {
        size_t at = line.find("ngspice-");
        if (at != std::string::npos && at + 8 < line.size() && std::isdigit(static_cast<unsigned char>(line[at + 8]))) {
            while (!line.empty() && (line.back() == '\r' || line.back() == ' '))
                line.pop_back();
            return line;
        }
    }
    throw std::runtime_error("ngspice --version printed no ngspice-NN line");
}

}
