#include "extract/logic.h"

#include <deque>
#include <numeric>

namespace windowfit::extract {

namespace {

enum class Conduction { off, on, maybe };

Conduction conduction(const mna::Transistor& device, Level gate)
{
    if (gate == Level::unknown)
        return Conduction::maybe;
    bool high = gate == Level::high;
    return (device.polarity > 0) == high ? Conduction::on : Conduction::off;
}

int find(std::vector<int>& parent, int node)
{
    while (parent[static_cast<size_t>(node)] != node) {
        parent[static_cast<size_t>(node)] = parent[static_cast<size_t>(parent[static_cast<size_t>(node)])];
        node = parent[static_cast<size_t>(node)];
    }
    return node;
}

}

std::vector<Level> background_levels(const Graph& graph, const CaptureCell& capture,
                                     const std::vector<int>& clock_pin_nodes, bool pattern)
{
    const mna::Circuit& circuit = graph.circuit();
    const auto& elements = circuit.elements();
    size_t nodes = static_cast<size_t>(circuit.node_count());
    std::vector<Level> levels(nodes, Level::unknown);
    std::vector<bool> fixed(nodes, false);
    auto hold = [&](int node, Level level) {
        levels[static_cast<size_t>(node)] = level;
        fixed[static_cast<size_t>(node)] = true;
    };
    hold(0, Level::low);
    hold(graph.supply(), Level::high);
    for (int node : clock_pin_nodes)
        hold(node, Level::low);

    // capture cells are the state, not evaluated
    Level stored = pattern ? Level::high : Level::low;
    std::vector<bool> in_capture(elements.size(), false);
    for (int cell = 0; cell < graph.cell_count(); ++cell) {
        if (graph.subcircuit_of(cell) != capture.subcircuit)
            continue;
        for (int transistor : graph.cell(cell).transistors)
            in_capture[static_cast<size_t>(transistor)] = true;
        for (const std::string& port : {capture.output, capture.data}) {
            int node = graph.port_node(cell, port);
            if (node > 0 && !graph.rail(node))
                hold(node, stored);
        }
    }

    // channel-connected groups, bounded by the held nodes
    std::vector<int> parent(nodes);
    std::iota(parent.begin(), parent.end(), 0);
    std::vector<int> switches;
    for (size_t index = 0; index < elements.size(); ++index) {
        const mna::Element& element = elements[index];
        if (element.kind != mna::ElementKind::transistor || in_capture[index])
            continue;
        switches.push_back(static_cast<int>(index));
        if (!fixed[static_cast<size_t>(element.p)] && !fixed[static_cast<size_t>(element.c)])
            parent[static_cast<size_t>(find(parent, element.p))] = find(parent, element.c);
    }
    std::vector<int> group_of(nodes, -1);
    std::vector<std::vector<int>> group_switches;
    auto group = [&](int node) {
        int root = find(parent, node);
        if (group_of[static_cast<size_t>(root)] < 0) {
            group_of[static_cast<size_t>(root)] = static_cast<int>(group_switches.size());
            group_switches.emplace_back();
        }
        return group_of[static_cast<size_t>(root)];
    };
    std::vector<std::vector<int>> groups_gated_by(nodes);
    for (int index : switches) {
        const mna::Element& element = elements[static_cast<size_t>(index)];
        int free_end = fixed[static_cast<size_t>(element.p)] ? element.c : element.p;
        if (fixed[static_cast<size_t>(free_end)])
            continue;  // a switch between two held nodes decides nothing
        int owner = group(free_end);
        group_switches[static_cast<size_t>(owner)].push_back(index);
        groups_gated_by[static_cast<size_t>(element.q)].push_back(owner);
    }

    // evaluate until nothing changes; a node only ever goes from unknown to
    // a level, so the work is bounded by the node count
    std::deque<int> work(group_switches.size());
    std::iota(work.begin(), work.end(), 0);
    std::vector<bool> queued(group_switches.size(), true);
    std::vector<std::vector<int>> neighbours(nodes);
    std::vector<char> reached_high(nodes), maybe_high(nodes), reached_low(nodes), maybe_low(nodes);
    while (!work.empty()) {
        int current = work.front();
        work.pop_front();
        queued[static_cast<size_t>(current)] = false;
        const auto& members = group_switches[static_cast<size_t>(current)];

        // spread from the held nodes through on switches, and through on or
        // maybe switches
        std::vector<int> touched;
        auto spread = [&](std::vector<char>& reached, Level from, bool through_maybe) {
            std::deque<int> frontier;
            for (int index : members) {
                const mna::Element& element = elements[static_cast<size_t>(index)];
                Conduction state = conduction(circuit.transistors[static_cast<size_t>(element.model)],
                                              levels[static_cast<size_t>(element.q)]);
                if (state == Conduction::off || (state == Conduction::maybe && !through_maybe))
                    continue;
                for (auto [held, other] : {std::pair{element.p, element.c}, std::pair{element.c, element.p}}) {
                    if (fixed[static_cast<size_t>(held)] && levels[static_cast<size_t>(held)] == from &&
                        !fixed[static_cast<size_t>(other)] && !reached[static_cast<size_t>(other)]) {
                        reached[static_cast<size_t>(other)] = 1;
                        frontier.push_back(other);
                        touched.push_back(other);
                    }
                }
            }
            while (!frontier.empty()) {
                int node = frontier.front();
                frontier.pop_front();
                for (int index : graph.channels_on(node)) {
                    if (in_capture[static_cast<size_t>(index)])
                        continue;
                    const mna::Element& element = elements[static_cast<size_t>(index)];
                    Conduction state = conduction(circuit.transistors[static_cast<size_t>(element.model)],
                                                  levels[static_cast<size_t>(element.q)]);
                    if (state == Conduction::off || (state == Conduction::maybe && !through_maybe))
                        continue;
                    int other = element.p == node ? element.c : element.p;
                    if (fixed[static_cast<size_t>(other)] || reached[static_cast<size_t>(other)])
                        continue;
                    reached[static_cast<size_t>(other)] = 1;
                    frontier.push_back(other);
                    touched.push_back(other);
                }
            }
        };
        spread(reached_high, Level::high, false);
        spread(maybe_high, Level::high, true);
        spread(reached_low, Level::low, false);
        spread(maybe_low, Level::low, true);

        std::vector<int> changed;
        for (int index : members) {
            const mna::Element& element = elements[static_cast<size_t>(index)];
            for (int node : {element.p, element.c}) {
                size_t at = static_cast<size_t>(node);
                if (fixed[at] || levels[at] != Level::unknown)
                    continue;
                Level level = Level::unknown;
                if (reached_high[at] && !maybe_low[at])
                    level = Level::high;
                else if (reached_low[at] && !maybe_high[at])
                    level = Level::low;
                if (level != Level::unknown) {
                    levels[at] = level;
                    changed.push_back(node);
                }
            }
        }
        for (int node : touched) {
            size_t at = static_cast<size_t>(node);
            reached_high[at] = maybe_high[at] = reached_low[at] = maybe_low[at] = 0;
        }
        for (int node : changed)
            for (int owner : groups_gated_by[static_cast<size_t>(node)])
                if (!queued[static_cast<size_t>(owner)]) {
                    queued[static_cast<size_t>(owner)] = true;
                    work.push_back(owner);
                }
    }
    return levels;
}

}
