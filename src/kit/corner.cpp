#include "kit/corner.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <optional>
#include <regex>
#include <set>
#include <string_view>

namespace windowfit::kit {

namespace fs = std::filesystem;

namespace {

std::string located(const mna::SourceLocation& where, const std::string& message)
{
    if (where.file.empty())
        return message;
    return where.file + ":" + std::to_string(where.line) + ": " + message;
}

std::string lower(std::string text)
{
    for (char& character : text)
        character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return text;
}

std::string trim(const std::string& text)
{
    size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::string number_text(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

std::optional<double> parse_number(std::string_view text)
{
    double value = 0;
    const char* end = text.data() + text.size();
    auto [stop, error] = std::from_chars(text.data(), end, value);
    if (error != std::errc() || stop != end || !std::isfinite(value))
        return std::nullopt;
    return value;
}

std::string join(const std::vector<std::string>& words)
{
    std::string text;
    for (const std::string& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

// spice files

struct Card {
    int line = 0;
    std::vector<std::string> words;  // first word in lower case, quotes removed
};

struct Section {
    std::string name;
    int line = 0;
    size_t begin = 0;  // cards inside the section
    size_t end = 0;
};

struct SpiceFile {
    fs::path path;
    std::vector<Card> cards;
    std::vector<Section> sections;

    const Section* find(const std::string& name) const
    {
        for (const Section& section : sections) {
            if (lower(section.name) == lower(name))
                return &section;
        }
        return nullptr;
    }

    std::vector<std::string> section_names() const
    {
        std::vector<std::string> names;
        for (const Section& section : sections)
            names.push_back(section.name);
        return names;
    }
};

// words of a dot card; a word starting with $ or ; ends the card, as a comment
std::vector<std::string> card_words(const std::string& text, const mna::SourceLocation& where)
{
    std::vector<std::string> words;
    size_t at = 0;
    while (true) {
        at = text.find_first_not_of(" \t\r", at);
        if (at == std::string::npos)
            break;
        char first = text[at];
        if (first == '"' || first == '\'') {
            size_t close = text.find(first, at + 1);
            if (close == std::string::npos)
                throw CornerError(where, "unterminated quote in '" + trim(text) + "'");
            words.push_back(text.substr(at + 1, close - at - 1));
            at = close + 1;
            continue;
        }
        if (first == '$' || first == ';')
            break;
        size_t stop = text.find_first_of(" \t\r", at);
        words.push_back(text.substr(at, stop == std::string::npos ? std::string::npos : stop - at));
        at = stop;
    }
    if (!words.empty())
        words.front() = lower(words.front());
    return words;
}

// the dot cards of a file and its .lib NAME ... .endl NAME sections; from
// names the card that asked for the file, for the error if it is missing
SpiceFile read_spice_file(const fs::path& path, const mna::SourceLocation& from, const std::string& role)
{
    std::ifstream in(path);
    if (!in) {
        if (from.file.empty())
            throw CornerError({path.string(), 0}, "cannot read the " + role);
        throw CornerError(from, "cannot read the " + role + " " + path.string());
    }

    SpiceFile file;
    file.path = path;
    std::optional<Section> open;
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        size_t first = text.find_first_not_of(" \t\r");
        if (first == std::string::npos || text[first] != '.')
            continue;

        mna::SourceLocation here{path.string(), line};
        Card card{line, card_words(text, here)};
        const std::string& keyword = card.words.front();

        if (keyword == ".lib" && card.words.size() == 1)
            throw CornerError(here, ".lib needs a section name or a file and a section");
        if (keyword == ".lib" && card.words.size() == 2) {
            if (open)
                throw CornerError(here, "section " + card.words[1] + " starts inside section " + open->name +
                                            " of line " + std::to_string(open->line));
            open = Section{card.words[1], line, file.cards.size() + 1, 0};
        } else if (keyword == ".endl") {
            if (!open)
                throw CornerError(here, ".endl outside a section");
            if (card.words.size() > 1 && lower(card.words[1]) != lower(open->name))
                throw CornerError(here, ".endl " + card.words[1] + " closes section " + open->name + " of line " +
                                            std::to_string(open->line));
            open->end = file.cards.size();
            file.sections.push_back(*open);
            open.reset();
        }
        file.cards.push_back(std::move(card));
    }
    if (open)
        throw CornerError({path.string(), open->line}, "section " + open->name + " has no .endl");
    return file;
}

fs::path resolve(const fs::path& including, const std::string& name)
{
    fs::path path(name);
    if (path.is_relative())
        path = including.parent_path() / path;
    return path.lexically_normal();
}

// ngspice reads an included file where the card stands and a .lib FILE
// SECTION card's section likewise, so a depth-first walk gives its order
class Walk {
public:
    std::vector<fs::path> files;

    void section(const fs::path& library, const std::string& name, const mna::SourceLocation& from)
    {
        std::string key = library.string() + "\n" + lower(name);
        if (done_.count(key))
            return;
        if (std::find(open_.begin(), open_.end(), key) != open_.end())
            throw CornerError(from, "section " + name + " of " + library.string() + " loads itself");

        const SpiceFile& file = library_file(library, from);
        const Section* found = file.find(name);
        if (!found) {
            std::string message = "no section " + name + " in the model library " + library.string() +
                                  " (it has " + join(file.section_names()) + ")";
            throw CornerError(from, message);
        }

        add(library);
        open_.push_back(key);
        follow(file, found->begin, found->end);
        open_.pop_back();
        done_.insert(key);
    }

    void include(const fs::path& path, const mna::SourceLocation& from)
    {
        std::string key = path.string();
        if (done_.count(key))
            return;
        if (std::find(open_.begin(), open_.end(), key) != open_.end())
            throw CornerError(from, path.string() + " includes itself");
        if (!fs::is_regular_file(path))
            throw CornerError(from, "included file " + path.string() + " does not exist");

        SpiceFile file = read_spice_file(path, from, "included file");

        // ngspice rejects .lib NAME in a file it reads through .include
        if (!file.sections.empty())
            throw CornerError({path.string(), file.sections.front().line},
                              "section " + file.sections.front().name + " in a file read through .include");

        add(path);
        open_.push_back(key);
        follow(file, 0, file.cards.size());
        open_.pop_back();
        done_.insert(key);
    }

private:
    std::set<std::string> listed_;
    std::set<std::string> done_;
    std::vector<std::string> open_;
    std::map<std::string, SpiceFile> libraries_;

    void add(const fs::path& path)
    {
        if (listed_.insert(path.string()).second)
            files.push_back(path);
    }

    const SpiceFile& library_file(const fs::path& library, const mna::SourceLocation& from)
    {
        auto found = libraries_.find(library.string());
        if (found != libraries_.end())
            return found->second;
        if (!from.file.empty() && !fs::is_regular_file(library))
            throw CornerError(from, "library " + library.string() + " does not exist");
        return libraries_.emplace(library.string(), read_spice_file(library, from, "model library")).first->second;
    }

    void follow(const SpiceFile& file, size_t begin, size_t end)
    {
        for (size_t index = begin; index < end; ++index) {
            const Card& card = file.cards[index];
            const std::string& keyword = card.words.front();
            mna::SourceLocation here{file.path.string(), card.line};

            // ngspice takes any card starting .inc as .include
            if (keyword.compare(0, 4, ".inc") == 0) {
                if (card.words.size() < 2)
                    throw CornerError(here, keyword + " without a file name");
                include(resolve(file.path, card.words[1]), here);
            } else if (keyword == ".lib" && card.words.size() >= 3) {
                section(resolve(file.path, card.words[1]), card.words[2], here);
            }
        }
    }
};

// corner names

struct KitName {
    std::string section;
    double temperature = 0;
    double supply = 0;
};

// the kit writes the temperature as three digits or n and two digits
std::optional<KitName> split_kit_name(const std::string& name)
{
    static const std::regex pattern("(.+)_(n[0-9]{2}|[0-9]{3})C_([0-9])v([0-9]{2})");
    std::smatch match;
    if (!std::regex_match(name, match, pattern))
        return std::nullopt;

    KitName fields;
    fields.section = match[1];
    std::string temperature = match[2];
    if (temperature.front() == 'n')
        fields.temperature = -std::stod(temperature.substr(1));
    else
        fields.temperature = std::stod(temperature);
    fields.supply = std::stod(match[3].str() + "." + match[4].str());
    return fields;
}

// at least the given digits before and after the point, and up to six
// decimals where the value has them
std::string decimal_field(double magnitude, size_t whole_digits, size_t fraction_digits, char point)
{
    char text[512];
    std::snprintf(text, sizeof text, "%.6f", magnitude);
    std::string digits = text;
    size_t dot = digits.find('.');
    std::string whole = digits.substr(0, dot);
    std::string fraction = digits.substr(dot + 1);
    while (fraction.size() > fraction_digits && fraction.back() == '0')
        fraction.pop_back();
    while (whole.size() < whole_digits)
        whole.insert(whole.begin(), '0');
    return fraction.empty() ? whole : whole + point + fraction;
}

std::string temperature_field(double temperature)
{
    double rounded = std::round(temperature * 1e6) / 1e6;
    if (rounded < 0)
        return "n" + decimal_field(-temperature, 2, 0, 'p');
    return decimal_field(std::abs(temperature), 3, 0, 'p');
}

std::string supply_field(double supply)
{
    return decimal_field(supply, 1, 2, 'v');
}

std::string library_section(const Pdk& pdk, const std::string& section, const std::string& corner)
{
    std::vector<std::string> sections = model_sections(pdk);
    for (const std::string& name : sections) {
        if (lower(name) == lower(section))
            return name;
    }
    throw CornerError("corner " + corner + ": unknown section " + section + "; the model library " +
                      pdk.model_library().string() + " has " + join(sections));
}

// liberty header

struct OperatingConditions {
    std::optional<double> voltage;
    std::optional<double> temperature;
    int voltage_line = 0;
    int temperature_line = 0;
};

// text outside /* */ comments, which may run over several lines
std::string without_comments(const std::string& text, bool& in_comment)
{
    std::string kept;
    size_t at = 0;
    while (at < text.size()) {
        if (in_comment) {
            size_t close = text.find("*/", at);
            if (close == std::string::npos)
                return kept;
            in_comment = false;
            at = close + 2;
        } else {
            size_t open = text.find("/*", at);
            kept += text.substr(at, open == std::string::npos ? std::string::npos : open - at);
            if (open == std::string::npos)
                return kept;
            in_comment = true;
            at = open + 2;
        }
    }
    return kept;
}

// the operating_conditions group named after the corner, read from the
// header only: the search stops at the first cell group
OperatingConditions read_operating_conditions(const fs::path& liberty, const std::string& corner)
{
    std::ifstream in(liberty);
    if (!in)
        throw CornerError({liberty.string(), 0}, "corner " + corner + ": cannot read the Liberty file");

    static const std::regex cell_group(R"(\s*cell\s*\(.*)");
    static const std::regex conditions_start(R"(\s*operating_conditions\b.*)");
    static const std::regex conditions_group(R"pattern(\s*operating_conditions\s*\(\s*"?([^")]*?)"?\s*\)\s*\{\s*)pattern");
    static const std::regex attribute(R"(\s*([A-Za-z_][A-Za-z0-9_]*)\s*:\s*([^;]*?)\s*;?\s*)");
    static const std::regex field_start(R"(\s*(voltage|temperature)\b.*)");

    const std::string prefix = "corner " + corner + ": ";
    const std::string group = "operating_conditions (\"" + corner + "\")";
    OperatingConditions conditions;
    bool in_comment = false;
    bool inside = false;
    bool selected = false;
    bool closed = false;
    int group_line = 0;
    int line = 0;
    std::string raw;
    while (std::getline(in, raw)) {
        ++line;
        std::string text = without_comments(raw, in_comment);
        mna::SourceLocation here{liberty.string(), line};

        if (!inside) {
            if (std::regex_match(text, cell_group))
                throw CornerError(here, prefix + "no " + group + " group before the first cell group");
            if (!std::regex_match(text, conditions_start))
                continue;
            std::smatch match;
            if (!std::regex_match(text, match, conditions_group))
                throw CornerError(here, prefix + "cannot read the operating_conditions group '" + trim(text) + "'");
            inside = true;
            selected = match[1] == corner;
            group_line = line;
            continue;
        }

        if (text.find('}') != std::string::npos) {
            closed = selected;
            if (selected)
                break;
            inside = false;
            continue;
        }
        if (!selected || !std::regex_match(text, field_start))
            continue;

        std::smatch match;
        std::optional<double> value;
        if (std::regex_match(text, match, attribute))
            value = parse_number(match[2].str());
        if (!value)
            throw CornerError(here, prefix + "cannot read the number in '" + trim(text) + "' of " + group);

        bool voltage = match[1] == "voltage";
        std::optional<double>& field = voltage ? conditions.voltage : conditions.temperature;
        if (field)
            throw CornerError(here, prefix + group + " gives " + match[1].str() + " twice");
        field = value;
        (voltage ? conditions.voltage_line : conditions.temperature_line) = line;
    }

    if (!selected)
        throw CornerError({liberty.string(), line}, prefix + "no " + group + " group in the file");
    if (!closed)
        throw CornerError({liberty.string(), group_line}, prefix + group + " is not closed");
    if (!conditions.voltage)
        throw CornerError({liberty.string(), group_line}, prefix + group + " has no voltage");
    if (!conditions.temperature)
        throw CornerError({liberty.string(), group_line}, prefix + group + " has no temperature");
    return conditions;
}

}

CornerError::CornerError(const mna::SourceLocation& location, const std::string& message)
    : std::runtime_error(located(location, message)), where(location)
{
}

fs::path Pdk::model_library() const
{
    return root / "libs.tech" / "combined" / "sky130.lib.spice";
}

fs::path Pdk::cell_netlist() const
{
    return root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice";
}

fs::path Pdk::cell_liberty(const std::string& corner) const
{
    return root / "libs.ref" / "sky130_fd_sc_hd" / "lib" / ("sky130_fd_sc_hd__" + corner + ".lib");
}

bool Corner::extrapolated() const
{
    return temperature < -40 || temperature > 125;
}

Pdk find_pdk(const std::string& kit)
{
    std::string name = kit;
    if (name.empty()) {
        const char* chosen = std::getenv("PDK");
        name = chosen && *chosen ? chosen : "sky130A";
    }
    const char* root_variable = std::getenv("PDK_ROOT");
    fs::path root = root_variable && *root_variable ? root_variable : "/opt/pdk";

    Pdk pdk{root / name};
    if (!fs::is_directory(pdk.root))
        throw CornerError("kit " + name + ": no folder " + pdk.root.string());
    if (!fs::is_regular_file(pdk.model_library()))
        throw CornerError("kit " + name + ": no combined model library " + pdk.model_library().string());
    return pdk;
}

std::vector<std::string> model_sections(const Pdk& pdk)
{
    return read_spice_file(pdk.model_library(), {}, "model library").section_names();
}

Corner kit_corner(const Pdk& pdk, const std::string& name)
{
    std::optional<KitName> fields = split_kit_name(name);
    if (!fields)
        throw CornerError("corner " + name +
                          ": not a kit corner name, which is section_temperature_supply as in tt_025C_1v80 or "
                          "ss_n40C_1v28: the temperature as three digits, or n and two digits below zero, then C, "
                          "and the supply as digit v two digits");

    Corner corner;
    corner.name = name;
    corner.section = library_section(pdk, fields->section, name);
    corner.liberty = pdk.cell_liberty(name);
    if (!fs::exists(corner.liberty)) {
        char supply[32];
        std::snprintf(supply, sizeof supply, "%.2f", fields->supply);
        std::string explicit_form = corner.section + ":" + supply + ":" + number_text(fields->temperature);
        throw CornerError({corner.liberty.string(), 0},
                          "corner " + name + ": the kit has no sky130_fd_sc_hd Liberty file at this corner; "
                          "write " + explicit_form + " (section:supply:temperature) for a corner without kit tables");
    }

    OperatingConditions conditions = read_operating_conditions(corner.liberty, name);
    const std::string file = corner.liberty.string();
    if (std::abs(*conditions.voltage - fields->supply) > 1e-3 + 1e-9)
        throw CornerError({file, conditions.voltage_line},
                          "corner " + name + ": operating_conditions voltage " + number_text(*conditions.voltage) +
                              " V does not agree with the name's " + number_text(fields->supply) + " V");
    if (std::abs(*conditions.temperature - fields->temperature) > 1e-2 + 1e-9)
        throw CornerError({file, conditions.temperature_line},
                          "corner " + name + ": operating_conditions temperature " +
                              number_text(*conditions.temperature) + " C does not agree with the name's " +
                              number_text(fields->temperature) + " C");

    corner.supply = *conditions.voltage;
    corner.temperature = *conditions.temperature;
    corner.kit_tables = true;
    return corner;
}

Corner explicit_corner(const Pdk& pdk, const std::string& section, double supply, double temperature)
{
    std::string label = section + ":" + number_text(supply) + ":" + number_text(temperature);
    if (!std::isfinite(supply) || supply <= 0)
        throw CornerError("corner " + label + ": the supply must be a positive number of volts");
    if (!std::isfinite(temperature) || temperature < -273.15)
        throw CornerError("corner " + label + ": the temperature must be a number of degrees Celsius above -273.15");

    Corner corner;
    corner.section = library_section(pdk, section, label);
    corner.name = corner.section + "_" + temperature_field(temperature) + "C_" + supply_field(supply);
    corner.supply = supply;
    corner.temperature = temperature;
    return corner;
}

Corner parse_corner(const Pdk& pdk, const std::string& text)
{
    const std::string forms =
        "a corner is a kit corner name such as tt_025C_1v80 (section_temperature_supply, as the kit names its "
        "Liberty files) or an explicit section:supply:temperature in volts and degrees Celsius such as tt:1.2:25";

    if (text.find(':') == std::string::npos) {
        if (!split_kit_name(text))
            throw CornerError("corner '" + text + "' is neither form; " + forms);
        return kit_corner(pdk, text);
    }

    std::vector<std::string> fields;
    size_t start = 0;
    while (true) {
        size_t colon = text.find(':', start);
        fields.push_back(trim(text.substr(start, colon == std::string::npos ? std::string::npos : colon - start)));
        if (colon == std::string::npos)
            break;
        start = colon + 1;
    }
    if (fields.size() != 3 || fields[0].empty())
        throw CornerError("corner '" + text + "' is neither form; " + forms);

    std::optional<double> supply = parse_number(fields[1]);
    if (!supply)
        throw CornerError("corner '" + text + "': supply '" + fields[1] + "' is not a number of volts; " + forms);
    std::optional<double> temperature = parse_number(fields[2]);
    if (!temperature)
        throw CornerError("corner '" + text + "': temperature '" + fields[2] +
                          "' is not a number of degrees Celsius; " + forms);
    return explicit_corner(pdk, fields[0], *supply, *temperature);
}

std::vector<fs::path> model_files(const Pdk& pdk, const std::string& section)
{
    Walk walk;
    walk.section(pdk.model_library().lexically_normal(), section, {});
    return walk.files;
}

}
