#include "mna/topology.h"

#include <algorithm>
#include <map>
#include <queue>

namespace windowfit::mna {

namespace {

class DisjointSets {
public:
    explicit DisjointSets(int size) : parent_(static_cast<size_t>(size))
    {
        for (int index = 0; index < size; ++index)
            parent_[static_cast<size_t>(index)] = index;
    }

    int find(int index)
    {
        while (parent_[static_cast<size_t>(index)] != index) {
            int& up = parent_[static_cast<size_t>(index)];
            up = parent_[static_cast<size_t>(up)];
            index = up;
        }
        return index;
    }

    bool unite(int first, int second)
    {
        int a = find(first);
        int b = find(second);
        if (a == b)
            return false;
        parent_[static_cast<size_t>(a)] = b;
        return true;
    }

private:
    std::vector<int> parent_;
};

std::string join(const std::vector<std::string>& items)
{
    std::string text;
    for (size_t index = 0; index < items.size(); ++index) {
        if (index > 0)
            text += index + 1 == items.size() ? " and " : ", ";
        text += items[index];
    }
    return text;
}

// source branches already accepted into the forest, walked from one end to the other
std::vector<size_t> forest_path(int from, int to, int node_count, const std::vector<TopologyBranch>& branches,
                                const std::vector<size_t>& accepted)
{
    std::vector<std::vector<size_t>> touching(static_cast<size_t>(node_count));
    for (size_t index : accepted) {
        touching[static_cast<size_t>(branches[index].p)].push_back(index);
        touching[static_cast<size_t>(branches[index].q)].push_back(index);
    }

    std::vector<long> via(static_cast<size_t>(node_count), -1);
    std::vector<bool> seen(static_cast<size_t>(node_count), false);
    std::queue<int> frontier;
    frontier.push(from);
    seen[static_cast<size_t>(from)] = true;
    while (!frontier.empty()) {
        int node = frontier.front();
        frontier.pop();
        for (size_t index : touching[static_cast<size_t>(node)]) {
            int next = branches[index].p == node ? branches[index].q : branches[index].p;
            if (seen[static_cast<size_t>(next)])
                continue;
            seen[static_cast<size_t>(next)] = true;
            via[static_cast<size_t>(next)] = static_cast<long>(index);
            frontier.push(next);
        }
    }

    std::vector<size_t> path;
    for (int node = to; node != from && via[static_cast<size_t>(node)] >= 0;) {
        size_t index = static_cast<size_t>(via[static_cast<size_t>(node)]);
        path.push_back(index);
        node = branches[index].p == node ? branches[index].q : branches[index].p;
    }
    std::reverse(path.begin(), path.end());
    return path;
}

}

DcRole dc_role(ElementKind kind)
{
    switch (kind) {
    case ElementKind::resistor:
    case ElementKind::diode:
        return DcRole::path;
    case ElementKind::transistor:
        return transistor_channel;
    case ElementKind::voltage_source:
        return DcRole::source;
    case ElementKind::capacitor:
    case ElementKind::current_source:
    case ElementKind::vccs:
        return DcRole::no_path;
    }
    return DcRole::no_path;
}

std::string TopologyFinding::message() const
{
    if (kind == Kind::source_loop) {
        if (nodes.size() == 1)
            return "voltage source " + elements.front() + " has both ends on node " + nodes.front();
        return "loop of voltage sources " + join(elements) + " through nodes " + join(nodes);
    }
    std::string text = nodes.size() == 1 ? "node " + nodes.front() + " has" : "nodes " + join(nodes) + " have";
    text += " no path to ground through resistors, diodes and voltage sources";
    if (elements.empty())
        return text + " and meet nothing";
    return text + " (" + (nodes.size() == 1 ? "it meets only " : "they meet only ") + join(elements) + ")";
}

std::vector<TopologyBranch> topology_branches(const Circuit& circuit)
{
    std::vector<TopologyBranch> branches;
    for (const auto& element : circuit.elements()) {
        DcRole role = dc_role(element.kind);
        // a vccs controlled by its own output pair is a conductance
        bool own_pair = (element.c == element.p && element.d == element.q) || (element.c == element.q && element.d == element.p);
        if (element.kind == ElementKind::vccs && own_pair)
            role = DcRole::path;
        // a transistor's channel and junctions conduct, its gate does not
        if (element.kind == ElementKind::transistor) {
            branches.push_back({element.name, element.p, element.c, transistor_channel});
            branches.push_back({element.name, element.d, element.p, transistor_junction});
            branches.push_back({element.name, element.d, element.c, transistor_junction});
            branches.push_back({element.name, element.q, element.c, transistor_gate});
            continue;
        }
        branches.push_back({element.name, element.p, element.q, role});
        // the controlling terminals of a vccs draw no current, as a gate
        if (element.kind == ElementKind::vccs)
            branches.push_back({element.name, element.c, element.d, DcRole::no_path});
    }
    return branches;
}

std::vector<TopologyFinding> check_topology(const std::vector<std::string>& node_names,
                                            const std::vector<TopologyBranch>& branches)
{
    int node_count = static_cast<int>(node_names.size());
    std::vector<TopologyFinding> findings;

    // loops of voltage sources
    DisjointSets sources(node_count);
    std::vector<size_t> accepted;
    for (size_t index = 0; index < branches.size(); ++index) {
        const auto& branch = branches[index];
        if (branch.role != DcRole::source)
            continue;
        if (sources.unite(branch.p, branch.q)) {
            accepted.push_back(index);
            continue;
        }

        TopologyFinding finding{TopologyFinding::Kind::source_loop, {}, {}};
        std::vector<size_t> path = forest_path(branch.q, branch.p, node_count, branches, accepted);
        int node = branch.q;
        finding.nodes.push_back(node_names[static_cast<size_t>(node)]);
        for (size_t step : path) {
            node = branches[step].p == node ? branches[step].q : branches[step].p;
            finding.nodes.push_back(node_names[static_cast<size_t>(node)]);
            finding.elements.push_back(branches[step].name);
        }
        if (finding.nodes.size() > 1 && finding.nodes.back() == finding.nodes.front())
            finding.nodes.pop_back();
        finding.elements.push_back(branch.name);
        findings.push_back(finding);
    }

    // nodes cut off from ground
    DisjointSets conducting(node_count);
    for (const auto& branch : branches)
        if (branch.role != DcRole::no_path)
            conducting.unite(branch.p, branch.q);

    std::map<int, TopologyFinding> cut_off;
    int ground = conducting.find(0);
    for (int node = 1; node < node_count; ++node) {
        int root = conducting.find(node);
        if (root == ground)
            continue;
        auto& finding = cut_off.try_emplace(root, TopologyFinding{TopologyFinding::Kind::no_ground_path, {}, {}})
                            .first->second;
        finding.nodes.push_back(node_names[static_cast<size_t>(node)]);
    }
    for (const auto& branch : branches) {
        for (int end : {branch.p, branch.q}) {
            int root = conducting.find(end);
            auto found = cut_off.find(root);
            if (end == 0 || found == cut_off.end())
                continue;
            auto& names = found->second.elements;
            if (std::find(names.begin(), names.end(), branch.name) == names.end())
                names.push_back(branch.name);
        }
    }
    for (auto& entry : cut_off)
        findings.push_back(std::move(entry.second));

    return findings;
}

std::vector<TopologyFinding> check_topology(const Circuit& circuit)
{
    std::vector<std::string> names;
    for (int node = 0; node < circuit.node_count(); ++node)
        names.push_back(circuit.node_name(node));
    return check_topology(names, topology_branches(circuit));
}

static std::string findings_text(const std::vector<TopologyFinding>& findings)
{
    std::string text;
    for (const auto& finding : findings)
        text += (text.empty() ? "" : "\n") + finding.message();
    return text;
}

TopologyError::TopologyError(std::vector<TopologyFinding> found)
    : std::runtime_error(findings_text(found)), findings(std::move(found))
{
}

}
