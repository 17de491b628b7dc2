#include "liberty/parser.h"

#include "mna/circuit.h"

#include <algorithm>
#include <array>
#include <cstdio>
#include <memory>
#include <utility>

namespace windowfit::liberty {

namespace {

enum class Kind { end, word, string, symbol };

struct Token {
    Kind kind = Kind::end;
    char symbol = 0;
    std::string text;
    int line = 0;
    bool after_newline = false;
};

// characters that end a word, and those a string or a skipped group must stop at
struct CharacterClasses {
    std::array<bool, 256> word_end{};
    std::array<bool, 256> string_stop{};
    std::array<bool, 256> skip_stop{};

    CharacterClasses()
    {
        for (unsigned char character : std::string_view(" \t\r\n\f\v{}():;,\"\\/"))
            word_end[character] = true;
        for (unsigned char character : std::string_view("\"\\\n"))
            string_stop[character] = true;
        for (unsigned char character : std::string_view("\n{}\"/c"))
            skip_stop[character] = true;
    }
};

const CharacterClasses classes;

bool is_symbol(char character)
{
    return character == '{' || character == '}' || character == '(' || character == ')' || character == ':' ||
           character == ';' || character == ',';
}

class Lexer {
public:
    Lexer(std::string_view text, const std::string& file) : text_(text), file_(file) {}

    Token next()
    {
        newline_ = false;
        skip_blank();

        Token token;
        token.line = line_;
        token.after_newline = newline_;
        if (position_ >= text_.size())
            return token;

        char character = text_[position_];
        if (is_symbol(character) && !(character == ':' && colon_in_words_)) {
            token.kind = Kind::symbol;
            token.symbol = character;
            ++position_;
        } else if (character == '"') {
            token.kind = Kind::string;
            read_string(&token.text);
        } else {
            token.kind = Kind::word;
            size_t start = position_;
            while (position_ < text_.size() && !ends_word(position_))
                ++position_;
            token.text.assign(text_.substr(start, position_ - start));
        }
        return token;
    }

    // from just after the opening brace to just after the matching one
    void skip_group(int open_line, const std::string& what)
    {
        int depth = 1;
        const size_t size = text_.size();
        while (position_ < size) {
            unsigned char character = static_cast<unsigned char>(text_[position_]);
            if (!classes.skip_stop[character]) {
                ++position_;
                continue;
            }
            switch (character) {
            case '\n':
                ++line_;
                ++position_;
                break;
            case '{':
                ++depth;
                ++position_;
                break;
            case '}':
                ++position_;
                if (--depth == 0)
                    return;
                break;
            case '"':
                read_string(nullptr);
                break;
            case 'c':
                if (opens_cell())
                    fail(line_, "a cell opens inside " + what + ", which opens at line " + std::to_string(open_line) +
                                    " and lacks its '}'");
                ++position_;
                break;
            default:
                if (!skip_comment())
                    ++position_;
                break;
            }
        }
        fail(open_line, "group " + what + " is not closed");
    }

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw mna::InputError({file_, line}, message);
    }

    // bus bits such as din0[31:0] name groups without quotes
    void set_colon_in_words(bool colon_in_words) { colon_in_words_ = colon_in_words; }

private:
    // a backslash, blanks and a newline; after is just past the newline
    bool continuation_at(size_t position, size_t& after) const
    {
        if (text_[position] != '\\')
            return false;
        size_t index = position + 1;
        while (index < text_.size() && (text_[index] == ' ' || text_[index] == '\t' || text_[index] == '\r'))
            ++index;
        if (index >= text_.size() || text_[index] != '\n')
            return false;
        after = index + 1;
        return true;
    }

    bool ends_word(size_t position) const
    {
        char character = text_[position];
        if (!classes.word_end[static_cast<unsigned char>(character)])
            return false;
        size_t after = 0;
        if (character == '\\')
            return continuation_at(position, after);
        if (character == '/')
            return position + 1 < text_.size() && (text_[position + 1] == '*' || text_[position + 1] == '/');
        return character != ':' || !colon_in_words_;
    }

    // the word cell followed by its argument list
    bool opens_cell() const
    {
        if (text_.compare(position_, 4, "cell") != 0)
            return false;
        if (position_ > 0 && !classes.word_end[static_cast<unsigned char>(text_[position_ - 1])])
            return false;
        size_t index = position_ + 4;
        while (index < text_.size() && (text_[index] == ' ' || text_[index] == '\t'))
            ++index;
        return index < text_.size() && text_[index] == '(';
    }

    // a comment at the position is passed over and true returned
    bool skip_comment()
    {
        if (position_ + 1 >= text_.size() || text_[position_] != '/')
            return false;
        if (text_[position_ + 1] == '/') {
            size_t end = text_.find('\n', position_);
            position_ = end == std::string_view::npos ? text_.size() : end;
            return true;
        }
        if (text_[position_ + 1] != '*')
            return false;

        size_t end = text_.find("*/", position_ + 2);
        if (end == std::string_view::npos)
            fail(line_, "comment is not closed");
        line_ += static_cast<int>(std::count(text_.begin() + position_, text_.begin() + end, '\n'));
        position_ = end + 2;
        return true;
    }

    void skip_blank()
    {
        while (position_ < text_.size()) {
            char character = text_[position_];
            size_t after = 0;
            if (character == '\n') {
                ++line_;
                newline_ = true;
                ++position_;
            } else if (character == ' ' || character == '\t' || character == '\r' || character == '\f' ||
                       character == '\v') {
                ++position_;
            } else if (continuation_at(position_, after)) {
                ++line_;
                position_ = after;
            } else if (!skip_comment()) {
                return;
            }
        }
    }

    // a string must close on its own line unless a backslash continues it;
    // other backslashes are kept with the character after them
    void read_string(std::string* text)
    {
        int open_line = line_;
        ++position_;
        const size_t size = text_.size();
        for (;;) {
            size_t run = position_;
            while (position_ < size && !classes.string_stop[static_cast<unsigned char>(text_[position_])])
                ++position_;
            if (text)
                text->append(text_.data() + run, position_ - run);
            if (position_ >= size || text_[position_] == '\n')
                fail(open_line, "string is not closed");
            if (text_[position_] == '"') {
                ++position_;
                return;
            }

            size_t after = 0;
            if (continuation_at(position_, after)) {
                ++line_;
                position_ = after;
                continue;
            }
            if (text)
                text->push_back('\\');
            ++position_;
            if (position_ < size && text_[position_] != '\n') {
                if (text)
                    text->push_back(text_[position_]);
                ++position_;
            }
        }
    }

    std::string_view text_;
    const std::string& file_;
    size_t position_ = 0;
    int line_ = 1;
    bool newline_ = false;
    bool colon_in_words_ = false;
};

std::string describe(const Token& token)
{
    switch (token.kind) {
    case Kind::end:
        return "the end of the file";
    case Kind::symbol:
        return std::string("'") + token.symbol + "'";
    case Kind::string:
        return "\"" + token.text + "\"";
    case Kind::word:
        break;
    }
    return "'" + token.text + "'";
}

std::string group_label(const std::string& name, const std::vector<std::string>& arguments)
{
    std::string label = name + " (";
    for (size_t index = 0; index < arguments.size(); ++index)
        label += (index ? ", " : "") + arguments[index];
    return label + ")";
}

class Parser {
public:
    Parser(std::string_view text, const std::string& file, const std::set<std::string>* cells)
        : lexer_(text, file), cells_(cells)
    {
    }

    Group parse()
    {
        Group top;
        current_ = lexer_.next();
        statements(top, 0);

        if (!top.attributes.empty())
            lexer_.fail(top.attributes.front().line, top.attributes.front().name + " lies outside the library group");
        if (!top.defines.empty())
            lexer_.fail(top.defines.front().line, "define lies outside the library group");
        if (top.groups.empty())
            lexer_.fail(1, "no library group");
        if (top.groups.front().name != "library")
            lexer_.fail(top.groups.front().line, "the file holds " + top.groups.front().name + ", not library");
        if (top.groups.size() > 1)
            lexer_.fail(top.groups[1].line, "a second group after the library group");
        return std::move(top.groups.front());
    }

private:
    void advance() { current_ = lexer_.next(); }

    bool at_symbol(char symbol) const { return current_.kind == Kind::symbol && current_.symbol == symbol; }

    bool at_value() const { return current_.kind == Kind::word || current_.kind == Kind::string; }

    // depth 0 is outside every group, 1 inside the library group
    void statements(Group& group, int depth)
    {
        for (;;) {
            if (current_.kind == Kind::end) {
                if (depth > 0)
                    lexer_.fail(group.line, "group " + group_label(group.name, group.arguments) + " is not closed");
                return;
            }
            if (at_symbol('}')) {
                if (depth == 0)
                    lexer_.fail(current_.line, "'}' closes no group");
                advance();
                return;
            }
            if (at_symbol(';')) {
                advance();
                continue;
            }
            if (current_.kind != Kind::word)
                lexer_.fail(current_.line, "expected an attribute or group name, found " + describe(current_));

            std::string name = std::move(current_.text);
            int line = current_.line;
            advance();
            if (at_symbol(':')) {
                simple_attribute(group, std::move(name), line);
            } else if (at_symbol('(')) {
                std::vector<std::string> arguments = argument_list(name, line);
                if (at_symbol('{'))
                    child_group(group, std::move(name), std::move(arguments), line, depth);
                else
                    complex_attribute(group, std::move(name), std::move(arguments), line);
            } else {
                lexer_.fail(line, "expected ':' or '(' after " + name + ", found " + describe(current_));
            }
        }
    }

    // name : value ; on one line, continuations aside
    void simple_attribute(Group& group, std::string name, int line)
    {
        advance();
        std::string value;
        bool any = false;
        while (at_value() && !current_.after_newline) {
            if (any)
                value += ' ';
            value += current_.text;
            any = true;
            advance();
        }
        if (!any)
            lexer_.fail(line, "attribute " + name + " has no value");
        if (!at_symbol(';') || current_.after_newline)
            lexer_.fail(line, "missing ';' after attribute " + name);
        advance();

        Attribute attribute;
        attribute.name = std::move(name);
        attribute.values.push_back(std::move(value));
        attribute.line = line;
        group.attributes.push_back(std::move(attribute));
    }

    // ( a, "b c", d e ) may run over several lines
    std::vector<std::string> argument_list(const std::string& name, int line)
    {
        lexer_.set_colon_in_words(true);
        advance();
        std::vector<std::string> arguments;
        std::string argument;
        bool any = false;
        for (;;) {
            if (at_value()) {
                if (any)
                    argument += ' ';
                argument += current_.text;
                any = true;
                advance();
            } else if (at_symbol(',') || at_symbol(')')) {
                bool last = at_symbol(')');
                if (!any && (!last || !arguments.empty()))
                    lexer_.fail(current_.line, "empty argument in " + name + " (...)");
                if (any)
                    arguments.push_back(std::move(argument));
                argument.clear();
                any = false;
                if (last)
                    lexer_.set_colon_in_words(false);
                advance();
                if (last)
                    return arguments;
            } else {
                lexer_.fail(line, "missing ')' after the arguments of " + name + ", found " + describe(current_));
            }
        }
    }

    void complex_attribute(Group& group, std::string name, std::vector<std::string> arguments, int line)
    {
        if (!at_symbol(';') || current_.after_newline)
            lexer_.fail(line, "missing ';' after " + group_label(name, arguments));
        advance();

        if (name == "define") {
            if (arguments.size() != 3)
                lexer_.fail(line, "define takes (attribute, group, type), found " + group_label(name, arguments));
            group.defines.push_back(Define{arguments[0], arguments[1], arguments[2], line});
            return;
        }

        Attribute attribute;
        attribute.name = std::move(name);
        attribute.values = std::move(arguments);
        attribute.complex = true;
        attribute.line = line;
        group.attributes.push_back(std::move(attribute));
    }

    void child_group(Group& group, std::string name, std::vector<std::string> arguments, int line, int depth)
    {
        if (depth == 1 && cells_ && name == "cell" && (arguments.empty() || !cells_->count(arguments.front()))) {
            lexer_.skip_group(line, group_label(name, arguments));
            advance();
            return;
        }

        // a cell opening inside another cell is reported where it opens, not
        // at the end of the file, where the missing brace would otherwise show
        if (name == "cell" && depth > 1)
            lexer_.fail(line, group_label(name, arguments) + " opens inside " + group_label(group.name, group.arguments) +
                                  ", which opens at line " + std::to_string(group.line) + " and lacks its '}'");
        if (name == "library" && depth > 0)
            lexer_.fail(line, "library opens inside " + group_label(group.name, group.arguments) + ", which opens at line " +
                                  std::to_string(group.line) + " and lacks its '}'");

        advance();
        group.groups.emplace_back();
        Group& child = group.groups.back();
        child.name = std::move(name);
        child.arguments = std::move(arguments);
        child.line = line;
        statements(child, depth + 1);
    }

    Lexer lexer_;
    const std::set<std::string>* cells_;
    Token current_;
};

std::string read_file(const std::string& file)
{
    std::unique_ptr<std::FILE, int (*)(std::FILE*)> stream(std::fopen(file.c_str(), "rb"), std::fclose);
    if (!stream)
        throw mna::InputError({file, 0}, "cannot read Liberty file");

    std::string text;
    char buffer[1 << 16];
    size_t count = 0;
    while ((count = std::fread(buffer, 1, sizeof buffer, stream.get())) > 0)
        text.append(buffer, count);
    if (std::ferror(stream.get()))
        throw mna::InputError({file, 0}, "cannot read Liberty file");
    return text;
}

Document parse_document(const std::string& text, const std::string& file, const std::set<std::string>* cells)
{
    Document document;
    document.file = file;
    document.library = Parser(text, file, cells).parse();
    if (cells)
        document.selected_cells = *cells;
    return document;
}

}

const Attribute* Group::attribute(std::string_view name) const
{
    for (const Attribute& attribute : attributes) {
        if (attribute.name == name)
            return &attribute;
    }
    return nullptr;
}

const Group* Group::group(std::string_view name) const
{
    for (const Group& child : groups) {
        if (child.name == name)
            return &child;
    }
    return nullptr;
}

std::vector<const Group*> Group::groups_named(std::string_view name) const
{
    std::vector<const Group*> found;
    for (const Group& child : groups) {
        if (child.name == name)
            found.push_back(&child);
    }
    return found;
}

const Group* Group::group(std::string_view name, std::string_view argument) const
{
    for (const Group& child : groups) {
        if (child.name == name && !child.arguments.empty() && child.arguments.front() == argument)
            return &child;
    }
    return nullptr;
}

bool Document::cell_was_read(const std::string& name) const
{
    return !selected_cells || selected_cells->count(name) > 0;
}

Document parse_text(const std::string& text, const std::string& file)
{
    return parse_document(text, file, nullptr);
}

Document parse_file(const std::string& file)
{
    return parse_document(read_file(file), file, nullptr);
}

Document parse_text(const std::string& text, const std::string& file, const std::set<std::string>& cells)
{
    return parse_document(text, file, &cells);
}

Document parse_file(const std::string& file, const std::set<std::string>& cells)
{
    return parse_document(read_file(file), file, &cells);
}

}
