#include "spice/reader.h"

#include "spice/number.h"

#include <cctype>
#include <cstddef>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace windowfit::spice {

namespace {

struct Card {
    int line = 0;
    std::vector<std::string> fields;
};

struct Shape {
    mna::ElementKind kind;
    const char* noun;
    size_t nodes;
    bool source;
    const char* usage;
};

bool is_space(char letter)
{
    return std::isspace(static_cast<unsigned char>(letter)) != 0;
}

std::string lowercase(std::string text)
{
    for (char& letter : text)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

std::string trim(const std::string& text)
{
    size_t first = 0;
    while (first < text.size() && is_space(text[first]))
        ++first;
    size_t last = text.size();
    while (last > first && is_space(text[last - 1]))
        --last;
    return text.substr(first, last - first);
}

// ngspice's inline comments: ';' anywhere, '$' and '//' after a blank
std::string strip_inline_comment(const std::string& line)
{
    for (size_t i = 0; i < line.size(); ++i) {
        if (line[i] == ';')
            return line.substr(0, i);
        bool blank_before = i == 0 || is_space(line[i - 1]);
        if (blank_before && (line[i] == '$' || line.compare(i, 2, "//") == 0))
            return line.substr(0, i);
    }
    return line;
}

std::vector<std::string> split_fields(const std::string& text)
{
    std::vector<std::string> fields;
    std::istringstream stream(text);
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

std::vector<std::string> split_lines(const std::string& text)
{
    std::vector<std::string> lines;
    size_t start = 0;
    while (start <= text.size()) {
        size_t end = text.find_first_of("\r\n", start);
        if (end == std::string::npos)
            end = text.size();
        lines.push_back(text.substr(start, end - start));
        start = end + (text.compare(end, 2, "\r\n") == 0 ? 2 : 1);
    }
    return lines;
}

[[noreturn]] void fail(const std::string& file_label, int line, const std::string& message)
{
    throw mna::InputError(mna::SourceLocation{file_label, line}, message);
}

// cards up to .end, continuations joined onto the card they extend
std::vector<Card> collect_cards(const std::vector<std::string>& lines, const std::string& file_label)
{
    std::vector<Card> cards;
    for (size_t i = 1; i < lines.size(); ++i) {
        int number = static_cast<int>(i) + 1;
        std::string line = trim(lines[i]);
        if (line.empty() || line[0] == '*')
            continue;

        line = trim(lowercase(strip_inline_comment(line)));
        if (line.empty())
            continue;

        if (line[0] == '+') {
            if (cards.empty())
                fail(file_label, number, "continuation line without a card to continue");
            for (std::string& field : split_fields(line.substr(1)))
                cards.back().fields.push_back(std::move(field));
            continue;
        }

        Card card{number, split_fields(line)};
        if (card.fields.front() == ".end")
            break;
        cards.push_back(std::move(card));
    }
    return cards;
}

const Shape* shape_of(char letter)
{
    static const Shape resistor{mna::ElementKind::resistor, "resistor", 2, false, "rname n+ n- value"};
    static const Shape capacitor{mna::ElementKind::capacitor, "capacitor", 2, false, "cname n+ n- value"};
    static const Shape voltage{mna::ElementKind::voltage_source, "voltage source", 2, true, "vname n+ n- [dc] value"};
    static const Shape current{mna::ElementKind::current_source, "current source", 2, true, "iname n+ n- [dc] value"};
    static const Shape vccs{mna::ElementKind::vccs, "vccs", 4, false, "gname n+ n- nc+ nc- value"};
    switch (letter) {
    case 'r': return &resistor;
    case 'c': return &capacitor;
    case 'v': return &voltage;
    case 'i': return &current;
    case 'g': return &vccs;
    default: return nullptr;
    }
}

void read_control(const Card& card, const std::string& file_label)
{
    const std::string& keyword = card.fields.front();
    if (keyword != ".op")
        fail(file_label, card.line, "unsupported control card " + keyword);
    if (card.fields.size() != 1)
        fail(file_label, card.line, ".op takes no arguments, found " + card.fields[1]);
}

mna::Element read_element(const Card& card, const std::string& file_label, mna::Circuit& circuit)
{
    const std::string& name = card.fields.front();
    const Shape* shape = shape_of(name[0]);
    if (shape == nullptr)
        fail(file_label, card.line, "unknown element " + name);
    std::string what = std::string(shape->noun) + " " + name;
    if (rewritten_by_ngspice(name))
        fail(file_label, card.line, what + ": the name holds '(', ')' or '#', which ngspice rewrites");

    // value fields after the nodes
    std::vector<std::string> rest;
    if (card.fields.size() > 1 + shape->nodes)
        rest.assign(card.fields.begin() + 1 + static_cast<std::ptrdiff_t>(shape->nodes), card.fields.end());
    if (shape->source && rest.size() == 2) {
        if (rest[0] != "dc")
            fail(file_label, card.line, what + ": only a dc value is supported, found " + rest[0]);
        rest.erase(rest.begin());
    } else if (shape->source && rest.size() == 1 && rest[0] == "dc") {
        fail(file_label, card.line, what + ": missing value after dc");
    }
    if (card.fields.size() < 1 + shape->nodes || rest.size() != 1) {
        fail(file_label, card.line, what + ": expected " + shape->usage + ", found " +
                                        std::to_string(card.fields.size()) + " fields");
    }

    mna::Element element;
    element.kind = shape->kind;
    element.name = name;
    element.where = mna::SourceLocation{file_label, card.line};
    try {
        element.value = parse_number(rest[0]);
    } catch (const std::invalid_argument&) {
        fail(file_label, card.line, what + ": bad value " + rest[0]);
    }
    if (shape->kind == mna::ElementKind::resistor && element.value == 0)
        fail(file_label, card.line, what + ": zero resistance");

    // nodes in card order: p, q, then c, d for a vccs
    int* slots[] = {&element.p, &element.q, &element.c, &element.d};
    for (size_t i = 0; i < shape->nodes; ++i) {
        const std::string& node = card.fields[1 + i];
        if (rewritten_by_ngspice(node))
            fail(file_label, card.line, what + ": node name " + node + " holds '(', ')' or '#', which ngspice rewrites");
        *slots[i] = circuit.node(node);
    }
    return element;
}

}

bool rewritten_by_ngspice(const std::string& name)
{
    return name.find_first_of("()#") != std::string::npos;
}

mna::Circuit read_deck(const std::string& path)
{
    std::error_code status;
    if (std::filesystem::is_directory(path, status))
        fail(path, 0, "cannot read deck: it is a directory");
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        fail(path, 0, "cannot open deck");
    std::ostringstream text;
    text << stream.rdbuf();
    if (stream.bad())
        fail(path, 0, "cannot read deck");
    return read_deck_text(text.str(), path);
}

mna::Circuit read_deck_text(const std::string& text, const std::string& file_label)
{
    std::vector<std::string> lines = split_lines(text);
    mna::Circuit circuit;
    circuit.title = trim(lines.front());

    std::map<std::string, int> first_line;
    for (const Card& card : collect_cards(lines, file_label)) {
        if (card.fields.front()[0] == '.') {
            read_control(card, file_label);
            continue;
        }

        const std::string& name = card.fields.front();
        auto earlier = first_line.find(name);
        if (earlier != first_line.end()) {
            fail(file_label, card.line, "duplicate element name " + name + ", first defined on line " +
                                            std::to_string(earlier->second));
        }
        first_line[name] = card.line;
        circuit.add(read_element(card, file_label, circuit));
    }
    if (circuit.elements().empty())
        fail(file_label, 1, "the deck holds no element");
    return circuit;
}

}
