#pragma once

#include <toml++/toml.hpp>

#include <string>
#include <vector>

namespace windowfit::config {

// an error at the line of node in file, or at line 0 without a node
[[noreturn]] void config_error(const std::string& file, const toml::node* node, const std::string& message);

// the whole file; a missing file is an error at line 0 and a parse error
// is one at the line where the parser stopped
toml::table read_table(const std::string& file);

bool has(const toml::table& table, const std::string& key);

// a missing key is an error at the table's line, a value of another type
// one at the value's line
std::string text_of(const std::string& file, const toml::table& table, const std::string& key);
std::vector<std::string> texts_of(const std::string& file, const toml::table& table, const std::string& key);
double number_of(const std::string& file, const toml::table& table, const std::string& key);

}
