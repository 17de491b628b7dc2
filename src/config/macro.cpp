#include "config/macro.h"

#include "config/toml_values.h"

#include <cctype>
#include <cmath>
#include <cstdlib>

namespace windowfit::config {

namespace {

std::string lowercase(std::string text)
{
    for (char& letter : text)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

// $NAME and ${NAME} from the environment
std::string expanded(const std::string& file, const toml::table& table, const std::string& key)
{
    std::string text = text_of(file, table, key);
    std::string out;
    for (size_t at = 0; at < text.size(); ++at) {
        if (text[at] != '$') {
            out += text[at];
            continue;
        }
        bool braced = at + 1 < text.size() && text[at + 1] == '{';
        size_t start = at + (braced ? 2 : 1), end = start;
        while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_'))
            ++end;
        if (end == start || (braced && (end >= text.size() || text[end] != '}')))
            config_error(file, table.get(key), key + ": a '$' that names no variable");
        std::string name = text.substr(start, end - start);
        const char* value = std::getenv(name.c_str());
        if (!value)
            config_error(file, table.get(key), key + ": $" + name + " is not set");
        out += value;
        at = braced ? end : end - 1;
    }
    return out;
}

// a key the reader does not know is an error at its line, so that a
// misspelt key never falls back to a default
void known_keys(const std::string& file, const toml::table& table, std::initializer_list<const char*> keys)
{
    for (const auto& [key, value] : table) {
        bool known = false;
        for (const char* name : keys)
            known = known || key.str() == name;
        if (!known)
            config_error(file, &value, "unknown key " + std::string(key.str()));
    }
}

const toml::table& table_of(const std::string& file, const toml::table& root, const std::string& key)
{
    const toml::table* table = root.get_as<toml::table>(key);
    if (!table)
        config_error(file, root.get(key) ? root.get(key) : &root, "[" + key + "] must be a table");
    return *table;
}

double positive(const std::string& file, const toml::table& table, const std::string& key)
{
    double value = number_of(file, table, key);
    if (!(value > 0) || !std::isfinite(value))
        config_error(file, table.get(key), key + " must be a positive number, found " + std::to_string(value));
    return value;
}

}

Macro read_macro(const std::string& file)
{
    toml::table root = read_table(file);
    known_keys(file, root, {"name", "spice", "lef", "liberty", "corners", "output", "power", "clock", "capture",
                            "stimulus", "checks"});
    Macro macro;
    macro.file = file;
    macro.name = lowercase(text_of(file, root, "name"));
    macro.spice = expanded(file, root, "spice");
    macro.lef = expanded(file, root, "lef");
    macro.liberty = expanded(file, root, "liberty");
    macro.corners = texts_of(file, root, "corners");
    if (macro.corners.empty())
        config_error(file, root.get("corners"), "corners must name at least one corner");
    macro.output = text_of(file, root, "output");

    const toml::table& power = table_of(file, root, "power");
    known_keys(file, power, {"supply", "ground"});
    macro.supply = lowercase(text_of(file, power, "supply"));
    macro.ground = lowercase(text_of(file, power, "ground"));

    const toml::array* clocks = root.get_as<toml::array>("clock");
    if (!clocks || clocks->empty())
        config_error(file, root.get("clock") ? root.get("clock") : &root, "no [[clock]]");
    for (const auto& item : *clocks) {
        const toml::table* clock = item.as_table();
        if (!clock)
            config_error(file, &item, "[[clock]] must be a table");
        known_keys(file, *clock, {"pin", "port"});
        double port = number_of(file, *clock, "port");
        if (port < 0 || port != std::floor(port))
            config_error(file, clock->get("port"), "port must be a whole number from 0");
        macro.clocks.push_back({lowercase(text_of(file, *clock, "pin")), static_cast<int>(port)});
    }

    const toml::table& capture = table_of(file, root, "capture");
    known_keys(file, capture, {"cell", "data", "clock", "output"});
    macro.capture.subcircuit = lowercase(text_of(file, capture, "cell"));
    macro.capture.data = lowercase(text_of(file, capture, "data"));
    macro.capture.clock = lowercase(text_of(file, capture, "clock"));
    macro.capture.output = lowercase(text_of(file, capture, "output"));

    const toml::table& stimulus = table_of(file, root, "stimulus");
    known_keys(file, stimulus, {"transition", "period", "step"});
    macro.transition = positive(file, stimulus, "transition");
    macro.period = positive(file, stimulus, "period");
    macro.step = positive(file, stimulus, "step");

    const toml::table& checks = table_of(file, root, "checks");
    known_keys(file, checks, {"merge", "depth"});
    macro.merge_checks = texts_of(file, checks, "merge");
    macro.depth_checks = texts_of(file, checks, "depth");
    macro.checks_line = static_cast<int>(checks.source().begin.line);
    return macro;
}

}
