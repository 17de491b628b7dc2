#include "extract/path_deck.h"

#include "spice/reader.h"
#include "spice/template.h"

#include <cmath>
#include <cstdio>
#include <sstream>

namespace windowfit::extract {

namespace {

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

std::string volts(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string node_name(const Graph& graph, int node)
{
    return node == 0 ? std::string("0") : graph.circuit().node_name(node);
}

std::string transistor_card(const Graph& graph, int element_index, double multiplier,
                            const std::map<int, std::string>& rename)
{
    const mna::Element& element = graph.circuit().elements()[static_cast<size_t>(element_index)];
    std::string local = element.name.substr(element.name.find_last_of('.') + 1);
    if (local.empty() || local[0] != 'x')
        throw ExtractionError("transistor " + element.name + " comes from an M card, which a path deck cannot carry");
    const mna::Transistor& device = graph.circuit().transistors[static_cast<size_t>(element.model)];
    auto name_of = [&](int node) {
        auto found = rename.find(node);
        return found != rename.end() ? found->second : node_name(graph, node);
    };
    std::ostringstream card;
    card << element.name << " " << name_of(element.p) << " " << name_of(element.q)
         << " " << name_of(element.c) << " " << name_of(element.d) << " " << device.family;
    for (const auto& [parameter, value] : device.parameters)
        card << " " << parameter << "=" << number(value);
    card << " m=" << number(device.multiplier * multiplier);
    return card.str();
}

}

std::map<int, std::string> local_names(const Graph& graph, int cell)
{
    const spice::Instance& instance = graph.instance_of(cell);
    const auto& ports = graph.port_names(cell);
    std::map<int, std::string> names;
    for (size_t port = 0; port < ports.size(); ++port)
        names.emplace(instance.port_nodes[port], ports[port]);
    std::string prefix = instance.name + ".";
    for (int transistor : graph.cell(cell).transistors) {
        const mna::Element& element = graph.circuit().elements()[static_cast<size_t>(transistor)];
        for (int node : {element.p, element.q, element.c, element.d}) {
            if (names.count(node))
                continue;
            const std::string& name = graph.circuit().node_name(node);
            if (name.compare(0, prefix.size(), prefix) != 0)
                throw ExtractionError("node " + name + " of " + instance.name + " is neither a port nor inside it");
            names.emplace(node, name.substr(prefix.size()));
        }
    }
    return names;
}

CaptureStates capture_states(const Graph& graph, int cell, const CaptureCell& capture, double supply,
                             const device::TableSet& tables)
{
    std::map<int, std::string> names = local_names(graph, cell);
    names[0] = "0";
    CaptureStates states;
    for (bool high : {false, true}) {
        std::ostringstream text;
        text << "capture cell " << graph.subcircuit_of(cell) << " holding " << (high ? 1 : 0) << "\n";
        for (int transistor : graph.cell(cell).transistors)
            text << transistor_card(graph, transistor, 1, names) << "\n";
        int supply_node = -1;
        const auto& ports = graph.port_names(cell);
        for (size_t port = 0; port < ports.size(); ++port)
            if (graph.instance_of(cell).port_nodes[port] == graph.supply())
                supply_node = graph.instance_of(cell).port_nodes[port];
        if (supply_node < 0)
            throw ExtractionError("capture cell " + graph.instance_of(cell).name + " has no supply port");
        text << "vsupply " << names.at(supply_node) << " 0 " << volts(supply) << "\n";
        text << "vdata " << capture.data << " 0 " << volts(high ? supply : 0) << "\n";
        text << "vclock " << capture.clock << " 0 0\n";
        text << ".ic v(" << capture.output << ")=" << volts(high ? supply : 0) << "\n";
        text << ".end\n";
        spice::Deck deck = spice::read_spice_text(text.str(), "capture cell state");

        tran::DeviceTables devices;
        for (const auto& transistor : deck.circuit.transistors) {
            auto found = tables.tables.find(transistor.geometry());
            if (found == tables.tables.end())
                throw ExtractionError("no device table for " + transistor.geometry());
            devices.push_back(&found->second);
        }
        tran::Settings settings = tran::settings_for(deck);
        tran::Transient transient(deck.circuit, settings, {1e-12, 1e-9}, devices);
        transient.start(deck.initial_conditions);
        auto& target = high ? states.high : states.low;
        for (const auto& [node, name] : names) {
            if (node == 0)
                continue;
            int local = deck.circuit.find_node(name);
            target[name] = local > 0 ? transient.solution()[static_cast<size_t>(local - 1)] : 0;
        }
    }
    return states;
}

std::string path_deck(const std::string& template_file, const PathDeck& deck, const Graph& graph,
                      const CapturePath& path, const Cut& cut, const CaptureCell& capture,
                      const CaptureStates& states, const Stimulus& stimulus)
{
    const double supply = deck.supply;
    const liberty::Thresholds& thresholds = stimulus.thresholds;
    auto node = [&](int index) { return node_name(graph, index); };
    std::map<std::string, std::string> values;
    values["macro"] = deck.macro;
    values["class"] = deck.class_name;
    values["corner"] = deck.corner;
    values["background"] = deck.background;
    std::string pins;
    for (const auto& pin : deck.pins)
        pins += (pins.empty() ? "" : " ") + pin;
    values["pins"] = pins;
    values["capture"] = graph.instance_of(path.capture).name + " (" + capture.subcircuit + ")";
    values["clock_pin"] = node(path.clock_pin_node);
    values["clock_driver"] = clock_driver_text(graph, path);
    values["clock_net"] = node(path.clock_node);
    values["transistors_as_cut"] = std::to_string(cut.transistors_as_cut);
    values["transistors"] = std::to_string(cut.transistors);
    values["supply_node"] = node(graph.supply());
    values["supply"] = volts(supply);
    values["pin"] = node(path.pin_node);
    values["output"] = node(path.output_node);

    // cut
    std::ostringstream devices;
    for (int cell : cut.cells) {
        int count = cut.multiplier.count(cell) ? cut.multiplier.at(cell) : 1;
        devices << "* " << graph.instance_of(cell).name << " (" << graph.subcircuit_of(cell) << ")";
        if (count > 1)
            devices << ", standing for " << count << " identical loads";
        devices << "\n";
        for (int transistor : graph.cell(cell).transistors)
            devices << transistor_card(graph, transistor, count, {}) << "\n";
    }
    values["devices"] = devices.str();

    std::ostringstream held;
    int serial = 0;
    for (const auto& input : cut.held)
        held << "vheld" << ++serial << " " << node(input.node) << " 0 " << volts(input.high ? supply : 0)
             << "\n";
    values["held"] = held.str();

    std::ostringstream loads;
    serial = 0;
    for (const auto& load : cut.loads)
        loads << "cload" << ++serial << " " << node(load.node) << " 0 " << number(load.farads) << "\n";
    values["loads"] = loads.str();

    // stimulus ramps span the full swing
    auto full_swing = [&](bool rise) {
        double share = rise ? thresholds.slew_upper_rise - thresholds.slew_lower_rise
                            : thresholds.slew_upper_fall - thresholds.slew_lower_fall;
        return stimulus.transition * thresholds.slew_derate / (share / 100);
    };
    double rise = full_swing(true), fall = full_swing(false);
    double data_edge = 100e-12, clock_edge = 500e-12, period = stimulus.period;
    double falling = clock_edge + period / 2, second = clock_edge + period;
    if (!(rise < period / 4) || !(fall < period / 4))
        throw std::invalid_argument("the clock period is too short for the transition");
    auto wave = [&](std::vector<std::pair<double, double>> points) {
        std::string text;
        for (const auto& [time, level] : points)
            text += (text.empty() ? "" : " ") + number(time) + " " + volts(level);
        return text;
    };
    values["clock_wave"] = wave({{0, 0}, {clock_edge, 0}, {clock_edge + rise, supply}, {falling, supply},
                                 {falling + fall, 0}, {second, 0}, {second + rise, supply}});
    values["data_wave"] = wave({{0, 0}, {data_edge, 0}, {data_edge + rise, supply}, {falling, supply},
                                {falling + fall, 0}});

    // every flip-flop starts in its state; the path's own holds low
    std::ostringstream initial;
    for (int cell : cut.flip_flops) {
        bool high = cell == path.capture ? false : deck.pattern;
        const auto& voltages = high ? states.high : states.low;
        std::vector<int> drivers;
        for (const auto& [index, local] : local_names(graph, cell)) {
            if (graph.rail(index) || std::find(cut.source_nodes.begin(), cut.source_nodes.end(), index) !=
                                         cut.source_nodes.end())
                continue;
            bool own = true;
            for (int transistor : graph.channels_on(index))
                own = own && graph.cell_of(transistor) == cell;
            bool held_here = false;
            for (const auto& input : cut.held)
                held_here = held_here || input.node == index;
            if (!own || held_here || graph.channels_on(index).empty())
                continue;
            auto found = voltages.find(local);
            if (found == voltages.end())
                throw ExtractionError("no state of node " + local + " of " + capture.subcircuit);
            initial << ".ic v(" << node(index) << ")=" << volts(found->second) << "\n";
        }
    }
    values["initial"] = initial.str();

    values["step"] = number(stimulus.step);
    values["stop"] = number(second + period / 2);
    values["clock_rise"] = volts(supply * thresholds.input_rise / 100);
    values["clock_fall"] = volts(supply * thresholds.input_fall / 100);
    values["output_rise"] = volts(supply * thresholds.output_rise / 100);
    values["output_fall"] = volts(supply * thresholds.output_fall / 100);
    values["slew_low_rise"] = volts(supply * thresholds.slew_lower_rise / 100);
    values["slew_high_rise"] = volts(supply * thresholds.slew_upper_rise / 100);
    values["slew_low_fall"] = volts(supply * thresholds.slew_lower_fall / 100);
    values["slew_high_fall"] = volts(supply * thresholds.slew_upper_fall / 100);
    return spice::fill_template(template_file, values);
}

}
