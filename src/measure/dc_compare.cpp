#include "measure/dc_compare.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>

namespace windowfit::measure {

void DcErrors::add(const std::string& unknown, double difference)
{
    double size = std::abs(difference) * 1e15;
    if (unknown.rfind("v(", 0) == 0)
        voltage_fv = std::max(voltage_fv, size);
    else
        current_fa = std::max(current_fa, size);
}

void DcErrors::widen(const DcErrors& other)
{
    voltage_fv = std::max(voltage_fv, other.voltage_fv);
    current_fa = std::max(current_fa, other.current_fa);
}

DcComparison compare_dc(const std::vector<std::string>& names, const std::vector<double>& values,
                        const std::map<std::string, double>& reference, const std::string& label)
{
    DcComparison comparison;
    for (size_t index = 0; index < names.size(); ++index) {
        auto found = reference.find(names[index]);
        if (found == reference.end())
            throw std::runtime_error(label + ": the reference has no " + names[index]);
        comparison.errors.add(names[index], values[index] - found->second);
        comparison.record[names[index]] = {{"windowfit", values[index]}, {"ngspice", found->second}};
    }
    return comparison;
}

HandValues read_hand_values(const std::string& path)
{
    HandValues hand;
    hand.file = path;
    toml::table table;
    try {
        table = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw mna::InputError({path, static_cast<int>(error.source().begin.line)}, std::string(error.description()));
    }

    for (const auto& [deck, entries] : table) {
        int deck_line = static_cast<int>(entries.source().begin.line);
        const toml::table* values = entries.as_table();
        if (!values)
            throw mna::InputError({path, deck_line}, std::string(deck.str()) + " is not a table of hand values");
        hand.deck_lines[std::string(deck.str())] = deck_line;
        auto& target = hand.decks[std::string(deck.str())];
        for (const auto& [unknown, value] : *values) {
            int line = static_cast<int>(value.source().begin.line);
            auto text = value.value<std::string>();
            if (!text)
                throw mna::InputError({path, line}, std::string(unknown.str()) + " is not a fraction in quotes");
            try {
                target[std::string(unknown.str())] = {mna::Rational(*text), line};
            } catch (const std::exception&) {
                throw mna::InputError({path, line}, std::string(unknown.str()) + " = " + *text + " is not a fraction");
            }
        }
    }
    return hand;
}

DcErrors compare_hand(const std::vector<std::string>& names, const std::vector<double>& values,
                      const std::map<std::string, HandValues::Value>& expected, const std::string& file)
{
    DcErrors errors;
    for (const auto& [unknown, value] : expected) {
        auto position = std::find(names.begin(), names.end(), unknown);
        if (position == names.end())
            throw mna::InputError({file, value.line}, "the deck has no unknown " + unknown);
        double computed = values[static_cast<size_t>(position - names.begin())];
        errors.add(unknown, computed - static_cast<double>(value.value));
    }
    return errors;
}

}
