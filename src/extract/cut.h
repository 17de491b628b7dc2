#pragma once

#include "extract/classes.h"
#include "extract/graph.h"
#include "extract/logic.h"

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace windowfit::extract {

struct CutOptions {
    bool merge = true;
    // levels of the capture cell's fanout kept at transistor level: 1 keeps
    // the cells on its output, 2 the cells those drive as well
    int depth = 1;
};

struct HeldInput {
    int node = -1;
    bool high = false;
};

struct LoadCapacitance {
    int node = -1;
    double farads = 0;
    int gates = 0;
};

// the capture path of one pin as a circuit of its own: the capture cell, the
// clock driver, every cell with a gate on a clock net (the other flip-flops
// among them), the cells on the capture cell's output, held inputs and
// linear loads. Identical gate loads stand as one cell with a multiplier.
struct Cut {
    std::vector<int> cells;            // representatives, the capture cell first
    std::map<int, int> multiplier;     // representative cell to the loads it stands for
    std::vector<HeldInput> held;
    std::vector<LoadCapacitance> loads;
    std::vector<int> flip_flops;       // kept capture cells, the path's own first
    std::vector<int> source_nodes;     // clock pin and data pin, driven by the stimulus
    int transistors_as_cut = 0;
    int transistors = 0;
    int open_channels = 0;             // channels outside the cut on a kept output, left open
};

// farads of a transistor's gate, its multiplier applied
using GateCapacitance = std::function<double(const mna::Transistor&)>;

// an input whose background level is unknown is an error naming it
Cut cut_path(const Graph& graph, const CapturePath& path, const CaptureCell& capture, const std::vector<Level>& levels,
             const GateCapacitance& capacitance, const CutOptions& options = {});

}
