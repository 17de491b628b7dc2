#include "liberty/writer.h"

#include <charconv>
#include <cmath>
#include <set>
#include <utility>

namespace windowfit::liberty {

namespace {

std::string place_of(const std::string& cell, const std::string& pin, const std::string& arc,
                     const std::string& table)
{
    std::string place;
    auto add = [&](const std::string& part) {
        if (part.empty())
            return;
        place += place.empty() ? "" : ", ";
        place += part;
    };
    add(cell.empty() ? "" : "cell " + cell);
    add(pin.empty() ? "" : "pin " + pin);
    add(arc);
    add(table);
    return place.empty() ? "" : place + ": ";
}

bool is_word(const std::string& text)
{
    if (text.empty())
        return false;
    for (char letter : text) {
        bool plain = (letter >= 'a' && letter <= 'z') || (letter >= 'A' && letter <= 'Z') ||
                     (letter >= '0' && letter <= '9') || letter == '_';
        if (!plain)
            return false;
    }
    return true;
}

class Writer {
public:
    explicit Writer(const Library& library) : library_(library) {}

    std::string write()
    {
        // cells first, so the templates they use are known before the header is written
        depth_ = 1;
        for (const Cell& each : library_.cells)
            cell(each);
        std::string cells = std::move(text_);

        text_.clear();
        cell_.clear();
        pin_.clear();
        depth_ = 0;
        open("library (" + quoted(library_.name, "library name") + ")");
        for (const std::string& text : library_.comments)
            comment(text, "library comment");
        header();
        templates();
        text_ += cells;
        close();
        return std::move(text_);
    }

private:
    const Library& library_;
    std::string text_;
    int depth_ = 0;
    std::string cell_;
    std::string pin_;
    std::string arc_;
    std::set<std::string> used_templates_;

    [[noreturn]] void fail(const std::string& what, const std::string& message) const
    {
        throw WriteError(cell_, pin_, arc_, what, message);
    }

    std::string number(double value, const std::string& what, const std::string& detail = "value") const
    {
        if (!std::isfinite(value))
            fail(what, detail + " is not finite (" + std::string(std::isnan(value) ? "nan" : "inf") + ")");
        return format_number(value);
    }

    std::string quoted(const std::string& text, const std::string& what) const
    {
        if (text.empty())
            fail(what, "is empty");
        if (text.find_first_of("\"\\\n") != std::string::npos)
            fail(what, "'" + text + "' holds a quote, backslash or line break");
        return "\"" + text + "\"";
    }

    std::string word(const std::string& text, const std::string& what) const
    {
        if (!is_word(text))
            fail(what, "'" + text + "' is not a word of letters, digits and underscores");
        return text;
    }

    std::string list(const std::vector<double>& values, const std::string& what, const std::string& index) const
    {
        std::string text;
        for (size_t i = 0; i < values.size(); ++i) {
            text += i == 0 ? "" : ", ";
            text += number(values[i], what, index + " point " + std::to_string(i + 1));
        }
        return "\"" + text + "\"";
    }

    void line(const std::string& text)
    {
        text_.append(2 * depth_, ' ');
        text_ += text;
        text_ += '\n';
    }

    void open(const std::string& head)
    {
        line(head + " {");
        ++depth_;
    }

    void close()
    {
        --depth_;
        line("}");
    }

    void attribute(const std::string& name, const std::string& value)
    {
        line(name + " : " + value + ";");
    }

    void comment(const std::string& text, const std::string& what)
    {
        if (text.find("*/") != std::string::npos)
            fail(what, "'" + text + "' holds */, which would end the comment");
        line("/* " + text + " */");
    }

    void header()
    {
        const Header& header = library_.header;
        const Units& units = header.units;
        attribute("delay_model", "table_lookup");
        attribute("time_unit", quoted(units.time, "time_unit"));
        attribute("voltage_unit", quoted(units.voltage, "voltage_unit"));
        attribute("current_unit", quoted(units.current, "current_unit"));
        attribute("leakage_power_unit", quoted(units.leakage_power, "leakage_power_unit"));
        attribute("pulling_resistance_unit", quoted(units.pulling_resistance, "pulling_resistance_unit"));
        line("capacitive_load_unit (" + number(units.capacitance_value, "capacitive_load_unit") + ", " +
             word(units.capacitance_name, "capacitive_load_unit") + ");");

        // thresholds
        const Thresholds& thresholds = header.thresholds;
        const std::pair<const char*, double> percentages[] = {
            {"input_threshold_pct_rise", thresholds.input_rise},
            {"input_threshold_pct_fall", thresholds.input_fall},
            {"output_threshold_pct_rise", thresholds.output_rise},
            {"output_threshold_pct_fall", thresholds.output_fall},
            {"slew_lower_threshold_pct_rise", thresholds.slew_lower_rise},
            {"slew_upper_threshold_pct_rise", thresholds.slew_upper_rise},
            {"slew_lower_threshold_pct_fall", thresholds.slew_lower_fall},
            {"slew_upper_threshold_pct_fall", thresholds.slew_upper_fall},
            {"slew_derate_from_library", thresholds.slew_derate},
        };
        for (const auto& [name, value] : percentages)
            attribute(name, number(value, name));

        // operating point
        const OperatingConditions& conditions = header.conditions;
        attribute("nom_process", number(conditions.process, "nom_process"));
        attribute("nom_voltage", number(conditions.voltage, "nom_voltage"));
        attribute("nom_temperature", number(conditions.temperature, "nom_temperature"));
        std::string conditions_name = quoted(conditions.name, "operating_conditions");
        open("operating_conditions (" + conditions_name + ")");
        attribute("process", number(conditions.process, "process"));
        attribute("voltage", number(conditions.voltage, "voltage"));
        attribute("temperature", number(conditions.temperature, "temperature"));
        close();
        attribute("default_operating_conditions", conditions_name);
        attribute("default_max_transition", number(header.default_max_transition, "default_max_transition"));

        std::string supply = number(conditions.voltage, "voltage_map");
        line("voltage_map (VPWR, " + supply + ");");
        line("voltage_map (VPB, " + supply + ");");
        line("voltage_map (VGND, 0);");
        line("voltage_map (VNB, 0);");
    }

    void templates()
    {
        for (const std::string& name : used_templates_) {
            const Template& definition = library_.header.templates.at(name);
            std::string what = "lu_table_template " + name;
            open("lu_table_template (" + quoted(name, what) + ")");
            for (size_t i = 0; i < definition.variables.size(); ++i)
                attribute("variable_" + std::to_string(i + 1), word(definition.variables[i], what));
            for (size_t i = 0; i < definition.indices.size(); ++i) {
                std::string index = "index_" + std::to_string(i + 1);
                line(index + " (" + list(definition.indices[i], what, index) + ");");
            }
            close();
        }
    }

    void cell(const Cell& cell)
    {
        cell_ = cell.name;
        pin_.clear();
        arc_.clear();
        open("cell (" + quoted(cell.name, "cell name") + ")");
        for (const std::string& text : cell.comments)
            comment(text, "comment");
        attribute("area", number(cell.area, "area"));

        for (const PgPin& pg_pin : cell.pg_pins) {
            open("pg_pin (" + quoted(pg_pin.name, "pg_pin name") + ")");
            attribute("pg_type", word(pg_pin.pg_type, "pg_pin " + pg_pin.name + " pg_type"));
            attribute("voltage_name", word(pg_pin.voltage_name, "pg_pin " + pg_pin.name + " voltage_name"));
            close();
        }

        if (cell.flip_flop) {
            const FlipFlop& flip_flop = *cell.flip_flop;
            open("ff (" + quoted(flip_flop.state, "ff") + ", " + quoted(flip_flop.inverted_state, "ff") + ")");
            attribute("clocked_on", quoted(flip_flop.clocked_on, "ff clocked_on"));
            attribute("next_state", quoted(flip_flop.next_state, "ff next_state"));
            close();
        }

        for (const LeakageState& state : cell.leakage) {
            open("leakage_power ()");
            if (!state.when.empty())
                attribute("when", quoted(state.when, "leakage_power when"));
            attribute("value", number(state.value, "leakage_power value"));
            close();
        }

        for (const Pin& each : cell.pins)
            pin(each);
        close();
    }

    void pin(const Pin& pin)
    {
        pin_ = pin.name;
        arc_.clear();
        open("pin (" + quoted(pin.name, "pin name") + ")");
        attribute("direction", word(pin.direction, "direction"));
        if (pin.clock)
            attribute("clock", "true");

        const std::pair<const char*, const std::optional<double>&> values[] = {
            {"capacitance", pin.capacitance},
            {"rise_capacitance", pin.rise_capacitance},
            {"fall_capacitance", pin.fall_capacitance},
            {"max_transition", pin.max_transition},
            {"max_capacitance", pin.max_capacitance},
        };
        for (const auto& [name, value] : values) {
            if (value)
                attribute(name, number(*value, name));
        }

        if (!pin.function.empty())
            attribute("function", quoted(pin.function, "function"));
        if (!pin.related_power_pin.empty())
            attribute("related_power_pin", quoted(pin.related_power_pin, "related_power_pin"));
        if (!pin.related_ground_pin.empty())
            attribute("related_ground_pin", quoted(pin.related_ground_pin, "related_ground_pin"));

        for (const TimingArc& each : pin.timing)
            arc(each);
        close();
    }

    void arc(const TimingArc& arc)
    {
        std::string related = quoted(arc.related_pin, "timing related_pin");
        arc_ = "timing from " + arc.related_pin;
        open("timing ()");
        attribute("related_pin", related);
        if (!arc.timing_sense.empty())
            attribute("timing_sense", word(arc.timing_sense, "timing_sense"));
        if (!arc.timing_type.empty())
            attribute("timing_type", word(arc.timing_type, "timing_type"));
        if (!arc.when.empty())
            attribute("when", quoted(arc.when, "when"));
        table("cell_rise", arc.cell_rise);
        table("cell_fall", arc.cell_fall);
        table("rise_transition", arc.rise_transition);
        table("fall_transition", arc.fall_transition);
        close();
        arc_.clear();
    }

    void table(const std::string& kind, const Table& table)
    {
        if (table.template_name.empty())
            fail(kind, "names no template");
        auto found = library_.header.templates.find(table.template_name);
        if (found == library_.header.templates.end())
            fail(kind, "template " + table.template_name + " is not defined in the library");
        if (found->second.variables.size() != 2)
            fail(kind, "template " + table.template_name + " has " + std::to_string(found->second.variables.size()) +
                           " variables, not the 2 of a table with index_1 and index_2");

        // indices
        const std::pair<const char*, const std::vector<double>&> indices[] = {
            {"index_1", table.index_1},
            {"index_2", table.index_2},
        };
        for (const auto& [name, points] : indices) {
            if (points.empty())
                fail(kind, std::string(name) + " is empty");
            for (size_t i = 0; i < points.size(); ++i) {
                std::string point = std::string(name) + " point " + std::to_string(i + 1);
                number(points[i], kind, point);
                if (i > 0 && !(points[i] > points[i - 1]))
                    fail(kind, point + " (" + format_number(points[i]) + ") does not exceed the one before (" +
                                   format_number(points[i - 1]) + ")");
            }
        }

        // values
        if (table.values.size() != table.index_1.size())
            fail(kind, "values hold " + std::to_string(table.values.size()) + " rows for " +
                           std::to_string(table.index_1.size()) + " index_1 points");
        std::vector<std::string> rows;
        for (size_t i = 0; i < table.values.size(); ++i) {
            const std::vector<double>& row = table.values[i];
            if (row.size() != table.index_2.size())
                fail(kind, "row " + std::to_string(i + 1) + " holds " + std::to_string(row.size()) +
                               " values for " + std::to_string(table.index_2.size()) + " index_2 points");
            std::string text;
            for (size_t j = 0; j < row.size(); ++j) {
                text += j == 0 ? "" : ", ";
                text += number(row[j], kind,
                               "value at row " + std::to_string(i + 1) + ", column " + std::to_string(j + 1));
            }
            rows.push_back("\"" + text + "\"");
        }

        used_templates_.insert(table.template_name);
        open(kind + " (" + quoted(table.template_name, kind) + ")");
        line("index_1 (" + list(table.index_1, kind, "index_1") + ");");
        line("index_2 (" + list(table.index_2, kind, "index_2") + ");");

        // one row a line, continued with a backslash as shipped libraries do
        if (rows.size() == 1) {
            line("values (" + rows.front() + ");");
        } else {
            line("values (" + rows.front() + ", \\");
            ++depth_;
            for (size_t i = 1; i + 1 < rows.size(); ++i)
                line(rows[i] + ", \\");
            line(rows.back() + ");");
            --depth_;
        }
        close();
    }
};

}

WriteError::WriteError(const std::string& cell_name, const std::string& pin_name, const std::string& arc_name,
                       const std::string& table_name, const std::string& message)
    : std::runtime_error(place_of(cell_name, pin_name, arc_name, table_name) + message),
      cell(cell_name),
      pin(pin_name),
      arc(arc_name),
      table(table_name)
{
}

std::string format_number(double value)
{
    if (!std::isfinite(value))
        throw std::invalid_argument("a Liberty number must be finite");
    char buffer[32];
    std::to_chars_result result = std::to_chars(buffer, buffer + sizeof buffer, value, std::chars_format::general, 10);
    return std::string(buffer, result.ptr);
}

std::string write_library(const Library& library)
{
    return Writer(library).write();
}

}
