#pragma once

#include "extract/graph.h"

#include <stdexcept>
#include <string>
#include <vector>

namespace windowfit::extract {

// the flip-flop that captures an input pin, named with its data, clock and
// output ports as its subcircuit names them
struct CaptureCell {
    std::string subcircuit;
    std::string data;
    std::string clock;
    std::string output;
};

struct ClockPin {
    std::string pin;
    int port = 0;
};

// one input pin followed to its capture cell, and the cell's clock followed
// back to its clock pin
struct CapturePath {
    std::string pin;
    int pin_node = -1;
    int capture = -1;  // cell index
    int data_node = -1;
    int clock_node = -1;
    int output_node = -1;
    ClockPin clock;
    int clock_pin_node = -1;
    std::vector<int> clock_cells;  // from the clock pin to the capture cell
    std::vector<int> clock_nets;   // the clock pin's net first, the capture cell's clock last
    std::string fanout;            // the cells on the output, as compared
};

// pins whose capture paths are the same circuit: the same capture cell, the
// same clock driver and the same cells on the output, each with its size and
// the port it is driven on
struct PinClass {
    std::string name;
    std::vector<CapturePath> members;
    const CapturePath& representative() const { return members.front(); }
};

// a pin that reaches no capture cell, two, or another cell, and a clock that
// reaches no clock pin, name the pin
class ExtractionError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

CapturePath capture_path(const Graph& graph, const std::string& pin, const CaptureCell& capture,
                         const std::vector<ClockPin>& clocks);

// classes in the order of their first pin in pins
std::vector<PinClass> pin_classes(const Graph& graph, const std::vector<std::string>& pins, const CaptureCell& capture,
                                  const std::vector<ClockPin>& clocks);

// the cells gated by the output, as the report gives them: subcircuit(port)
// with a count, sorted
std::string fanout_text(const Graph& graph, const CapturePath& path);

// the subcircuit that holds the whole clock driver, or the chain of its cells
std::string clock_driver_text(const Graph& graph, const CapturePath& path);

// capture cells whose clock is the node
int flip_flops_on(const Graph& graph, int clock_node, const CaptureCell& capture);

// a bus bit's name split as base and index (din0[3] is din0 and 3); a plain
// pin has index -1
std::pair<std::string, int> bus_bit(const std::string& pin);

}
