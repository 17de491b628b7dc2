#include "spice/reader.h"

#include "spice/number.h"

#include <cctype>
#include <cmath>
#include <cstddef>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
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
    const char* usage;
};

// .ic and .meas name nodes that are looked up once every element is read
struct NamedCondition {
    InitialCondition condition;
    std::string node;
};

struct NamedMeasurement {
    Measurement measurement;
    std::string trigger_node;
    std::string target_node;
};

struct Pending {
    std::vector<NamedCondition> conditions;
    std::vector<NamedMeasurement> measurements;
    std::map<std::string, int> measurement_lines;
    std::map<std::string, int> option_lines;
};

bool is_space(char letter)
{
    return std::isspace(static_cast<unsigned char>(letter)) != 0;
}

bool starts_with_letter(const std::string& token)
{
    return !token.empty() && std::isalpha(static_cast<unsigned char>(token[0])) != 0;
}

bool is_word(const std::string& token)
{
    return !token.empty() && token != "(" && token != ")" && token != "=";
}

std::string shown(const std::string& token)
{
    return token.empty() ? "the end of the card" : token;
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

// fields from first on, with '(', ')' and '=' as tokens of their own and
// commas read as blanks
std::vector<std::string> tokenize(const std::vector<std::string>& fields, size_t first)
{
    std::vector<std::string> tokens;
    for (size_t i = first; i < fields.size(); ++i) {
        std::string word;
        for (char letter : fields[i]) {
            if (letter != '(' && letter != ')' && letter != '=' && letter != ',') {
                word += letter;
                continue;
            }
            if (!word.empty())
                tokens.push_back(word);
            word.clear();
            if (letter != ',')
                tokens.emplace_back(1, letter);
        }
        if (!word.empty())
            tokens.push_back(word);
    }
    return tokens;
}

class Cursor {
public:
    explicit Cursor(std::vector<std::string> tokens) : tokens_(std::move(tokens)) {}

    bool done() const { return at_ >= tokens_.size(); }

    const std::string& peek(size_t ahead = 0) const
    {
        static const std::string none;
        return at_ + ahead < tokens_.size() ? tokens_[at_ + ahead] : none;
    }

    std::string take() { return done() ? std::string() : tokens_[at_++]; }

    bool skip(const std::string& token)
    {
        if (done() || tokens_[at_] != token)
            return false;
        ++at_;
        return true;
    }

private:
    std::vector<std::string> tokens_;
    size_t at_ = 0;
};

[[noreturn]] void fail(const std::string& file_label, int line, const std::string& message)
{
    throw mna::InputError(mna::SourceLocation{file_label, line}, message);
}

double read_double(const std::string& token, const std::string& file_label, int line, const std::string& what)
{
    if (token.empty())
        fail(file_label, line, what + ": missing number");
    mna::Rational exact;
    try {
        exact = parse_number(token);
    } catch (const std::invalid_argument&) {
        fail(file_label, line, what + ": bad number " + token);
    }
    double value = exact.convert_to<double>();
    if (!std::isfinite(value))
        fail(file_label, line, what + ": " + token + " does not fit a double");
    return value;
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
    static const Shape resistor{mna::ElementKind::resistor, "resistor", 2, "rname n+ n- value"};
    static const Shape capacitor{mna::ElementKind::capacitor, "capacitor", 2, "cname n+ n- value"};
    static const Shape voltage{mna::ElementKind::voltage_source, "voltage source", 2,
                               "vname n+ n- [[dc] value] [pulse(...) | pwl(...)]"};
    static const Shape current{mna::ElementKind::current_source, "current source", 2,
                               "iname n+ n- [[dc] value] [pulse(...) | pwl(...)]"};
    static const Shape vccs{mna::ElementKind::vccs, "vccs", 4, "gname n+ n- nc+ nc- value"};
    static const Shape diode{mna::ElementKind::diode, "diode", 2, "dname anode cathode model"};
    switch (letter) {
    case 'r': return &resistor;
    case 'c': return &capacitor;
    case 'v': return &voltage;
    case 'i': return &current;
    case 'g': return &vccs;
    case 'd': return &diode;
    default: return nullptr;
    }
}

// models

void read_model(const Card& card, const std::string& file_label, mna::Circuit& circuit,
                std::map<std::string, int>& models)
{
    Cursor tokens(tokenize(card.fields, 1));
    std::string name = tokens.take();
    std::string type = tokens.take();
    if (!is_word(name) || !is_word(type))
        fail(file_label, card.line, ".model: expected .model name d (is=value n=value)");
    std::string what = "model " + name;
    if (type != "d")
        fail(file_label, card.line, what + ": type " + type + " is not supported, only diode models (d)");
    auto earlier = models.find(name);
    if (earlier != models.end()) {
        int first = circuit.diode_models[static_cast<size_t>(earlier->second)].where.line;
        fail(file_label, card.line, "duplicate model name " + name + ", first defined on line " + std::to_string(first));
    }

    mna::DiodeModel model;
    model.name = name;
    model.where = mna::SourceLocation{file_label, card.line};
    bool open = tokens.skip("(");
    std::set<std::string> given;
    while (!tokens.done() && tokens.peek() != ")") {
        std::string parameter = tokens.take();
        if (!is_word(parameter) || !tokens.skip("="))
            fail(file_label, card.line, what + ": expected parameter=value, found " + parameter);
        if (parameter != "is" && parameter != "n")
            fail(file_label, card.line, what + ": unsupported parameter " + parameter + ", only is and n are read");
        if (!given.insert(parameter).second)
            fail(file_label, card.line, what + ": parameter " + parameter + " given twice");
        std::string token = tokens.take();
        double value = read_double(token, file_label, card.line, what + " " + parameter);
        if (!(value > 0))
            fail(file_label, card.line, what + ": " + parameter + " must be positive, found " + token);
        (parameter == "is" ? model.saturation_current : model.emission) = value;
    }
    if (open && !tokens.skip(")"))
        fail(file_label, card.line, what + ": missing ')'");
    if (!tokens.done())
        fail(file_label, card.line, what + ": unexpected " + tokens.peek());

    models[name] = static_cast<int>(circuit.diode_models.size());
    circuit.diode_models.push_back(model);
}

// independent sources

void check_pulse(const std::vector<std::string>& tokens, const std::vector<double>& numbers,
                 const std::string& file_label, int line, const std::string& what)
{
    static const char* const names[] = {"v1", "v2", "td", "tr", "tf", "pw", "per"};
    if (numbers.size() < 2 || numbers.size() > 7) {
        fail(file_label, line, what + ": pulse takes 2 to 7 numbers (v1 v2 [td [tr [tf [pw [per]]]]]), found " +
                                   std::to_string(numbers.size()));
    }
    for (size_t i = 2; i < numbers.size(); ++i) {
        if (numbers[i] < 0)
            fail(file_label, line, what + ": pulse " + names[i] + " must not be negative, found " + tokens[i]);
    }
}

void check_pwl(const std::vector<std::string>& tokens, const std::vector<double>& numbers,
               const std::string& file_label, int line, const std::string& what)
{
    if (numbers.empty())
        fail(file_label, line, what + ": pwl needs at least one time-value pair");
    if (numbers.size() % 2 != 0) {
        fail(file_label, line, what + ": pwl needs time-value pairs, found an odd count of " +
                                   std::to_string(numbers.size()) + " numbers");
    }
    if (numbers[0] < 0)
        fail(file_label, line, what + ": pwl starts at a negative time " + tokens[0]);

    // ngspice only warns about times that repeat or go back; refuse them so
    // that no deck depends on how a simulator then interpolates
    for (size_t i = 2; i < numbers.size(); i += 2) {
        if (!(numbers[i] > numbers[i - 2])) {
            fail(file_label, line, what + ": pwl times must strictly increase, found " + tokens[i] + " after " +
                                       tokens[i - 2]);
        }
    }
}

void read_waveform(Cursor& rest, const Card& card, const std::string& file_label, const std::string& what,
                   mna::Element& element, mna::Circuit& circuit)
{
    std::string function = rest.take();
    if (function != "pulse" && function != "pwl") {
        if (starts_with_letter(function))
            fail(file_label, card.line, what + ": unsupported source function " + function + ", only dc, pulse and pwl are read");
        fail(file_label, card.line, what + ": unexpected " + function + " after the value");
    }

    bool open = rest.skip("(");
    std::vector<std::string> tokens;
    while (!rest.done() && rest.peek() != ")") {
        if (rest.peek(1) == "=")
            fail(file_label, card.line, what + ": " + function + " option " + rest.peek() + "= is not supported");
        tokens.push_back(rest.take());
    }
    if (open && !rest.skip(")"))
        fail(file_label, card.line, what + ": " + function + "( has no closing ')'");
    if (rest.peek(1) == "=")
        fail(file_label, card.line, what + ": " + function + " option " + rest.peek() + "= is not supported");
    if (!rest.done())
        fail(file_label, card.line, what + ": unexpected " + rest.peek() + " after " + function);

    std::vector<double> numbers;
    for (const std::string& token : tokens)
        numbers.push_back(read_double(token, file_label, card.line, what + " " + function));
    mna::Waveform waveform;
    if (function == "pulse") {
        check_pulse(tokens, numbers, file_label, card.line, what);
        waveform.shape = mna::Waveform::Shape::pulse;
    } else {
        check_pwl(tokens, numbers, file_label, card.line, what);
        waveform.shape = mna::Waveform::Shape::pwl;
    }
    waveform.parameters = numbers;
    element.waveform = static_cast<int>(circuit.waveforms.size());
    circuit.waveforms.push_back(std::move(waveform));
}

void read_source(const Card& card, const std::string& file_label, const Shape& shape, const std::string& what,
                 mna::Element& element, mna::Circuit& circuit)
{
    Cursor rest(tokenize(card.fields, 1 + shape.nodes));
    if (card.fields.size() < 1 + shape.nodes || rest.done()) {
        fail(file_label, card.line, what + ": expected " + shape.usage + ", found " +
                                        std::to_string(card.fields.size()) + " fields");
    }

    // dc value
    std::string value;
    if (rest.skip("dc")) {
        if (rest.done())
            fail(file_label, card.line, what + ": missing value after dc");
        if (starts_with_letter(rest.peek()) || !is_word(rest.peek()))
            fail(file_label, card.line, what + ": missing value after dc, found " + rest.peek());
        value = rest.take();
    } else if (is_word(rest.peek()) && !starts_with_letter(rest.peek())) {
        value = rest.take();
    }
    if (!value.empty()) {
        try {
            element.value = parse_number(value);
        } catch (const std::invalid_argument&) {
            fail(file_label, card.line, what + ": bad value " + value);
        }
    }

    if (!rest.done())
        read_waveform(rest, card, file_label, what, element, circuit);
}

void read_value(const Card& card, const std::string& file_label, const Shape& shape, const std::string& what,
                mna::Element& element)
{
    if (card.fields.size() != 2 + shape.nodes) {
        fail(file_label, card.line, what + ": expected " + shape.usage + ", found " +
                                        std::to_string(card.fields.size()) + " fields");
    }
    const std::string& value = card.fields.back();
    try {
        element.value = parse_number(value);
    } catch (const std::invalid_argument&) {
        fail(file_label, card.line, what + ": bad value " + value);
    }
    if (shape.kind == mna::ElementKind::resistor && element.value == 0)
        fail(file_label, card.line, what + ": zero resistance");
}

void read_diode_model(const Card& card, const std::string& file_label, const Shape& shape, const std::string& what,
                      mna::Element& element, const std::map<std::string, int>& models)
{
    if (card.fields.size() > 2 + shape.nodes) {
        fail(file_label, card.line, what + ": " + card.fields[2 + shape.nodes] + " is not supported, expected " +
                                        shape.usage);
    }
    if (card.fields.size() < 2 + shape.nodes) {
        fail(file_label, card.line, what + ": expected " + shape.usage + ", found " +
                                        std::to_string(card.fields.size()) + " fields");
    }
    const std::string& model = card.fields.back();
    auto found = models.find(model);
    if (found == models.end())
        fail(file_label, card.line, what + ": model " + model + " is not defined by a .model card");
    element.model = found->second;
}

mna::Element read_element(const Card& card, const std::string& file_label, mna::Circuit& circuit,
                          const std::map<std::string, int>& models)
{
    const std::string& name = card.fields.front();
    const Shape* shape = shape_of(name[0]);
    if (shape == nullptr)
        fail(file_label, card.line, "unknown element " + name);
    std::string what = std::string(shape->noun) + " " + name;
    if (rewritten_by_ngspice(name))
        fail(file_label, card.line, what + ": the name holds '(', ')' or '#', which ngspice rewrites");

    mna::Element element;
    element.kind = shape->kind;
    element.name = name;
    element.where = mna::SourceLocation{file_label, card.line};
    switch (shape->kind) {
    case mna::ElementKind::voltage_source:
    case mna::ElementKind::current_source:
        read_source(card, file_label, *shape, what, element, circuit);
        break;
    case mna::ElementKind::diode:
        read_diode_model(card, file_label, *shape, what, element, models);
        break;
    default:
        read_value(card, file_label, *shape, what, element);
        break;
    }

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

// analysis cards

void read_tran(const Card& card, const std::string& file_label, Deck& deck)
{
    if (deck.tran)
        fail(file_label, card.line, "second .tran, the first is on line " + std::to_string(deck.tran->line));
    const std::string usage = ".tran tstep tstop [tstart [tmax]]";
    std::vector<double> values;
    for (size_t i = 1; i < card.fields.size(); ++i) {
        const std::string& field = card.fields[i];
        if (field == "uic")
            fail(file_label, card.line, ".tran: uic is not supported");
        if (i > 4)
            fail(file_label, card.line, ".tran: unexpected " + field + ", expected " + usage);
        values.push_back(read_double(field, file_label, card.line, ".tran"));
    }
    if (values.size() < 2)
        fail(file_label, card.line, ".tran: expected " + usage);

    TranCard tran;
    tran.step = values[0];
    tran.stop = values[1];
    tran.start = values.size() > 2 ? values[2] : 0;
    if (values.size() > 3)
        tran.max_step = values[3];
    tran.line = card.line;
    if (!(tran.step > 0))
        fail(file_label, card.line, ".tran: tstep must be positive, found " + card.fields[1]);
    if (!(tran.stop > 0))
        fail(file_label, card.line, ".tran: tstop must be positive, found " + card.fields[2]);
    if (tran.start < 0 || !(tran.start < tran.stop))
        fail(file_label, card.line, ".tran: tstart must lie in [0, tstop), found " + card.fields[3]);
    if (tran.max_step && !(*tran.max_step > 0))
        fail(file_label, card.line, ".tran: tmax must be positive, found " + card.fields[4]);
    deck.tran = tran;
}

std::string read_probe(Cursor& tokens, const std::string& file_label, int line, const std::string& what)
{
    if (!tokens.skip("v") || !tokens.skip("("))
        fail(file_label, line, what + ": expected v(node), found " + shown(tokens.peek()));
    std::string node = tokens.take();
    if (!is_word(node) || !tokens.skip(")"))
        fail(file_label, line, what + ": expected v(node), found " + shown(tokens.peek()));
    return node;
}

void read_initial_conditions(const Card& card, const std::string& file_label, Pending& pending)
{
    Cursor tokens(tokenize(card.fields, 1));
    if (tokens.done())
        fail(file_label, card.line, ".ic: expected v(node)=value ...");
    while (!tokens.done()) {
        std::string node = read_probe(tokens, file_label, card.line, ".ic");
        std::string what = ".ic v(" + node + ")";
        if (!tokens.skip("="))
            fail(file_label, card.line, what + ": expected =value, found " + shown(tokens.peek()));
        double voltage = read_double(tokens.take(), file_label, card.line, what);
        pending.conditions.push_back(NamedCondition{InitialCondition{0, voltage, card.line}, node});
    }
}

int read_count(const std::string& token, const std::string& file_label, int line, const std::string& what,
               const std::string& key)
{
    if (token == "last")
        fail(file_label, line, what + ": " + key + "=last is not supported");
    bool digits = !token.empty() && token.size() <= 9;
    for (char letter : token)
        digits = digits && std::isdigit(static_cast<unsigned char>(letter)) != 0;
    if (!digits || std::stoi(token) == 0)
        fail(file_label, line, what + ": " + key + " needs a positive whole count, found " + shown(token));
    return std::stoi(token);
}

// v(node) [val=x] rise|fall|cross=n; a when crossing has v(node)=x instead of val
std::string read_crossing(Cursor& tokens, const std::string& file_label, int line, const std::string& what,
                          bool when, Crossing& crossing)
{
    std::string node = read_probe(tokens, file_label, line, what);
    bool has_value = false;
    bool has_edge = false;
    if (when) {
        if (!tokens.skip("="))
            fail(file_label, line, what + ": expected v(" + node + ")=value, found " + shown(tokens.peek()));
        crossing.value = read_double(tokens.take(), file_label, line, what);
        has_value = true;
    }

    static const std::map<std::string, Edge> edges = {{"rise", Edge::rise}, {"fall", Edge::fall}, {"cross", Edge::cross}};
    while (!tokens.done() && tokens.peek() != "targ") {
        std::string key = tokens.take();
        if (!tokens.skip("="))
            fail(file_label, line, what + ": unsupported " + key);
        auto edge = edges.find(key);
        if (key == "val" && !when) {
            if (has_value)
                fail(file_label, line, what + ": val given twice");
            crossing.value = read_double(tokens.take(), file_label, line, what + " val");
            has_value = true;
        } else if (edge != edges.end()) {
            if (has_edge)
                fail(file_label, line, what + ": more than one of rise=, fall= and cross=");
            crossing.edge = edge->second;
            crossing.count = read_count(tokens.take(), file_label, line, what, key);
            has_edge = true;
        } else {
            fail(file_label, line, what + ": unsupported " + key + "=");
        }
    }
    if (!has_value)
        fail(file_label, line, what + ": missing val=");
    if (!has_edge)
        fail(file_label, line, what + ": missing rise=, fall= or cross=");
    return node;
}

void read_measurement(const Card& card, const std::string& file_label, Pending& pending)
{
    Cursor tokens(tokenize(card.fields, 1));
    std::string analysis = tokens.take();
    if (analysis != "tran")
        fail(file_label, card.line, ".meas: only tran measurements are supported, found " + shown(analysis));
    std::string name = tokens.take();
    if (!is_word(name))
        fail(file_label, card.line, ".meas tran: missing measurement name");
    std::string what = ".meas " + name;
    auto earlier = pending.measurement_lines.find(name);
    if (earlier != pending.measurement_lines.end()) {
        fail(file_label, card.line, "duplicate measurement name " + name + ", first defined on line " +
                                        std::to_string(earlier->second));
    }
    pending.measurement_lines[name] = card.line;

    NamedMeasurement named;
    named.measurement.name = name;
    named.measurement.line = card.line;
    std::string form = tokens.take();
    if (form == "trig") {
        named.trigger_node = read_crossing(tokens, file_label, card.line, what + " trig", false, named.measurement.trigger);
        if (!tokens.skip("targ"))
            fail(file_label, card.line, what + ": expected targ, found " + shown(tokens.peek()));
        named.target_node = read_crossing(tokens, file_label, card.line, what + " targ", false, named.measurement.target);
    } else if (form == "when") {
        named.measurement.when = true;
        named.trigger_node = read_crossing(tokens, file_label, card.line, what + " when", true, named.measurement.trigger);
    } else {
        fail(file_label, card.line, what + ": unsupported form " + shown(form) + ", only trig ... targ ... and when are read");
    }
    if (!tokens.done())
        fail(file_label, card.line, what + ": unexpected " + tokens.peek());
    pending.measurements.push_back(std::move(named));
}

void read_options(const Card& card, const std::string& file_label, Options& options, Pending& pending)
{
    Cursor tokens(tokenize(card.fields, 1));
    while (!tokens.done()) {
        std::string option = tokens.take();
        if (option == "klu" && tokens.peek() != "=")
            continue;
        std::optional<double>* slot = nullptr;
        if (option == "reltol")
            slot = &options.reltol;
        else if (option == "abstol")
            slot = &options.abstol;
        else if (option == "vntol")
            slot = &options.vntol;
        if (slot == nullptr)
            fail(file_label, card.line, "unsupported option " + option);

        std::string what = ".option " + option;
        if (!tokens.skip("="))
            fail(file_label, card.line, what + ": expected =value, found " + shown(tokens.peek()));
        auto earlier = pending.option_lines.find(option);
        if (earlier != pending.option_lines.end())
            fail(file_label, card.line, what + ": set twice, first on line " + std::to_string(earlier->second));
        pending.option_lines[option] = card.line;
        std::string token = tokens.take();
        double value = read_double(token, file_label, card.line, what);
        if (!(value > 0))
            fail(file_label, card.line, what + " must be positive, found " + token);
        *slot = value;
    }
}

void read_control(const Card& card, const std::string& file_label, Deck& deck, Pending& pending)
{
    const std::string& keyword = card.fields.front();
    if (keyword == ".op") {
        if (card.fields.size() != 1)
            fail(file_label, card.line, ".op takes no arguments, found " + card.fields[1]);
    } else if (keyword == ".tran") {
        read_tran(card, file_label, deck);
    } else if (keyword == ".ic") {
        read_initial_conditions(card, file_label, pending);
    } else if (keyword == ".meas" || keyword == ".measure") {
        read_measurement(card, file_label, pending);
    } else if (keyword == ".option" || keyword == ".options" || keyword == ".opt") {
        read_options(card, file_label, deck.options, pending);
    } else if (keyword != ".model") {
        fail(file_label, card.line, "unsupported control card " + keyword);
    }
}

int resolve_node(const mna::Circuit& circuit, const std::string& node, const std::string& file_label, int line,
                 const std::string& what)
{
    int index = circuit.find_node(node);
    if (index < 0)
        fail(file_label, line, what + ": v(" + node + ") names no node of the circuit");
    return index;
}

void resolve_nodes(Deck& deck, const Pending& pending, const std::string& file_label)
{
    std::map<int, int> set_on_line;
    for (const NamedCondition& named : pending.conditions) {
        InitialCondition condition = named.condition;
        condition.node = resolve_node(deck.circuit, named.node, file_label, condition.line, ".ic");
        if (condition.node == 0)
            fail(file_label, condition.line, ".ic: v(" + named.node + ") is ground");
        auto earlier = set_on_line.find(condition.node);
        if (earlier != set_on_line.end()) {
            fail(file_label, condition.line, ".ic: v(" + named.node + ") is set twice, first on line " +
                                                 std::to_string(earlier->second));
        }
        set_on_line[condition.node] = condition.line;
        deck.initial_conditions.push_back(condition);
    }

    for (const NamedMeasurement& named : pending.measurements) {
        Measurement measurement = named.measurement;
        std::string what = ".meas " + measurement.name;
        measurement.trigger.node = resolve_node(deck.circuit, named.trigger_node, file_label, measurement.line, what);
        if (!measurement.when)
            measurement.target.node = resolve_node(deck.circuit, named.target_node, file_label, measurement.line, what);
        deck.measurements.push_back(measurement);
    }
}

}

bool rewritten_by_ngspice(const std::string& name)
{
    return name.find_first_of("()#") != std::string::npos;
}

Deck read_spice(const std::string& path)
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
    return read_spice_text(text.str(), path);
}

Deck read_spice_text(const std::string& text, const std::string& file_label)
{
    std::vector<std::string> lines = split_lines(text);
    Deck deck;
    deck.file = file_label;
    mna::Circuit& circuit = deck.circuit;
    circuit.title = trim(lines.front());
    std::vector<Card> cards = collect_cards(lines, file_label);

    // models first, so a d card may come before its .model
    std::map<std::string, int> models;
    for (const Card& card : cards) {
        if (card.fields.front() == ".model")
            read_model(card, file_label, circuit, models);
    }

    Pending pending;
    std::map<std::string, int> first_line;
    for (const Card& card : cards) {
        if (card.fields.front()[0] == '.') {
            read_control(card, file_label, deck, pending);
            continue;
        }

        const std::string& name = card.fields.front();
        auto earlier = first_line.find(name);
        if (earlier != first_line.end()) {
            fail(file_label, card.line, "duplicate element name " + name + ", first defined on line " +
                                            std::to_string(earlier->second));
        }
        first_line[name] = card.line;
        circuit.add(read_element(card, file_label, circuit, models));
    }
    if (circuit.elements().empty())
        fail(file_label, 1, "the deck holds no element");

    resolve_nodes(deck, pending, file_label);
    return deck;
}

mna::Circuit read_deck(const std::string& path)
{
    return read_spice(path).circuit;
}

mna::Circuit read_deck_text(const std::string& text, const std::string& file_label)
{
    return read_spice_text(text, file_label).circuit;
}

}
