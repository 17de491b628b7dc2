#pragma once

#include "spice/reader.h"

#include <string>
#include <vector>

namespace windowfit::extract {

// how a port of a leaf cell meets the cell's own transistors
enum class PortRole { supply, input, output, unused };

// a leaf cell: an instance whose transistors stand in it directly
struct Cell {
    int instance = -1;
    std::vector<int> transistors;       // element indices
    std::vector<PortRole> roles;        // one per port, in port order
};

// the flattened macro seen as transistors on nets: which transistor gates
// and channels (drain and source) meet each node, and which leaf cell each
// transistor stands in
class Graph {
public:
    Graph(const spice::Deck& deck, int supply_node);

    const spice::Deck& deck() const { return deck_; }
    const mna::Circuit& circuit() const { return deck_.circuit; }
    int supply() const { return supply_; }
    bool rail(int node) const { return node == 0 || node == supply_; }

    const std::vector<int>& gates_on(int node) const { return gates_[static_cast<size_t>(node)]; }
    const std::vector<int>& channels_on(int node) const { return channels_[static_cast<size_t>(node)]; }

    // the leaf cell of a transistor element, -1 for one at the top level
    int cell_of(int element) const { return cell_of_element_[static_cast<size_t>(element)]; }
    const Cell& cell(int index) const { return cells_[static_cast<size_t>(index)]; }
    int cell_count() const { return static_cast<int>(cells_.size()); }
    const spice::Instance& instance_of(int cell) const;
    const std::string& subcircuit_of(int cell) const { return instance_of(cell).subcircuit; }

    // the node on the named port of a cell's subcircuit, -1 when it has none
    int port_node(int cell, const std::string& port) const;
    const std::vector<std::string>& port_names(int cell) const;

    // cells with a gate on the node, and with a channel on it, in index order
    std::vector<int> cells_gated_by(int node) const;
    std::vector<int> cells_driving(int node) const;

    // "family w=... l=..." of each transistor of a cell, sorted, with m
    std::string devices_of(int cell) const;

private:
    const spice::Deck& deck_;
    int supply_ = -1;
    std::vector<std::vector<int>> gates_;
    std::vector<std::vector<int>> channels_;
    std::vector<int> cell_of_element_;
    std::vector<Cell> cells_;
    std::vector<std::vector<std::string>> port_names_;
};

}
