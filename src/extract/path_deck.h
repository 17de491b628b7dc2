#pragma once

#include "device/sweep.h"
#include "extract/classes.h"
#include "extract/cut.h"
#include "extract/graph.h"
#include "liberty/library.h"
#include "tran/engine.h"

#include <map>
#include <string>
#include <vector>

namespace windowfit::extract {

// node voltages of a lone capture cell holding each value with its clock
// low and its data at the value held, by the node names inside the cell
struct CaptureStates {
    std::map<std::string, double> low;
    std::map<std::string, double> high;
};

// the names of a cell's nodes as its subcircuit gives them: a port by its
// port name, an inner node without the instance's prefix
std::map<int, std::string> local_names(const Graph& graph, int cell);

// one operating point of the capture cell alone for each value, on the
// corner's tables, the output held by .ic while it settles
CaptureStates capture_states(const Graph& graph, int cell, const CaptureCell& capture, double supply,
                             const device::TableSet& tables);

// the clock and data edges of a path deck: transition is the 10-90 (or the
// header's) slew, period the clock's, step the .tran step, all in seconds
struct Stimulus {
    double transition = 5e-12;
    double period = 2.5e-9;
    double step = 2e-12;
    liberty::Thresholds thresholds;
};

struct PathDeck {
    std::string macro;
    std::string class_name;
    std::string corner;
    std::string background;  // as the title gives it
    bool pattern = false;    // the value every other flip-flop holds
    std::vector<std::string> pins;
    double supply = 0;
};

// the deck of one cut from the template: devices, supply, held inputs, loads,
// stimulus, the flip-flops' starting states and the measurements
std::string path_deck(const std::string& template_file, const PathDeck& deck, const Graph& graph,
                      const CapturePath& path, const Cut& cut, const CaptureCell& capture,
                      const CaptureStates& states, const Stimulus& stimulus);

}
