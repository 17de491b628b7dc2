#include "extract/classes.h"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>

namespace windowfit::extract {

namespace {

bool is_capture(const Graph& graph, int cell, const CaptureCell& capture)
{
    return cell >= 0 && graph.subcircuit_of(cell) == capture.subcircuit;
}

int required_port(const Graph& graph, int cell, const std::string& port)
{
    int node = graph.port_node(cell, port);
    if (node < 0)
        throw ExtractionError("capture cell " + graph.instance_of(cell).name + " (" + graph.subcircuit_of(cell) +
                              ") has no port " + port);
    return node;
}

// the cells gated by a node other than one cell, each as subcircuit(port)
// with its devices, sorted
std::vector<std::string> loads_of(const Graph& graph, int node, int except, bool with_devices)
{
    std::vector<std::string> loads;
    for (int cell : graph.cells_gated_by(node)) {
        if (cell == except)
            continue;
        std::string entry = cell < 0 ? std::string("top level") : graph.subcircuit_of(cell);
        std::string ports;
        if (cell >= 0) {
            const auto& names = graph.port_names(cell);
            const auto& nodes = graph.instance_of(cell).port_nodes;
            for (size_t port = 0; port < nodes.size(); ++port)
                if (nodes[port] == node)
                    ports += (ports.empty() ? "" : ",") + names[port];
        }
        entry += "(" + ports + ")";
        if (with_devices && cell >= 0)
            entry += " " + graph.devices_of(cell);
        loads.push_back(entry);
    }
    for (int cell : graph.cells_driving(node)) {
        if (cell != except)
            loads.push_back("channel of " + (cell < 0 ? std::string("top level") : graph.subcircuit_of(cell)));
    }
    std::sort(loads.begin(), loads.end());
    return loads;
}

}

std::pair<std::string, int> bus_bit(const std::string& pin)
{
    auto open = pin.find('[');
    if (open == std::string::npos || pin.back() != ']' || open + 2 > pin.size() - 1)
        return {pin, -1};
    std::string digits = pin.substr(open + 1, pin.size() - open - 2);
    if (digits.empty() || digits.size() > 6 || !std::all_of(digits.begin(), digits.end(), ::isdigit))
        return {pin, -1};
    return {pin.substr(0, open), std::stoi(digits)};
}

CapturePath capture_path(const Graph& graph, const std::string& pin, const CaptureCell& capture,
                         const std::vector<ClockPin>& clocks)
{
    CapturePath path;
    path.pin = pin;
    path.pin_node = graph.circuit().find_node(pin);
    if (path.pin_node <= 0)
        throw ExtractionError("pin " + pin + ": no such port of the macro");

    // the pin's net reaches one capture cell, on its data port, and nothing else
    std::vector<int> loads = graph.cells_gated_by(path.pin_node);
    std::vector<int> captures;
    for (int cell : loads) {
        if (!is_capture(graph, cell, capture)) {
            std::string where = cell < 0 ? std::string("a transistor at the top level")
                                         : graph.instance_of(cell).name + " (" + graph.subcircuit_of(cell) + ")";
            throw ExtractionError("pin " + pin + " reaches " + where + ", which is not a capture cell " +
                                  capture.subcircuit);
        }
        captures.push_back(cell);
    }
    if (!graph.channels_on(path.pin_node).empty())
        throw ExtractionError("pin " + pin + " meets a transistor channel before any capture cell");
    if (captures.empty())
        throw ExtractionError("pin " + pin + " reaches no capture cell " + capture.subcircuit);
    if (captures.size() > 1)
        throw ExtractionError("pin " + pin + " reaches " + std::to_string(captures.size()) + " capture cells (" +
                              graph.instance_of(captures[0]).name + ", " + graph.instance_of(captures[1]).name + ")");
    path.capture = captures.front();
    path.data_node = required_port(graph, path.capture, capture.data);
    path.clock_node = required_port(graph, path.capture, capture.clock);
    path.output_node = required_port(graph, path.capture, capture.output);
    if (path.data_node != path.pin_node)
        throw ExtractionError("pin " + pin + " reaches capture cell " + graph.instance_of(path.capture).name +
                              " on a port other than " + capture.data);

    // the clock back through its driver to a clock pin
    std::map<int, ClockPin> clock_nodes;
    for (const ClockPin& clock : clocks) {
        int node = graph.circuit().find_node(clock.pin);
        if (node <= 0)
            throw ExtractionError("clock pin " + clock.pin + ": no such port of the macro");
        clock_nodes[node] = clock;
    }
    int net = path.clock_node;
    std::vector<int> cells, nets{net};
    const int longest = 64;
    while (clock_nodes.count(net) == 0) {
        std::vector<int> drivers = graph.cells_driving(net);
        std::string net_name = graph.circuit().node_name(net);
        if (drivers.size() != 1 || drivers.front() < 0)
            throw ExtractionError("pin " + pin + ": clock net " + net_name + " has " + std::to_string(drivers.size()) +
                                  " driving cells, not one, and is no clock pin");
        int driver = drivers.front();
        const Cell& cell = graph.cell(driver);
        std::vector<int> inputs;
        for (size_t port = 0; port < cell.roles.size(); ++port)
            if (cell.roles[port] == PortRole::input)
                inputs.push_back(graph.instance_of(driver).port_nodes[port]);
        std::sort(inputs.begin(), inputs.end());
        inputs.erase(std::unique(inputs.begin(), inputs.end()), inputs.end());
        if (inputs.size() != 1)
            throw ExtractionError("pin " + pin + ": clock net " + net_name + " is driven by " +
                                  graph.instance_of(driver).name + " (" + graph.subcircuit_of(driver) + ") with " +
                                  std::to_string(inputs.size()) + " inputs, not a buffer stage");
        cells.push_back(driver);
        net = inputs.front();
        nets.push_back(net);
        if (static_cast<int>(cells.size()) > longest)
            throw ExtractionError("pin " + pin + ": no clock pin within " + std::to_string(longest) +
                                  " stages of the capture cell's clock");
    }
    std::reverse(cells.begin(), cells.end());
    std::reverse(nets.begin(), nets.end());
    path.clock = clock_nodes.at(net);
    path.clock_pin_node = net;
    path.clock_cells = cells;
    path.clock_nets = nets;

    // the cells on the output, and what their outputs drive, which the cut
    // carries as linear load capacitance
    std::ostringstream signature;
    signature << capture.subcircuit << " | " << path.clock.pin << " | ";
    for (const auto& entry : loads_of(graph, path.output_node, path.capture, true))
        signature << entry << " | ";
    for (int cell : graph.cells_gated_by(path.output_node)) {
        if (cell == path.capture || cell < 0)
            continue;
        const Cell& load = graph.cell(cell);
        const auto& names = graph.port_names(cell);
        for (size_t port = 0; port < load.roles.size(); ++port) {
            if (load.roles[port] != PortRole::output)
                continue;
            signature << graph.subcircuit_of(cell) << "." << names[port] << " drives: ";
            for (const auto& entry : loads_of(graph, graph.instance_of(cell).port_nodes[port], cell, true))
                signature << entry << " | ";
        }
    }
    path.fanout = signature.str();
    return path;
}

std::vector<PinClass> pin_classes(const Graph& graph, const std::vector<std::string>& pins, const CaptureCell& capture,
                                  const std::vector<ClockPin>& clocks)
{
    std::vector<PinClass> classes;
    std::map<std::string, size_t> by_fanout;
    for (const std::string& pin : pins) {
        CapturePath path = capture_path(graph, pin, capture, clocks);
        auto [found, added] = by_fanout.emplace(path.fanout, classes.size());
        if (added)
            classes.push_back(PinClass{});
        classes[found->second].members.push_back(std::move(path));
    }

    // a class that holds every bit of a bus is named as the bus; otherwise
    // the bus and its bits, or the pins themselves
    std::map<std::string, int> bus_width;
    for (const std::string& pin : pins)
        ++bus_width[bus_bit(pin).first];
    std::set<std::string> names;
    for (PinClass& pin_class : classes) {
        std::string base = bus_bit(pin_class.representative().pin).first;
        bool one_bus = true;
        for (const auto& member : pin_class.members)
            one_bus = one_bus && bus_bit(member.pin).first == base;
        std::string name;
        if (one_bus && static_cast<int>(pin_class.members.size()) == bus_width[base]) {
            name = base;
        } else if (one_bus) {
            name = base;
            for (const auto& member : pin_class.members)
                name += "_" + std::to_string(bus_bit(member.pin).second);
        } else {
            for (const auto& member : pin_class.members) {
                auto [member_base, index] = bus_bit(member.pin);
                name += (name.empty() ? "" : "_") + member_base + (index >= 0 ? std::to_string(index) : "");
            }
        }
        pin_class.name = name;
        if (!names.insert(name).second)
            throw ExtractionError("two pin classes would both be named " + name);
    }
    return classes;
}

std::string fanout_text(const Graph& graph, const CapturePath& path)
{
    std::map<std::string, int> counted;
    for (const auto& entry : loads_of(graph, path.output_node, path.capture, false))
        ++counted[entry];
    std::string text;
    for (const auto& [entry, count] : counted)
        text += (text.empty() ? "" : ", ") + entry + (count > 1 ? " x" + std::to_string(count) : "");
    return text.empty() ? "none" : text;
}

std::string clock_driver_text(const Graph& graph, const CapturePath& path)
{
    // the innermost instance that holds every stage
    std::vector<int> common;
    for (int instance = graph.cell(path.clock_cells.front()).instance; instance >= 0;
         instance = graph.deck().instances[static_cast<size_t>(instance)].parent)
        common.push_back(instance);
    for (int cell : path.clock_cells) {
        std::set<int> above;
        for (int instance = graph.cell(cell).instance; instance >= 0;
             instance = graph.deck().instances[static_cast<size_t>(instance)].parent)
            above.insert(instance);
        common.erase(std::remove_if(common.begin(), common.end(), [&](int instance) { return !above.count(instance); }),
                     common.end());
    }
    std::string stages;
    for (int cell : path.clock_cells)
        stages += (stages.empty() ? "" : " ") + graph.subcircuit_of(cell);
    if (common.empty())
        return stages;
    return graph.deck().instances[static_cast<size_t>(common.front())].subcircuit + " (" + stages + ")";
}

int flip_flops_on(const Graph& graph, int clock_node, const CaptureCell& capture)
{
    int count = 0;
    for (int cell : graph.cells_gated_by(clock_node))
        count += is_capture(graph, cell, capture) ? 1 : 0;
    return count;
}

}
