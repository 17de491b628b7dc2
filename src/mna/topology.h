#pragma once

#include "mna/circuit.h"

#include <string>
#include <vector>

namespace windowfit::mna {

// how a branch counts at DC: a source fixes a voltage, a path conducts,
// and no_path (capacitor, current source, gate terminal) does neither
enum class DcRole { source, path, no_path };

struct TopologyBranch {
    std::string name;
    int p;
    int q;
    DcRole role;
};

// roles of a table transistor's branches: drain-source channel, body-drain
// and body-source junctions, and gate-source
constexpr DcRole transistor_channel = DcRole::path;
constexpr DcRole transistor_junction = DcRole::path;
constexpr DcRole transistor_gate = DcRole::no_path;

DcRole dc_role(ElementKind kind);

struct TopologyFinding {
    enum class Kind { source_loop, no_ground_path };
    Kind kind;
    std::vector<std::string> nodes;
    std::vector<std::string> elements;
    std::string message() const;
};

std::vector<TopologyBranch> topology_branches(const Circuit& circuit);

std::vector<TopologyFinding> check_topology(const std::vector<std::string>& node_names,
                                            const std::vector<TopologyBranch>& branches);

std::vector<TopologyFinding> check_topology(const Circuit& circuit);

class TopologyError : public std::runtime_error {
public:
    explicit TopologyError(std::vector<TopologyFinding> findings);
    std::vector<TopologyFinding> findings;
};

}
