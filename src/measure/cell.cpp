#include "measure/cell.h"

#include "mna/solve.h"
#include "tran/measure.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace windowfit::measure {

namespace {

std::string lower(std::string text)
{
    for (char& letter : text)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

// the port list of the cell's .subckt line, continuation lines included
std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell)
{
    std::ifstream in(netlist);
    if (!in)
        throw CellError(netlist + ": cannot open the cell netlist");
    std::vector<std::string> ports;
    bool inside = false;
    for (std::string line; std::getline(in, line);) {
        std::istringstream fields(line);
        std::string first;
        fields >> first;
        if (!inside) {
            std::string name;
            if (lower(first) != ".subckt" || !(fields >> name) || lower(name) != lower(cell))
                continue;
            inside = true;
        } else if (first != "+") {
            break;
        }
        for (std::string port; fields >> port;)
            ports.push_back(port);
    }
    if (!inside)
        throw CellError(netlist + ": no .subckt " + cell);
    return ports;
}

bool is_supply(const std::string& port)
{
    return port == "VPWR" || port == "VPB";
}

bool is_ground(const std::string& port)
{
    return port == "VGND" || port == "VNB";
}

double first_crossing(const tran::Result& result, int node, double level, spice::Edge edge, double start)
{
    auto time = tran::crossing_time(result.times, result.node_voltage(node), level, edge, 1, start);
    return time ? *time : NAN;
}

}

double full_swing_ramp(double transition, bool rise, const Levels& levels)
{
    double span = rise ? levels.upper_rise - levels.lower_rise : levels.upper_fall - levels.lower_fall;
    if (!(span > 0) || !(transition > 0))
        throw CellError("an input ramp needs a positive transition and slew thresholds in order");
    return transition * levels.derate / span;
}

CellBench::CellBench(const std::string& netlist, const std::string& cell, double supply, const Levels& levels,
                     const std::vector<std::string>& inputs, const std::vector<std::string>& outputs)
    : netlist_(netlist), cell_(cell), supply_(supply), levels_(levels), inputs_(inputs), outputs_(outputs)
{
    ports_ = subckt_ports(netlist, cell);

    // every input is a pwl source of four points, its levels and times set by each run
    std::ostringstream text;
    text << cell << " bench\n";
    text << ".include " << netlist << "\n";
    text << "vdd vpwr 0 " << number(supply) << "\n";
    for (const auto& input : inputs_)
        text << "v_" << lower(input) << " " << lower(input) << " 0 pwl(0 0 1p 0 2p 0 3p 0)\n";
    text << "x1";
    for (const auto& port : ports_) {
        bool input = std::find(inputs_.begin(), inputs_.end(), port) != inputs_.end();
        bool output = std::find(outputs_.begin(), outputs_.end(), port) != outputs_.end();
        if (is_supply(port))
            text << " vpwr";
        else if (is_ground(port))
            text << " 0";
        else if (input || output)
            text << " " << lower(port);
        else
            throw CellError(cell + ": port " + port + " is neither a pin of the configuration nor a supply");
    }
    text << " " << cell << "\n";
    for (const auto& output : outputs_)
        text << "c_" << lower(output) << " " << lower(output) << " 0 1f\n";
    text << ".tran 1p 10p\n.end\n";
    deck_ = spice::read_spice_text(text.str(), cell + " bench");

    const auto& elements = deck_.circuit.elements();
    for (size_t index = 0; index < elements.size(); ++index) {
        for (const auto& input : inputs_)
            if (elements[index].name == "v_" + lower(input)) {
                sources_[input] = static_cast<int>(index);
                waveforms_[input] = elements[index].waveform;
            }
        if (!outputs_.empty() && elements[index].name == "c_" + lower(outputs_.front()))
            load_ = static_cast<int>(index);
    }
}

CellBench::Run CellBench::simulate(const ArcSetup& arc, bool input_rise, double transition, double load, double stop,
                                   double step, const tran::DeviceTables& tables) const
{
    Run run;
    run.edge = edge_start;
    run.ramp = full_swing_ramp(transition, input_rise, levels_);

    spice::Deck deck = deck_;
    for (const auto& input : inputs_) {
        auto& parameters = deck.circuit.waveforms.at(static_cast<size_t>(waveforms_.at(input))).parameters;
        double from, to;
        if (input == arc.input) {
            from = input_rise ? 0.0 : supply_;
            to = input_rise ? supply_ : 0.0;
        } else {
            auto level = arc.side.find(input);
            if (level == arc.side.end())
                throw CellError(cell_ + ": input " + input + " has no level for the arc from " + arc.input);
            from = to = level->second ? supply_ : 0.0;
        }
        parameters = {0.0, from, run.edge, from, run.edge + run.ramp, to, stop, to};
    }
    if (load_ < 0)
        throw CellError(cell_ + ": the bench has no load");
    // the load in whole attofarads, as an exact fraction
    deck.circuit.set_value(load_, mna::Rational(std::llround(load * 1e18), 1000000000000000000LL));

    if (arc.clocked) {
        bool data = arc.side.at(arc.data);
        for (const auto& [node, high_when_output_high] : slave_nodes) {
            int index = deck.circuit.find_node(node);
            if (index <= 0)
                throw CellError(cell_ + ": no node " + node + " for the flip-flop's starting state");
            bool high = high_when_output_high == !data;
            deck.initial_conditions.push_back({index, high ? supply_ : 0.0, 0});
        }
    }

    deck.tran = spice::TranCard{step, stop, 0, std::nullopt, 0};
    tran::Settings settings = tran::settings_for(deck);
    run.result = tran::run_transient(deck, settings, tables);
    if (run.result.statistics.outside_points > 0)
        throw CellError(cell_ + ": " + std::to_string(run.result.statistics.outside_points) +
                        " points outside the device tables from " + arc.input + " at " + number(transition) + " s, " +
                        number(load) + " F");
    return run;
}

PointResult CellBench::point(const ArcSetup& arc, bool input_rise, double transition, double load,
                             const tran::DeviceTables& tables) const
{
    int output = deck_.circuit.find_node(lower(arc.output));
    if (output <= 0)
        throw CellError(cell_ + ": no output node " + arc.output);

    // the output's direction follows from where it starts
    auto settled_after = [&](const Run& run, bool& output_rise, double& last) {
        double first = run.result.node_voltage(output).front() / supply_;
        output_rise = first < 0.5;
        spice::Edge edge = output_rise ? spice::Edge::rise : spice::Edge::fall;
        double final_level = output_rise ? std::max(levels_.upper_rise, levels_.output_rise)
                                         : std::min(levels_.lower_fall, levels_.output_fall);
        last = first_crossing(run.result, output, final_level * supply_, edge, run.edge);
        return std::isfinite(last);
    };

    // find how long the run must be with the long step, then measure
    double ramp = full_swing_ramp(transition, input_rise, levels_);
    double window = 2e-9 + 4 * ramp;
    bool output_rise = false;
    double last = NAN;
    Run search;
    for (int tries = 0;; ++tries) {
        search = simulate(arc, input_rise, transition, load, edge_start + ramp + window, search_step, tables);
        if (settled_after(search, output_rise, last))
            break;
        if (tries == 5)
            throw CellError(cell_ + ": output " + arc.output + " does not switch within " +
                            number(edge_start + ramp + window) + " s of an edge on " + arc.input);
        window *= 4;
    }
    double stop = last + std::max(0.25 * (last - edge_start), 50e-12);

    // slow outputs are measured with a longer step, a two-hundredth of the
    // output's swing, up to ten times the measuring step; the input ramp's
    // corners are breakpoints, so a fast input needs no shorter one
    double first_level = output_rise ? std::min(levels_.lower_rise, levels_.output_rise)
                                     : std::max(levels_.upper_fall, levels_.output_fall);
    double first = first_crossing(search.result, output, first_level * supply_,
                                  output_rise ? spice::Edge::rise : spice::Edge::fall, search.edge);
    double step = measure_step;
    if (std::isfinite(first))
        step = std::clamp((last - first) / 200, measure_step, 10 * measure_step);
    Run run = simulate(arc, input_rise, transition, load, stop, step, tables);

    int input = deck_.circuit.find_node(lower(arc.input));
    double input_level = (input_rise ? levels_.input_rise : levels_.input_fall) * supply_;
    double input_time = first_crossing(run.result, input, input_level, input_rise ? spice::Edge::rise : spice::Edge::fall,
                                       0);
    spice::Edge edge = output_rise ? spice::Edge::rise : spice::Edge::fall;
    double output_level = (output_rise ? levels_.output_rise : levels_.output_fall) * supply_;
    double output_time = first_crossing(run.result, output, output_level, edge, run.edge);
    double lower_time = first_crossing(run.result, output, (output_rise ? levels_.lower_rise : levels_.lower_fall) * supply_,
                                       edge, run.edge);
    double upper_time = first_crossing(run.result, output, (output_rise ? levels_.upper_rise : levels_.upper_fall) * supply_,
                                       edge, run.edge);
    if (!std::isfinite(input_time) || !std::isfinite(output_time) || !std::isfinite(lower_time) ||
        !std::isfinite(upper_time))
        throw CellError(cell_ + ": output " + arc.output + " does not cross its thresholds after an edge on " +
                        arc.input);

    PointResult result;
    result.delay = output_time - input_time;
    result.transition = std::abs(upper_time - lower_time) / levels_.derate;
    result.points = run.result.statistics.accepted;
    result.stop = stop;
    return result;
}

double CellBench::pin_capacitance(const std::string& input, bool rise, double transition,
                                  const std::map<std::string, bool>& side, const tran::DeviceTables& tables) const
{
    ArcSetup arc;
    arc.input = input;
    arc.side = side;
    double ramp = full_swing_ramp(transition, rise, levels_);
    double stop = edge_start + ramp + std::max(4 * ramp, 200e-12);
    Run run = simulate(arc, rise, transition, 0.0, stop, measure_step, tables);

    // charge out of the source's positive node over the whole run
    const mna::Circuit& circuit = deck_.circuit;
    int unknown = circuit.node_count() - 1 + circuit.branch_index(sources_.at(input));
    const auto& times = run.result.times;
    double charge = 0;
    for (size_t point = 1; point < times.size(); ++point)
        charge -= 0.5 * (run.result.values[point][static_cast<size_t>(unknown)] +
                         run.result.values[point - 1][static_cast<size_t>(unknown)]) *
                  (times[point] - times[point - 1]);
    return std::abs(charge) / supply_;
}

}
