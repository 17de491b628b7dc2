#include "mna/circuit.h"

#include <cstdio>

namespace windowfit::mna {

Circuit::Circuit()
{
    node_names_.push_back("0");
    node_index_["0"] = 0;
    node_index_["gnd"] = 0;
}

int Circuit::node(const std::string& name)
{
    auto found = node_index_.find(name);
    if (found != node_index_.end())
        return found->second;
    int index = static_cast<int>(node_names_.size());
    node_names_.push_back(name);
    node_index_[name] = index;
    return index;
}

int Circuit::find_node(const std::string& name) const
{
    auto found = node_index_.find(name);
    return found == node_index_.end() ? -1 : found->second;
}

const std::string& Circuit::node_name(int index) const
{
    return node_names_.at(static_cast<size_t>(index));
}

int Circuit::node_count() const
{
    return static_cast<int>(node_names_.size());
}

void Circuit::add(Element element)
{
    auto check = [&](int index) {
        if (index < 0 || index >= node_count())
            throw InputError(element.where, "element " + element.name + " names an unknown node index");
    };
    check(element.p);
    check(element.q);
    check(element.c);
    check(element.d);
    if (element.waveform >= static_cast<int>(waveforms.size()))
        throw InputError(element.where, "element " + element.name + " names an unknown waveform");
    if (element.kind == ElementKind::diode && (element.model < 0 || element.model >= static_cast<int>(diode_models.size())))
        throw InputError(element.where, "diode " + element.name + " names an unknown model");
    if (element.kind == ElementKind::transistor &&
        (element.model < 0 || element.model >= static_cast<int>(transistors.size())))
        throw InputError(element.where, "transistor " + element.name + " names an unknown geometry");

    if (element.kind == ElementKind::voltage_source) {
        branch_of_element_.push_back(static_cast<int>(element_of_branch_.size()));
        element_of_branch_.push_back(static_cast<int>(elements_.size()));
    } else {
        branch_of_element_.push_back(-1);
    }
    elements_.push_back(std::move(element));
}

const std::vector<Element>& Circuit::elements() const
{
    return elements_;
}

void Circuit::set_value(int element, Rational value)
{
    elements_.at(static_cast<size_t>(element)).value = std::move(value);
}

bool Circuit::linear() const
{
    for (const auto& element : elements_)
        if (element.kind == ElementKind::diode || element.kind == ElementKind::transistor)
            return false;
    return true;
}

int Circuit::branch_count() const
{
    return static_cast<int>(element_of_branch_.size());
}

int Circuit::unknown_count() const
{
    return node_count() - 1 + branch_count();
}

int Circuit::branch_index(int element_index) const
{
    return branch_of_element_.at(static_cast<size_t>(element_index));
}

std::string Circuit::unknown_name(int unknown) const
{
    int nodes = node_count() - 1;
    if (unknown < nodes)
        return "v(" + node_names_.at(static_cast<size_t>(unknown + 1)) + ")";
    int element = element_of_branch_.at(static_cast<size_t>(unknown - nodes));
    return "i(" + elements_[static_cast<size_t>(element)].name + ")";
}

std::string Transistor::geometry() const
{
    std::string text = family;
    char value[40];
    for (const auto& [name, number] : parameters) {
        std::snprintf(value, sizeof value, "%.12g", number);
        text += " " + name + "=" + value;
    }
    return text;
}

static std::string located(const SourceLocation& where, const std::string& message)
{
    if (where.file.empty())
        return message;
    return where.file + ":" + std::to_string(where.line) + ": " + message;
}

InputError::InputError(const SourceLocation& location, const std::string& message)
    : std::runtime_error(located(location, message)), where(location)
{
}

}
