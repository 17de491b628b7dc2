#include "config/sample.h"

#include "config/toml_values.h"

namespace windowfit::config {

namespace {

std::map<std::string, bool> levels_of(const std::string& file, const toml::node* node, const std::string& what)
{
    std::map<std::string, bool> levels;
    if (!node)
        return levels;
    if (!node->is_table())
        config_error(file, node, what + " must be a table of pin = true or false");
    for (const auto& [key, value] : *node->as_table()) {
        if (!value.is_boolean())
            config_error(file, &value, what + "." + std::string(key.str()) + " must be true or false");
        levels[std::string(key.str())] = value.value<bool>().value();
    }
    return levels;
}

SampleArc read_arc(const std::string& file, const toml::table& table, const std::string& cell)
{
    SampleArc arc;
    arc.from = text_of(file, table, "from");
    arc.to = text_of(file, table, "to");
    arc.sense = text_of(file, table, "sense");
    if (has(table, "type"))
        arc.type = text_of(file, table, "type");
    if (has(table, "data"))
        arc.data = text_of(file, table, "data");
    arc.side = levels_of(file, table.get("side"), cell + " side");
    if (arc.sense != "negative_unate" && arc.sense != "positive_unate" && arc.sense != "non_unate")
        config_error(file, table.get("sense"), cell + ": sense " + arc.sense + " is not a Liberty timing_sense");
    if (arc.type != "combinational" && arc.type != "rising_edge")
        config_error(file, table.get("type"), cell + ": type " + arc.type + " is not characterised");
    if (arc.type == "rising_edge" && arc.data.empty())
        config_error(file, &table, cell + ": a rising_edge arc names its data pin");
    return arc;
}

SampleCell read_cell(const std::string& file, const toml::table& table)
{
    SampleCell cell;
    cell.name = text_of(file, table, "name");
    cell.inputs = texts_of(file, table, "inputs");

    const toml::array* outputs = table.get_as<toml::array>("outputs");
    if (!outputs || outputs->empty())
        config_error(file, &table, cell.name + ": outputs must list name and function");
    for (const auto& output : *outputs) {
        const toml::table* pin = output.as_table();
        if (!pin)
            config_error(file, &output, cell.name + ": an output is { name, function }");
        cell.outputs.emplace_back(text_of(file, *pin, "name"), text_of(file, *pin, "function"));
    }

    if (has(table, "clock"))
        cell.clock = text_of(file, table, "clock");
    if (const toml::table* flip_flop = table.get_as<toml::table>("flip_flop")) {
        liberty::FlipFlop group;
        group.next_state = text_of(file, *flip_flop, "next_state");
        group.clocked_on = text_of(file, *flip_flop, "clocked_on");
        cell.flip_flop = group;
    }

    const toml::array* arcs = table.get_as<toml::array>("arcs");
    if (!arcs || arcs->empty())
        config_error(file, &table, cell.name + ": no arcs");
    for (const auto& item : *arcs) {
        const toml::table* arc = item.as_table();
        if (!arc)
            config_error(file, &item, cell.name + ": an arc is a table");
        cell.arcs.push_back(read_arc(file, *arc, cell.name));
    }

    cell.slave = levels_of(file, table.get("slave"), cell.name + " slave");
    if (const toml::table* sides = table.get_as<toml::table>("capacitance_side"))
        for (const auto& [pin, levels] : *sides)
            cell.capacitance_side[std::string(pin.str())] =
                levels_of(file, &levels, cell.name + " capacitance_side." + std::string(pin.str()));
    return cell;
}

}

Sample read_sample(const std::string& file)
{
    Sample sample;
    sample.file = file;
    toml::table root = read_table(file);
    sample.name = text_of(file, root, "name");
    sample.corners = texts_of(file, root, "corners");
    sample.output = text_of(file, root, "output");

    const toml::array* cells = root.get_as<toml::array>("cell");
    if (!cells || cells->empty())
        config_error(file, &root, "no [[cell]]");
    for (const auto& item : *cells) {
        const toml::table* table = item.as_table();
        if (!table)
            config_error(file, &item, "[[cell]] must be a table");
        sample.cells.push_back(read_cell(file, *table));
    }
    return sample;
}

}
