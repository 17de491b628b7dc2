#include "liberty/header.h"

#include "mna/circuit.h"

#include <charconv>
#include <cmath>
#include <sstream>
#include <string_view>

namespace windowfit::liberty {

namespace {

struct UnitSize {
    std::string_view name;
    double size;
};

const std::vector<UnitSize> time_units = {{"s", 1}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12}};
const std::vector<UnitSize> voltage_units = {{"V", 1}, {"mV", 1e-3}};
const std::vector<UnitSize> current_units = {{"A", 1}, {"mA", 1e-3}, {"uA", 1e-6}};
const std::vector<UnitSize> power_units = {{"W", 1}, {"mW", 1e-3}, {"uW", 1e-6}, {"nW", 1e-9}, {"pW", 1e-12}};
const std::vector<UnitSize> resistance_units = {{"ohm", 1}, {"kohm", 1e3}};
// the kit's SRAM libraries write pF
const std::vector<UnitSize> capacitance_units = {{"pf", 1e-12}, {"ff", 1e-15}, {"nf", 1e-9},
                                                 {"pF", 1e-12}, {"fF", 1e-15}, {"nF", 1e-9}};

class Reader {
public:
    explicit Reader(const Document& document) : document_(document) {}

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw mna::InputError({document_.file, line}, message);
    }

    const Attribute* simple_or_null(const Group& group, const std::string& name) const
    {
        const Attribute* attribute = group.attribute(name);
        if (attribute && (attribute->complex || attribute->values.size() != 1))
            fail(attribute->line, name + " takes the form " + name + " : value ;");
        return attribute;
    }

    const Attribute& simple(const Group& group, const std::string& name) const
    {
        const Attribute* attribute = simple_or_null(group, name);
        if (!attribute)
            fail(group.line, "missing " + name + " in " + label(group));
        return *attribute;
    }

    double number(const Attribute& attribute, std::string_view text) const
    {
        double value = 0;
        const char* end = text.data() + text.size();
        auto [stop, error] = std::from_chars(text.data(), end, value);
        if (text.empty() || error != std::errc() || stop != end || !std::isfinite(value))
            fail(attribute.line, attribute.name + ": garbled number '" + std::string(text) + "'");
        return value;
    }

    double number(const Group& group, const std::string& name) const
    {
        const Attribute& attribute = simple(group, name);
        return number(attribute, attribute.values.front());
    }

    // "0.01, 0.02" in one or more arguments, each index above the one before
    std::vector<double> index(const Attribute& attribute) const
    {
        if (!attribute.complex)
            fail(attribute.line, attribute.name + " takes the form " + attribute.name + " (\"a, b, ...\") ;");

        std::vector<double> values;
        for (const std::string& argument : attribute.values) {
            size_t start = 0;
            while (start <= argument.size()) {
                size_t comma = argument.find(',', start);
                if (comma == std::string::npos)
                    comma = argument.size();
                std::string_view field(argument.data() + start, comma - start);
                size_t first = field.find_first_not_of(" \t");
                size_t last = field.find_last_not_of(" \t");
                field = first == std::string_view::npos ? std::string_view() : field.substr(first, last - first + 1);
                values.push_back(number(attribute, field));
                start = comma + 1;
            }
        }
        for (size_t index = 1; index < values.size(); ++index) {
            if (!(values[index] > values[index - 1]))
                fail(attribute.line, attribute.name + ": values must increase, but " + number_text(values[index]) +
                                         " follows " + number_text(values[index - 1]));
        }
        return values;
    }

    // 1ns as 1e-9
    double unit(const Attribute& attribute, const std::string& text, const std::vector<UnitSize>& sizes) const
    {
        double multiplier = 0;
        const char* end = text.data() + text.size();
        auto [stop, error] = std::from_chars(text.data(), end, multiplier);
        if (error != std::errc() || !std::isfinite(multiplier))
            fail(attribute.line, attribute.name + ": garbled number in \"" + text + "\"");
        if (!(multiplier > 0))
            fail(attribute.line, attribute.name + ": \"" + text + "\" is not a positive size");
        return multiplier * unit_size(attribute, std::string(stop, end), sizes);
    }

    double unit_size(const Attribute& attribute, const std::string& name, const std::vector<UnitSize>& sizes) const
    {
        std::string known;
        for (const UnitSize& size : sizes) {
            if (size.name == name)
                return size.size;
            known += (known.empty() ? "" : ", ") + std::string(size.name);
        }
        fail(attribute.line, attribute.name + ": unit '" + name + "' cannot be converted; use one of " + known);
    }

    std::string label(const Group& group) const
    {
        std::string text = group.name + " (";
        for (size_t index = 0; index < group.arguments.size(); ++index)
            text += (index ? ", " : "") + group.arguments[index];
        return text + ")";
    }

    static std::string number_text(double value)
    {
        std::ostringstream text;
        text << value;
        return text.str();
    }

private:
    const Document& document_;
};

Units read_units(const Reader& reader, const Group& library)
{
    Units units;

    const Attribute& time = reader.simple(library, "time_unit");
    units.time = time.values.front();
    units.time_seconds = reader.unit(time, units.time, time_units);

    const Attribute& voltage = reader.simple(library, "voltage_unit");
    units.voltage = voltage.values.front();
    reader.unit(voltage, units.voltage, voltage_units);

    const Attribute& current = reader.simple(library, "current_unit");
    units.current = current.values.front();
    reader.unit(current, units.current, current_units);

    const Attribute& leakage = reader.simple(library, "leakage_power_unit");
    units.leakage_power = leakage.values.front();
    units.leakage_power_watts = reader.unit(leakage, units.leakage_power, power_units);

    const Attribute& pulling = reader.simple(library, "pulling_resistance_unit");
    units.pulling_resistance = pulling.values.front();
    reader.unit(pulling, units.pulling_resistance, resistance_units);

    const Attribute* capacitance = library.attribute("capacitive_load_unit");
    if (!capacitance)
        reader.fail(library.line, "missing capacitive_load_unit in " + reader.label(library));
    if (!capacitance->complex || capacitance->values.size() != 2)
        reader.fail(capacitance->line, "capacitive_load_unit takes the form capacitive_load_unit (value, unit) ;");
    units.capacitance_value = reader.number(*capacitance, capacitance->values[0]);
    if (!(units.capacitance_value > 0))
        reader.fail(capacitance->line, "capacitive_load_unit: " + capacitance->values[0] + " is not a positive size");
    units.capacitance_name = capacitance->values[1];
    units.capacitance_farads =
        units.capacitance_value * reader.unit_size(*capacitance, units.capacitance_name, capacitance_units);
    return units;
}

double percentage(const Reader& reader, const Group& library, const std::string& name)
{
    const Attribute& attribute = reader.simple(library, name);
    double value = reader.number(attribute, attribute.values.front());
    if (value < 0 || value > 100)
        reader.fail(attribute.line, name + " " + attribute.values.front() + " lies outside 0 to 100");
    return value;
}

void check_slew_pair(const Reader& reader, const Group& library, const std::string& edge, double lower, double upper)
{
    if (lower < upper)
        return;
    const std::string lower_name = "slew_lower_threshold_pct_" + edge;
    reader.fail(reader.simple(library, lower_name).line,
                lower_name + " " + Reader::number_text(lower) + " is not below slew_upper_threshold_pct_" + edge +
                    " " + Reader::number_text(upper));
}

Thresholds read_thresholds(const Reader& reader, const Group& library)
{
    Thresholds thresholds;
    thresholds.input_rise = percentage(reader, library, "input_threshold_pct_rise");
    thresholds.input_fall = percentage(reader, library, "input_threshold_pct_fall");
    thresholds.output_rise = percentage(reader, library, "output_threshold_pct_rise");
    thresholds.output_fall = percentage(reader, library, "output_threshold_pct_fall");
    thresholds.slew_lower_rise = percentage(reader, library, "slew_lower_threshold_pct_rise");
    thresholds.slew_upper_rise = percentage(reader, library, "slew_upper_threshold_pct_rise");
    thresholds.slew_lower_fall = percentage(reader, library, "slew_lower_threshold_pct_fall");
    thresholds.slew_upper_fall = percentage(reader, library, "slew_upper_threshold_pct_fall");
    check_slew_pair(reader, library, "rise", thresholds.slew_lower_rise, thresholds.slew_upper_rise);
    check_slew_pair(reader, library, "fall", thresholds.slew_lower_fall, thresholds.slew_upper_fall);

    if (const Attribute* derate = reader.simple_or_null(library, "slew_derate_from_library")) {
        thresholds.slew_derate = reader.number(*derate, derate->values.front());
        thresholds.derate_given = true;
        if (!(thresholds.slew_derate > 0))
            reader.fail(derate->line, "slew_derate_from_library " + derate->values.front() + " is not positive");
    } else {
        thresholds.slew_derate = 1;
        thresholds.derate_given = false;
    }
    return thresholds;
}

// variable_1 to variable_3 and index_1 to index_3, each in order without a gap
Template read_template(const Reader& reader, const Group& group)
{
    Template table_template;
    if (group.arguments.size() != 1)
        reader.fail(group.line, "lu_table_template takes one name");
    table_template.name = group.arguments.front();
    table_template.line = group.line;

    for (int number = 1; number <= 3; ++number) {
        std::string name = "variable_" + std::to_string(number);
        const Attribute* variable = reader.simple_or_null(group, name);
        if (!variable)
            continue;
        if (table_template.variables.size() + 1 != static_cast<size_t>(number))
            reader.fail(variable->line, name + " of lu_table_template " + table_template.name + " follows no variable_" +
                                            std::to_string(number - 1));
        table_template.variables.push_back(variable->values.front());
    }

    for (int number = 1; number <= 3; ++number) {
        std::string name = "index_" + std::to_string(number);
        const Attribute* index = group.attribute(name);
        if (!index)
            continue;
        if (table_template.indices.size() + 1 != static_cast<size_t>(number))
            reader.fail(index->line, name + " of lu_table_template " + table_template.name + " follows no index_" +
                                         std::to_string(number - 1));
        table_template.indices.push_back(reader.index(*index));
    }
    return table_template;
}

OperatingConditions read_conditions(const Reader& reader, const Group& library)
{
    const Attribute& chosen = reader.simple(library, "default_operating_conditions");
    const std::string& name = chosen.values.front();
    const Group* group = library.group("operating_conditions", name);
    if (!group)
        reader.fail(chosen.line, "default_operating_conditions names " + name + ", and there is no operating_conditions (" +
                                     name + ") group");

    OperatingConditions conditions;
    conditions.name = name;
    conditions.process = reader.number(*group, "process");
    conditions.voltage = reader.number(*group, "voltage");
    conditions.temperature = reader.number(*group, "temperature");
    return conditions;
}

bool names_pin(const std::string& list, const std::string& pin)
{
    std::istringstream words(list);
    std::string word;
    while (words >> word) {
        if (word == pin)
            return true;
    }
    return false;
}

std::string quoted_when(const std::string& when)
{
    return when.empty() ? "no when" : "when \"" + when + "\"";
}

}

std::string table_name(TableKind kind)
{
    switch (kind) {
    case TableKind::cell_rise:
        return "cell_rise";
    case TableKind::cell_fall:
        return "cell_fall";
    case TableKind::rise_transition:
        return "rise_transition";
    case TableKind::fall_transition:
        return "fall_transition";
    }
    return "";
}

Header header_of(const Document& document)
{
    Reader reader(document);
    const Group& library = document.library;

    Header header;
    header.file = document.file;
    if (library.arguments.size() != 1)
        reader.fail(library.line, "library takes one name");
    header.name = library.arguments.front();
    header.units = read_units(reader, library);
    header.thresholds = read_thresholds(reader, library);

    for (const Group* group : library.groups_named("lu_table_template")) {
        Template table_template = read_template(reader, *group);
        auto [existing, added] = header.templates.emplace(table_template.name, table_template);
        if (!added)
            reader.fail(group->line, "a second lu_table_template " + table_template.name + " (the first is at line " +
                                         std::to_string(existing->second.line) + ")");
    }

    header.conditions = read_conditions(reader, library);
    if (const Attribute* transition = reader.simple_or_null(library, "default_max_transition"))
        header.default_max_transition = reader.number(*transition, transition->values.front());
    return header;
}

Header read_header(const std::string& file)
{
    return header_of(parse_file(file, {}));
}

Table index_of(const Document& document, const std::string& cell, const std::string& pin,
               const std::string& related_pin, TableKind kind, const std::string& when)
{
    Reader reader(document);
    const Group& library = document.library;
    const std::string kind_name = table_name(kind);

    // cell and pin
    const Group* cell_group = library.group("cell", cell);
    if (!cell_group && !document.cell_was_read(cell))
        reader.fail(library.line, "cell " + cell + " was not read: the parse took the header and named cells only");
    if (!cell_group)
        reader.fail(library.line, "no cell " + cell + " in " + reader.label(library));

    const Group* pin_group = nullptr;
    for (const Group* candidate : cell_group->groups_named("pin")) {
        for (const std::string& name : candidate->arguments) {
            if (name == pin && !pin_group)
                pin_group = candidate;
        }
    }
    if (!pin_group)
        reader.fail(cell_group->line, "cell " + cell + " has no pin " + pin);
    const std::string arc_label = "pin " + pin + " of cell " + cell;

    // arc
    std::vector<const Group*> arcs;
    std::string other_whens;
    for (const Group* timing : pin_group->groups_named("timing")) {
        const Attribute* related = reader.simple_or_null(*timing, "related_pin");
        if (!related || !names_pin(related->values.front(), related_pin))
            continue;
        const Attribute* condition = reader.simple_or_null(*timing, "when");
        std::string arc_when = condition ? condition->values.front() : "";
        if (arc_when == when)
            arcs.push_back(timing);
        else
            other_whens += (other_whens.empty() ? "" : ", ") + quoted_when(arc_when);
    }
    if (arcs.empty() && !other_whens.empty())
        reader.fail(pin_group->line, arc_label + " has no timing arc from " + related_pin + " with " + quoted_when(when) +
                                         "; its arcs from " + related_pin + " have " + other_whens);
    if (arcs.empty())
        reader.fail(pin_group->line, arc_label + " has no timing arc from " + related_pin);

    // table
    std::vector<const Group*> tables;
    for (const Group* arc : arcs) {
        for (const Group* table : arc->groups_named(kind_name))
            tables.push_back(table);
    }
    if (tables.empty())
        reader.fail(arcs.front()->line, "the timing arc from " + related_pin + " of " + arc_label + " has no " +
                                            kind_name + " table");
    if (tables.size() > 1)
        reader.fail(tables.front()->line, arc_label + " has " + std::to_string(tables.size()) + " " + kind_name +
                                              " tables from " + related_pin + " with " + quoted_when(when) +
                                              " (lines " + std::to_string(tables[0]->line) + " and " +
                                              std::to_string(tables[1]->line) + ")");
    const Group& table_group = *tables.front();

    if (table_group.arguments.size() != 1)
        reader.fail(table_group.line, kind_name + " takes one template name");
    Table table;
    table.template_name = table_group.arguments.front();

    size_t variables = 0;
    if (table.template_name != "scalar") {
        const Group* template_group = library.group("lu_table_template", table.template_name);
        if (!template_group)
            reader.fail(table_group.line, kind_name + ": no lu_table_template " + table.template_name + " in the library");
        variables = read_template(reader, *template_group).variables.size();
    }
    if (variables > 2)
        reader.fail(table_group.line, kind_name + ": template " + table.template_name + " has " +
                                          std::to_string(variables) + " variables; tables of more than two are not read");

    // own indices
    for (size_t number = 1; number <= variables; ++number) {
        std::string name = "index_" + std::to_string(number);
        const Attribute* index = table_group.attribute(name);
        if (!index)
            reader.fail(table_group.line, kind_name + " of the arc from " + related_pin + " of " + arc_label +
                                              " has no " + name + " of its own");
        (number == 1 ? table.index_1 : table.index_2) = reader.index(*index);
    }
    return table;
}

}
