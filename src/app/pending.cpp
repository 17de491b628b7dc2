#include "app/pending.h"

#include "mna/circuit.h"

#include <algorithm>
#include <fstream>
#include <regex>

namespace windowfit::app {

namespace {

std::vector<std::string> split_key(const std::string& key)
{
    std::vector<std::string> fields;
    size_t start = 0;
    while (true) {
        size_t colon = key.find(':', start);
        fields.push_back(key.substr(start, colon - start));
        if (colon == std::string::npos)
            return fields;
        start = colon + 1;
    }
}

// a measured figure: a number followed by a percent sign or a unit
bool states_a_figure(const std::string& text)
{
    static const std::regex figure(R"((^|[^\w.])[-+]?[0-9]+(\.[0-9]+)?\s?(%|[fpnum]?[sVAF])(\W|$))");
    return std::regex_search(text, figure);
}

const std::vector<std::string> signoff_checks = {"lock", "logic", "liberty", "arcs", "reference", "spec",
                                                 "rebuilt", "goals", "faults"};

bool is_signoff_check(const std::string& name)
{
    return std::find(signoff_checks.begin(), signoff_checks.end(), name) != signoff_checks.end();
}

bool ends_with(const std::string& text, const std::string& end)
{
    return text.size() >= end.size() && text.compare(text.size() - end.size(), end.size(), end) == 0;
}

bool names_config(const std::string& name, const std::string& config_name)
{
    return name == config_name || name.rfind(config_name + "-", 0) == 0;
}

}

std::vector<PendingRow> read_pending(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw mna::InputError({path, 0}, "cannot read the pending list");

    std::vector<PendingRow> rows;
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        size_t start = line.find_first_not_of(" \t");
        if (start == std::string::npos || line[start] == '#')
            continue;
        if (start != 0)
            throw mna::InputError({path, number}, "a row starts with its key");
        size_t key_end = line.find_first_of(" \t");
        size_t reason_start = key_end == std::string::npos ? std::string::npos : line.find_first_not_of(" \t", key_end);
        if (reason_start == std::string::npos)
            throw mna::InputError({path, number}, "row " + line.substr(0, key_end) + " has no reason");
        std::string key = line.substr(0, key_end);
        if (key.find(':') == std::string::npos || key.front() == ':' || key.back() == ':')
            throw mna::InputError({path, number}, "key " + key + " is not NAME:CHECK[:ITEM]");
        std::string reason = line.substr(reason_start);
        reason.erase(reason.find_last_not_of(" \t\r") + 1);
        rows.push_back({number, key, reason});
    }
    return rows;
}

std::vector<std::string> pending_violations(const std::vector<PendingRow>& rows, const std::string& config_name,
                                            const std::string& path)
{
    std::vector<std::string> violations;
    auto reject = [&](const PendingRow& row, const std::string& why) {
        violations.push_back(path + ":" + std::to_string(row.line) + ": " + row.key + ": " + why);
    };

    for (const auto& row : rows) {
        std::vector<std::string> fields = split_key(row.key);
        const std::string& name = fields[0];
        bool tool = row.reason.rfind("tool:", 0) == 0;

        if (name == "plan" || name == "miss") {
            if (fields.size() < 2 || fields[1].empty())
                reject(row, "names no part or case");
            else if (is_signoff_check(fields[1]))
                reject(row, "uses signoff's check name " + fields[1] + " where a project key names a part or case");
            continue;
        }
        if (!names_config(name, config_name)) {
            reject(row, "is neither a project row (plan:, miss:) nor a row of " + config_name);
            continue;
        }

        const std::string& check = fields[1];
        std::string item = fields.size() > 2 ? row.key.substr(name.size() + check.size() + 2) : "";
        if (check == "liberty" && ends_with(item, "/present")) {
            if (item.size() == std::string("/present").size())
                reject(row, "names no part before /present");
            else if (!states_a_figure(row.reason))
                reject(row, "a left-out part states its measured error with its unit");
            continue;
        }
        if (tool && (check == "logic" || check == "arcs")) {
            if (row.reason.find_first_not_of(" \t", 5) == std::string::npos)
                reject(row, "a 'tool:' row says what was seen");
            continue;
        }
        if (check == "arcs" || check == "reference" || check == "spec" || check == "goals")
            reject(row, "names an accuracy check, which fails CI when missed and is never pending");
        else
            reject(row, "names signoff's " + check + " check rather than a part not built or left out");
    }
    return violations;
}

std::vector<std::string> left_out_differences(const std::vector<PendingRow>& listed,
                                              const std::vector<PendingRow>& generated, const std::string& config_name)
{
    auto left_out_keys = [&](const std::vector<PendingRow>& rows) {
        std::vector<std::string> keys;
        for (const auto& row : rows) {
            std::vector<std::string> fields = split_key(row.key);
            if (fields.size() >= 3 && names_config(fields[0], config_name) && fields[1] == "liberty" &&
                ends_with(row.key, "/present"))
                keys.push_back(row.key);
        }
        std::sort(keys.begin(), keys.end());
        return keys;
    };
    std::vector<std::string> on_list = left_out_keys(listed);
    std::vector<std::string> from_run = left_out_keys(generated);

    std::vector<std::string> differences;
    for (const auto& key : from_run)
        if (!std::binary_search(on_list.begin(), on_list.end(), key))
            differences.push_back(key + ": left out by the run and not on the pending list");
    for (const auto& key : on_list)
        if (!std::binary_search(from_run.begin(), from_run.end(), key))
            differences.push_back(key + ": on the pending list but not left out by the run");
    return differences;
}

}
