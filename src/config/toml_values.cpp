#include "config/toml_values.h"

#include "mna/circuit.h"

#include <cmath>

namespace windowfit::config {

void config_error(const std::string& file, const toml::node* node, const std::string& message)
{
    int line = node ? static_cast<int>(node->source().begin.line) : 0;
    throw mna::InputError({file, line}, message);
}

toml::table read_table(const std::string& file)
{
    try {
        return toml::parse_file(file);
    } catch (const toml::parse_error& error) {
        throw mna::InputError({file, static_cast<int>(error.source().begin.line)}, std::string(error.description()));
    }
}

bool has(const toml::table& table, const std::string& key)
{
    return table.get(key) != nullptr;
}

std::string text_of(const std::string& file, const toml::table& table, const std::string& key)
{
    const toml::node* node = table.get(key);
    if (!node || !node->is_string())
        config_error(file, node ? node : &table, key + " must be a string");
    return node->value<std::string>().value();
}

std::vector<std::string> texts_of(const std::string& file, const toml::table& table, const std::string& key)
{
    const toml::node* node = table.get(key);
    if (!node || !node->is_array())
        config_error(file, node ? node : &table, key + " must be an array of strings");
    std::vector<std::string> texts;
    for (const auto& item : *node->as_array()) {
        if (!item.is_string())
            config_error(file, &item, key + " must hold strings only");
        texts.push_back(item.value<std::string>().value());
    }
    return texts;
}

double number_of(const std::string& file, const toml::table& table, const std::string& key)
{
    const toml::node* node = table.get(key);
    if (!node || !(node->is_integer() || node->is_floating_point()))
        config_error(file, node ? node : &table, key + " must be a number");
    double number = node->value<double>().value();
    if (!std::isfinite(number))
        config_error(file, node, key + " must be a finite number");
    return number;
}

}
