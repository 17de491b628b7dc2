#include "spice/netlist.h"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace windowfit::spice {

namespace {

namespace fs = std::filesystem;

[[noreturn]] void fail(const mna::SourceLocation& where, const std::string& message)
{
    throw mna::InputError(where, message);
}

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
    size_t at = 0;
    while (at < text.size()) {
        while (at < text.size() && is_space(text[at]))
            ++at;
        size_t end = at;
        while (end < text.size() && !is_space(text[end]))
            ++end;
        if (end > at)
            fields.push_back(text.substr(at, end - at));
        at = end;
    }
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

fs::path canonical_of(const std::string& path)
{
    std::error_code status;
    fs::path found = fs::weakly_canonical(path, status);
    return status ? fs::path(path).lexically_normal() : found;
}

// files being read, outermost first
struct Reading {
    std::vector<std::string> files;
    std::vector<fs::path> canonical;
};

// cards of one file from line first on, continuations joined; the top file
// ends at .end
std::vector<Card> join_cards(const std::vector<std::string>& lines, size_t first, const std::string& file,
                             bool included)
{
    std::vector<Card> cards;
    for (size_t i = first; i < lines.size(); ++i) {
        mna::SourceLocation where{file, static_cast<int>(i) + 1};
        std::string line = trim(lines[i]);
        if (line.empty() || line[0] == '*')
            continue;

        line = trim(strip_inline_comment(line));
        if (line.empty())
            continue;

        if (line[0] == '+') {
            if (cards.empty())
                fail(where, "continuation line without a card to continue");
            for (std::string& field : split_fields(lowercase(line.substr(1))))
                cards.back().fields.push_back(std::move(field));
            if (!cards.back().text.empty())
                cards.back().text += " " + line.substr(1);
            continue;
        }

        Card card{where, split_fields(lowercase(line)), {}};
        if (card.fields.front() == ".end") {
            // ngspice reads on past an .end in an included file
            if (included)
                fail(where, ".end in an included file, which ngspice would read past");
            break;
        }
        if (line[0] == '.')
            card.text = line;
        cards.push_back(std::move(card));
    }
    return cards;
}

void read_cards(const std::vector<std::string>& lines, size_t first, const std::string& file, Reading& reading,
                std::vector<Card>& cards);

void include(const Card& card, Reading& reading, std::vector<Card>& cards)
{
    const std::string& keyword = card.fields.front();
    std::vector<std::string> words = written_words(card);
    if (words.size() != 2 || words[1].empty()) {
        fail(card.where, keyword + ": expected one file name, found " + std::to_string(words.size() - 1) +
                             " words");
    }
    std::string path = path_from(card, words[1]);

    fs::path canonical = canonical_of(path);
    auto open = std::find(reading.canonical.begin(), reading.canonical.end(), canonical);
    if (open != reading.canonical.end()) {
        std::string chain;
        for (size_t i = static_cast<size_t>(open - reading.canonical.begin()); i < reading.files.size(); ++i)
            chain += reading.files[i] + " includes ";
        fail(card.where, "include loop: " + chain + path);
    }

    std::error_code status;
    if (fs::is_directory(path, status))
        fail(card.where, keyword + " " + path + ": it is a directory");
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        fail(card.where, keyword + ": cannot open " + path);
    std::ostringstream text;
    text << stream.rdbuf();
    if (stream.bad())
        fail(card.where, keyword + ": cannot read " + path);

    reading.files.push_back(path);
    reading.canonical.push_back(canonical);
    read_cards(split_lines(text.str()), 0, path, reading, cards);
    reading.files.pop_back();
    reading.canonical.pop_back();
}

void read_cards(const std::vector<std::string>& lines, size_t first, const std::string& file, Reading& reading,
                std::vector<Card>& cards)
{
    for (Card& card : join_cards(lines, first, file, reading.files.size() > 1)) {
        const std::string& keyword = card.fields.front();
        if (keyword == ".include" || keyword == ".inc")
            include(card, reading, cards);
        else
            cards.push_back(std::move(card));
    }
}

Subcircuit& define(Card& card, Netlist& netlist)
{
    const std::vector<std::string>& fields = card.fields;
    if (fields.size() < 2)
        fail(card.where, ".subckt: missing subcircuit name");
    Subcircuit definition{fields[1], {}, {}, card.where};
    std::string what = ".subckt " + definition.name;
    for (size_t i = 2; i < fields.size(); ++i) {
        const std::string& port = fields[i];
        if (port.find('=') != std::string::npos || port == "params:")
            fail(card.where, what + ": subcircuit parameters are not supported");
        if (std::find(definition.ports.begin(), definition.ports.end(), port) != definition.ports.end())
            fail(card.where, what + ": port " + port + " named twice");
        definition.ports.push_back(port);
    }

    auto earlier = netlist.subcircuits.find(definition.name);
    if (earlier != netlist.subcircuits.end()) {
        fail(card.where, "duplicate subcircuit name " + definition.name + ", first defined on " +
                             line_of(earlier->second.where, card.where));
    }
    return netlist.subcircuits.emplace(definition.name, std::move(definition)).first->second;
}

}

Netlist read_netlist(const std::string& text, const std::string& file_label)
{
    std::vector<std::string> lines = split_lines(text);
    Netlist netlist;
    netlist.title = trim(lines.front());
    Reading reading{{file_label}, {canonical_of(file_label)}};
    std::vector<Card> cards;
    read_cards(lines, 1, file_label, reading, cards);

    // definitions
    Subcircuit* open = nullptr;
    for (Card& card : cards) {
        const std::string& keyword = card.fields.front();
        if (keyword == ".subckt") {
            if (open != nullptr) {
                fail(card.where, ".subckt inside .subckt " + open->name + " (" + line_of(open->where, card.where) +
                                     "): nested definitions are not supported");
            }
            open = &define(card, netlist);
            continue;
        }
        if (keyword == ".ends") {
            if (open == nullptr)
                fail(card.where, ".ends without a .subckt");
            if (card.fields.size() > 2)
                fail(card.where, ".ends: unexpected " + card.fields[2]);
            if (card.fields.size() == 2 && card.fields[1] != open->name)
                fail(card.where, ".ends " + card.fields[1] + " closes .subckt " + open->name);
            open = nullptr;
            continue;
        }
        (open != nullptr ? open->cards : netlist.cards).push_back(std::move(card));
    }
    if (open != nullptr)
        fail(open->where, "unterminated .subckt " + open->name + ": no .ends before the end of the deck");
    return netlist;
}

std::vector<std::string> written_words(const Card& card)
{
    std::vector<std::string> words;
    std::string word;
    bool in_word = false;
    char quote = 0;
    for (char letter : card.text) {
        if (quote != 0) {
            if (letter == quote)
                quote = 0;
            else
                word += letter;
        } else if (letter == '"' || letter == '\'') {
            quote = letter;
            in_word = true;
        } else if (is_space(letter)) {
            if (in_word)
                words.push_back(word);
            word.clear();
            in_word = false;
        } else {
            word += letter;
            in_word = true;
        }
    }
    if (quote != 0)
        fail(card.where, card.fields.front() + ": unbalanced quote " + std::string(1, quote));
    if (in_word)
        words.push_back(word);
    return words;
}

std::string path_from(const Card& card, const std::string& name)
{
    fs::path path(name);
    fs::path folder = fs::path(card.where.file).parent_path();
    if (path.is_absolute() || folder.empty())
        return name;
    return (folder / path).lexically_normal().string();
}

std::string line_of(const mna::SourceLocation& earlier, const mna::SourceLocation& here)
{
    std::string line = "line " + std::to_string(earlier.line);
    return earlier.file == here.file ? line : line + " of " + earlier.file;
}

int fet_polarity(const std::string& name)
{
    const std::string family = "sky130_fd_pr__";
    if (name.compare(0, family.size(), family) != 0)
        return 0;
    if (name.find("nfet", family.size()) != std::string::npos)
        return 1;
    if (name.find("pfet", family.size()) != std::string::npos)
        return -1;
    return 0;
}

}
