#include "extract/graph.h"

#include <algorithm>
#include <map>
#include <sstream>

namespace windowfit::extract {

Graph::Graph(const spice::Deck& deck, int supply_node) : deck_(deck), supply_(supply_node)
{
    const mna::Circuit& circuit = deck.circuit;
    size_t nodes = static_cast<size_t>(circuit.node_count());
    gates_.resize(nodes);
    channels_.resize(nodes);
    const auto& elements = circuit.elements();
    cell_of_element_.assign(elements.size(), -1);
    if (deck.element_instance.size() != elements.size())
        throw std::invalid_argument("the deck records no instance for its elements; read it with the SPICE reader");

    // leaf cells
    std::map<int, int> cell_of_instance;
    for (size_t index = 0; index < elements.size(); ++index) {
        const mna::Element& element = elements[index];
        if (element.kind != mna::ElementKind::transistor)
            continue;
        int element_index = static_cast<int>(index);
        gates_[static_cast<size_t>(element.q)].push_back(element_index);
        channels_[static_cast<size_t>(element.p)].push_back(element_index);
        if (element.c != element.p)
            channels_[static_cast<size_t>(element.c)].push_back(element_index);

        int instance = deck.element_instance[index];
        if (instance < 0)
            continue;
        auto [found, added] = cell_of_instance.emplace(instance, static_cast<int>(cells_.size()));
        if (added)
            cells_.push_back(Cell{instance, {}, {}});
        cells_[static_cast<size_t>(found->second)].transistors.push_back(element_index);
        cell_of_element_[index] = found->second;
    }

    // port roles
    for (Cell& cell : cells_) {
        const spice::Instance& instance = deck.instances[static_cast<size_t>(cell.instance)];
        cell.roles.assign(instance.port_nodes.size(), PortRole::unused);
        for (size_t port = 0; port < instance.port_nodes.size(); ++port) {
            int node = instance.port_nodes[port];
            if (rail(node)) {
                cell.roles[port] = PortRole::supply;
                continue;
            }
            for (int transistor : cell.transistors) {
                const mna::Element& element = elements[static_cast<size_t>(transistor)];
                if (element.p == node || element.c == node) {
                    cell.roles[port] = PortRole::output;
                    break;
                }
                if (element.q == node)
                    cell.roles[port] = PortRole::input;
            }
        }
        port_names_.push_back(deck.subcircuit_ports.at(instance.subcircuit));
    }
}

const spice::Instance& Graph::instance_of(int cell) const
{
    return deck_.instances[static_cast<size_t>(cells_[static_cast<size_t>(cell)].instance)];
}

const std::vector<std::string>& Graph::port_names(int cell) const
{
    return port_names_[static_cast<size_t>(cell)];
}

int Graph::port_node(int cell, const std::string& port) const
{
    const auto& names = port_names(cell);
    auto found = std::find(names.begin(), names.end(), port);
    if (found == names.end())
        return -1;
    return instance_of(cell).port_nodes[static_cast<size_t>(found - names.begin())];
}

namespace {

std::vector<int> cells_of(const Graph& graph, const std::vector<int>& transistors)
{
    std::vector<int> cells;
    for (int transistor : transistors)
        cells.push_back(graph.cell_of(transistor));
    std::sort(cells.begin(), cells.end());
    cells.erase(std::unique(cells.begin(), cells.end()), cells.end());
    return cells;
}

}

std::vector<int> Graph::cells_gated_by(int node) const
{
    return cells_of(*this, gates_on(node));
}

std::vector<int> Graph::cells_driving(int node) const
{
    return cells_of(*this, channels_on(node));
}

std::string Graph::devices_of(int cell) const
{
    std::vector<std::string> devices;
    for (int transistor : cells_[static_cast<size_t>(cell)].transistors) {
        const mna::Element& element = circuit().elements()[static_cast<size_t>(transistor)];
        const mna::Transistor& device = circuit().transistors[static_cast<size_t>(element.model)];
        std::ostringstream text;
        text << device.geometry() << " m=" << device.multiplier;
        devices.push_back(text.str());
    }
    std::sort(devices.begin(), devices.end());
    std::string joined;
    for (const auto& device : devices)
        joined += device + "; ";
    return joined;
}

}
