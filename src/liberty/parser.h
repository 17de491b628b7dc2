#pragma once

#include <optional>
#include <set>
#include <string>
#include <string_view>
#include <vector>

namespace windowfit::liberty {

// name : value ; keeps one value and name (a, b) ; keeps its arguments, each
// with its quotes removed and its continuation lines joined; words of one
// value or argument not split by a comma are joined by single spaces
struct Attribute {
    std::string name;
    std::vector<std::string> values;
    bool complex = false;
    int line = 0;
};

// define (attribute, group, type) ;
struct Define {
    std::string attribute;
    std::string group;
    std::string type;
    int line = 0;
};

struct Group {
    std::string name;
    std::vector<std::string> arguments;
    std::vector<Attribute> attributes;
    std::vector<Define> defines;
    std::vector<Group> groups;
    int line = 0;

    // the first attribute or group of that name, or null
    const Attribute* attribute(std::string_view name) const;
    const Group* group(std::string_view name) const;

    // the groups of that name, and the first of them whose first argument is
    // argument
    std::vector<const Group*> groups_named(std::string_view name) const;
    const Group* group(std::string_view name, std::string_view argument) const;
};

// selected_cells is set by a parse of the header and some cells, and holds
// the names asked for, read or not
struct Document {
    std::string file;
    Group library;
    std::optional<std::set<std::string>> selected_cells;

    bool cell_was_read(const std::string& name) const;
};

// the text must hold one library group; file names the text in errors
Document parse_text(const std::string& text, const std::string& file);
Document parse_file(const std::string& file);

// the library's own attributes and groups and the named cells; every other
// cell group is passed over by brace counting and is not built
Document parse_text(const std::string& text, const std::string& file, const std::set<std::string>& cells);
Document parse_file(const std::string& file, const std::set<std::string>& cells);

}
