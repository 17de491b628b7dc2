#include "extract/cut.h"

#include <algorithm>
#include <set>
#include <sstream>

namespace windowfit::extract {

namespace {

struct Kept {
    std::vector<int> order;
    std::set<int> members;

    bool add(int cell)
    {
        if (cell < 0 || !members.insert(cell).second)
            return false;
        order.push_back(cell);
        return true;
    }
    bool has(int cell) const { return members.count(cell) > 0; }
};

std::vector<int> output_nodes(const Graph& graph, int cell)
{
    std::vector<int> nodes;
    const Cell& kept = graph.cell(cell);
    for (size_t port = 0; port < kept.roles.size(); ++port)
        if (kept.roles[port] == PortRole::output)
            nodes.push_back(graph.instance_of(cell).port_nodes[port]);
    std::sort(nodes.begin(), nodes.end());
    nodes.erase(std::unique(nodes.begin(), nodes.end()), nodes.end());
    return nodes;
}

}

Cut cut_path(const Graph& graph, const CapturePath& path, const CaptureCell& capture, const std::vector<Level>& levels,
             const GateCapacitance& capacitance, const CutOptions& options)
{
    if (options.depth < 1)
        throw std::invalid_argument("the cut keeps at least the cells on the capture cell's output (depth 1)");
    const auto& elements = graph.circuit().elements();

    // the capture cell, the clock driver and every gate on a clock net
    Kept kept;
    kept.add(path.capture);
    for (int cell : path.clock_cells)
        kept.add(cell);
    std::set<int> clock_loads;
    for (int net : path.clock_nets)
        for (int cell : graph.cells_gated_by(net)) {
            if (cell < 0)
                throw ExtractionError("pin " + path.pin + ": a transistor at the top level has its gate on clock net " +
                                      graph.circuit().node_name(net));
            if (kept.add(cell))
                clock_loads.insert(cell);
        }

    // the fanout of the capture cell's output, level by level
    std::vector<int> level_outputs{path.output_node};
    for (int depth = 1; depth <= options.depth; ++depth) {
        std::vector<int> next;
        for (int node : level_outputs)
            for (int cell : graph.cells_gated_by(node)) {
                if (cell < 0)
                    throw ExtractionError("pin " + path.pin + ": a transistor at the top level has its gate on " +
                                          graph.circuit().node_name(node));
                if (kept.add(cell))
                    next.push_back(cell);
            }
        level_outputs.clear();
        for (int cell : next)
            for (int node : output_nodes(graph, cell))
                level_outputs.push_back(node);
    }

    // nodes the cut drives: the stimulus and every output of a kept cell
    Cut cut;
    cut.source_nodes = {path.clock_pin_node, path.pin_node};
    std::set<int> driven(cut.source_nodes.begin(), cut.source_nodes.end());
    for (int cell : kept.order)
        for (int node : output_nodes(graph, cell))
            driven.insert(node);

    // what each port of a kept cell meets, which also decides which loads are identical
    auto is_flop = [&](int cell) { return graph.subcircuit_of(cell) == capture.subcircuit; };
    auto used_elsewhere = [&](int node, int cell) {
        for (int other : graph.cells_gated_by(node))
            if (other != cell && kept.has(other))
                return true;
        for (int other : graph.cells_driving(node))
            if (other != cell && kept.has(other))
                return true;
        return std::find(cut.source_nodes.begin(), cut.source_nodes.end(), node) != cut.source_nodes.end();
    };
    std::map<int, bool> held_level;
    std::vector<std::string> unknown;

    // the gates outside the cut on a node, every one of them, whether or not
    // a kept cell is on the node as well
    auto outside_load = [&](int node) {
        LoadCapacitance load{node, 0, 0};
        for (int transistor : graph.gates_on(node))
            if (!kept.has(graph.cell_of(transistor))) {
                load.farads += capacitance(graph.circuit().transistors[static_cast<size_t>(
                    elements[static_cast<size_t>(transistor)].model)]);
                ++load.gates;
            }
        return load;
    };

    auto describe = [&](int cell) {
        std::ostringstream key;
        key << graph.subcircuit_of(cell) << " " << graph.devices_of(cell);
        const Cell& kept_cell = graph.cell(cell);
        const auto& nodes = graph.instance_of(cell).port_nodes;
        for (size_t port = 0; port < nodes.size(); ++port) {
            int node = nodes[port];
            key << " | ";
            if (kept_cell.roles[port] == PortRole::supply) {
                key << (node == 0 ? "ground" : "supply");
            } else if (kept_cell.roles[port] == PortRole::input && !driven.count(node)) {
                Level value = levels[static_cast<size_t>(node)];
                if (value == Level::unknown) {
                    unknown.push_back(graph.circuit().node_name(node));
                } else {
                    held_level[node] = value == Level::high;
                    key << "held " << (value == Level::high ? 1 : 0);
                }
            } else if (kept_cell.roles[port] == PortRole::output && !used_elsewhere(node, cell)) {
                key << "output " << (is_flop(cell) ? 0.0 : outside_load(node).farads);
            } else if (kept_cell.roles[port] != PortRole::unused) {
                key << "node " << node;
            }
        }
        return key.str();
    };

    // identical gate loads merged
    std::map<std::string, int> representative_of;
    for (int cell : kept.order) {
        std::string key = describe(cell);
        cut.transistors_as_cut += static_cast<int>(graph.cell(cell).transistors.size());
        bool mergeable = options.merge && clock_loads.count(cell) > 0;
        if (mergeable) {
            auto [found, added] = representative_of.emplace(key, cell);
            if (!added) {
                ++cut.multiplier[found->second];
                continue;
            }
            cut.multiplier[cell] = 1;
        }
        cut.cells.push_back(cell);
        cut.transistors += static_cast<int>(graph.cell(cell).transistors.size());
    }
    if (!unknown.empty()) {
        std::sort(unknown.begin(), unknown.end());
        unknown.erase(std::unique(unknown.begin(), unknown.end()), unknown.end());
        std::string names;
        for (const auto& name : unknown)
            names += (names.empty() ? "" : ", ") + name;
        throw ExtractionError("pin " + path.pin + ": the background leaves the level of held input" +
                              (unknown.size() > 1 ? "s " : " ") + names + " unknown");
    }

    // sources and loads of the cells that stand in the cut
    std::set<int> held_nodes, loaded;
    for (int cell : cut.cells) {
        int count = cut.multiplier.count(cell) ? cut.multiplier.at(cell) : 1;
        const Cell& kept_cell = graph.cell(cell);
        const auto& nodes = graph.instance_of(cell).port_nodes;
        for (size_t port = 0; port < nodes.size(); ++port) {
            int node = nodes[port];
            if (kept_cell.roles[port] == PortRole::input && held_level.count(node) && held_nodes.insert(node).second)
                cut.held.push_back({node, held_level.at(node)});
        }
        // a flip-flop other than the path's holds its state through the edge,
        // so its output carries no load
        if (!is_flop(cell))
            for (int node : output_nodes(graph, cell)) {
                if (!loaded.insert(node).second)
                    continue;
                LoadCapacitance load = outside_load(node);
                load.farads *= count;
                load.gates *= count;
                if (load.farads > 0)
                    cut.loads.push_back(load);
            }
        if (is_flop(cell))
            cut.flip_flops.push_back(cell);
        for (int node : output_nodes(graph, cell))
            for (int transistor : graph.channels_on(node))
                if (!kept.has(graph.cell_of(transistor)))
                    ++cut.open_channels;
    }
    return cut;
}

}
