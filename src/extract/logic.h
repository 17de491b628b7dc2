#pragma once

#include "extract/classes.h"
#include "extract/graph.h"

#include <vector>

namespace windowfit::extract {

enum class Level : signed char { low, high, unknown };

// the logic level of every node of the macro before a capture edge: the
// supplies at their rails, the clock pins low, and every capture cell
// holding pattern on its output and its data pin. The rest comes from a
// three-valued switch-level evaluation of every other transistor, a node
// being high when an on path reaches the supply and no possible path reaches
// ground. Latches and precharged nets stay unknown.
std::vector<Level> background_levels(const Graph& graph, const CaptureCell& capture,
                                     const std::vector<int>& clock_pin_nodes, bool pattern);

}
