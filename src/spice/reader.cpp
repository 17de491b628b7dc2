#include "spice/reader.h"

#include "spice/netlist.h"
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
    std::string file;
};

struct NamedMeasurement {
    Measurement measurement;
    std::string trigger_node;
    std::string target_node;
    std::string file;
};

struct Pending {
    std::vector<NamedCondition> conditions;
    std::vector<NamedMeasurement> measurements;
    std::map<std::string, mna::SourceLocation> measurement_places;
    std::map<std::string, mna::SourceLocation> option_places;
    std::optional<mna::Rational> scale;
};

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

mna::Rational read_exact(const std::string& token, const std::string& file_label, int line, const std::string& what)
{
    if (token.empty())
        fail(file_label, line, what + ": missing number");
    try {
        return parse_number(token);
    } catch (const std::invalid_argument&) {
        fail(file_label, line, what + ": bad number " + token);
    }
}

double fitted(const mna::Rational& exact, const std::string& token, const std::string& file_label, int line,
              const std::string& what)
{
    double value = exact.convert_to<double>();
    if (!std::isfinite(value))
        fail(file_label, line, what + ": " + token + " does not fit a double");
    return value;
}

double read_double(const std::string& token, const std::string& file_label, int line, const std::string& what)
{
    return fitted(read_exact(token, file_label, line, what), token, file_label, line, what);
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
        fail(file_label, card.where.line, ".model: expected .model name d (is=value n=value)");
    std::string what = "model " + name;
    if (type != "d")
        fail(file_label, card.where.line, what + ": type " + type + " is not supported, only diode models (d)");
    auto earlier = models.find(name);
    if (earlier != models.end()) {
        const mna::SourceLocation& first = circuit.diode_models[static_cast<size_t>(earlier->second)].where;
        fail(file_label, card.where.line, "duplicate model name " + name + ", first defined on " +
                                              line_of(first, card.where));
    }

    mna::DiodeModel model;
    model.name = name;
    model.where = mna::SourceLocation{file_label, card.where.line};
    bool open = tokens.skip("(");
    std::set<std::string> given;
    while (!tokens.done() && tokens.peek() != ")") {
        std::string parameter = tokens.take();
        if (!is_word(parameter) || !tokens.skip("="))
            fail(file_label, card.where.line, what + ": expected parameter=value, found " + parameter);
        if (parameter != "is" && parameter != "n")
            fail(file_label, card.where.line, what + ": unsupported parameter " + parameter + ", only is and n are read");
        if (!given.insert(parameter).second)
            fail(file_label, card.where.line, what + ": parameter " + parameter + " given twice");
        std::string token = tokens.take();
        double value = read_double(token, file_label, card.where.line, what + " " + parameter);
        if (!(value > 0))
            fail(file_label, card.where.line, what + ": " + parameter + " must be positive, found " + token);
        (parameter == "is" ? model.saturation_current : model.emission) = value;
    }
    if (open && !tokens.skip(")"))
        fail(file_label, card.where.line, what + ": missing ')'");
    if (!tokens.done())
        fail(file_label, card.where.line, what + ": unexpected " + tokens.peek());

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
            fail(file_label, card.where.line, what + ": unsupported source function " + function + ", only dc, pulse and pwl are read");
        fail(file_label, card.where.line, what + ": unexpected " + function + " after the value");
    }

    bool open = rest.skip("(");
    std::vector<std::string> tokens;
    while (!rest.done() && rest.peek() != ")") {
        if (rest.peek(1) == "=")
            fail(file_label, card.where.line, what + ": " + function + " option " + rest.peek() + "= is not supported");
        tokens.push_back(rest.take());
    }
    if (open && !rest.skip(")"))
        fail(file_label, card.where.line, what + ": " + function + "( has no closing ')'");
    if (rest.peek(1) == "=")
        fail(file_label, card.where.line, what + ": " + function + " option " + rest.peek() + "= is not supported");
    if (!rest.done())
        fail(file_label, card.where.line, what + ": unexpected " + rest.peek() + " after " + function);

    std::vector<double> numbers;
    for (const std::string& token : tokens)
        numbers.push_back(read_double(token, file_label, card.where.line, what + " " + function));
    mna::Waveform waveform;
    if (function == "pulse") {
        check_pulse(tokens, numbers, file_label, card.where.line, what);
        waveform.shape = mna::Waveform::Shape::pulse;
    } else {
        check_pwl(tokens, numbers, file_label, card.where.line, what);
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
        fail(file_label, card.where.line, what + ": expected " + shape.usage + ", found " +
                                              std::to_string(card.fields.size()) + " fields");
    }

    // dc value
    std::string value;
    if (rest.skip("dc")) {
        if (rest.done())
            fail(file_label, card.where.line, what + ": missing value after dc");
        if (starts_with_letter(rest.peek()) || !is_word(rest.peek()))
            fail(file_label, card.where.line, what + ": missing value after dc, found " + rest.peek());
        value = rest.take();
    } else if (is_word(rest.peek()) && !starts_with_letter(rest.peek())) {
        value = rest.take();
    }
    if (!value.empty()) {
        try {
            element.value = parse_number(value);
        } catch (const std::invalid_argument&) {
            fail(file_label, card.where.line, what + ": bad value " + value);
        }
    }

    if (!rest.done())
        read_waveform(rest, card, file_label, what, element, circuit);
}

void read_value(const Card& card, const std::string& file_label, const Shape& shape, const std::string& what,
                mna::Element& element)
{
    if (card.fields.size() != 2 + shape.nodes) {
        fail(file_label, card.where.line, what + ": expected " + shape.usage + ", found " +
                                              std::to_string(card.fields.size()) + " fields");
    }
    const std::string& value = card.fields.back();
    try {
        element.value = parse_number(value);
    } catch (const std::invalid_argument&) {
        fail(file_label, card.where.line, what + ": bad value " + value);
    }
    if (shape.kind == mna::ElementKind::resistor && element.value == 0)
        fail(file_label, card.where.line, what + ": zero resistance");
}

void read_diode_model(const Card& card, const std::string& file_label, const Shape& shape, const std::string& what,
                      mna::Element& element, const std::map<std::string, int>& models)
{
    if (card.fields.size() > 2 + shape.nodes) {
        fail(file_label, card.where.line, what + ": " + card.fields[2 + shape.nodes] + " is not supported, expected " +
                                              shape.usage);
    }
    if (card.fields.size() < 2 + shape.nodes) {
        fail(file_label, card.where.line, what + ": expected " + shape.usage + ", found " +
                                              std::to_string(card.fields.size()) + " fields");
    }
    const std::string& model = card.fields.back();
    auto found = models.find(model);
    if (found == models.end())
        fail(file_label, card.where.line, what + ": model " + model + " is not defined by a .model card");
    element.model = found->second;
}

// an instance being expanded: the prefix of its element and node names, its
// ports bound to the nodes the X card gives, and the subcircuits open around it
struct Scope {
    std::string prefix;
    std::map<std::string, int> ports;
    std::vector<std::string> open;
    int instance = -1;
};

struct Build {
    const Netlist& netlist;
    Deck& deck;
    const std::map<std::string, int>& models;
    const Pending& pending;
    std::map<std::string, mna::SourceLocation> names;
};

void check_name(const Card& card, const std::string& what)
{
    if (rewritten_by_ngspice(card.fields.front()))
        fail(card.where.file, card.where.line, what + ": the name holds '(', ')' or '#' before a letter, which ngspice "
                                                   "rewrites");
}

// 0 and gnd stay ground inside a subcircuit, as in ngspice
int card_node(const Card& card, const std::string& what, const std::string& node, const Scope& scope,
              mna::Circuit& circuit)
{
    if (rewritten_by_ngspice(node)) {
        fail(card.where.file, card.where.line, what + ": node name " + node +
                                                   " holds '(', ')' or '#' before a letter, which ngspice rewrites");
    }
    if (node == "0" || node == "gnd")
        return 0;
    auto port = scope.ports.find(node);
    if (port != scope.ports.end())
        return port->second;
    return circuit.node(scope.prefix + node);
}

mna::Element read_element(const Card& card, const std::string& name, const Scope& scope, Build& build)
{
    const std::string& file_label = card.where.file;
    mna::Circuit& circuit = build.deck.circuit;
    const Shape* shape = shape_of(card.fields.front()[0]);
    if (shape == nullptr)
        fail(file_label, card.where.line, "unknown element " + name);
    std::string what = std::string(shape->noun) + " " + name;
    check_name(card, what);

    mna::Element element;
    element.kind = shape->kind;
    element.name = name;
    element.where = card.where;
    switch (shape->kind) {
    case mna::ElementKind::voltage_source:
    case mna::ElementKind::current_source:
        read_source(card, file_label, *shape, what, element, circuit);
        break;
    case mna::ElementKind::diode:
        read_diode_model(card, file_label, *shape, what, element, build.models);
        break;
    default:
        read_value(card, file_label, *shape, what, element);
        break;
    }

    // nodes in card order: p, q, then c, d for a vccs
    int* slots[] = {&element.p, &element.q, &element.c, &element.d};
    for (size_t i = 0; i < shape->nodes; ++i)
        *slots[i] = card_node(card, what, card.fields[1 + i], scope, circuit);
    return element;
}

// transistors

// how often ngspice's .option scale multiplies an M card parameter
int scale_power(const std::string& parameter)
{
    if (parameter == "w" || parameter == "l" || parameter == "pd" || parameter == "ps")
        return 1;
    if (parameter == "ad" || parameter == "as")
        return 2;
    return 0;
}

// nodes drain, gate, source, body; parameters from field first_parameter on
void add_transistor(const Card& card, const std::string& name, const std::vector<std::string>& nodes,
                    const std::string& family, size_t first_parameter, bool scaled, const Scope& scope, Build& build)
{
    const std::string& file_label = card.where.file;
    int line = card.where.line;
    std::string what = "transistor " + name;
    mna::Circuit& circuit = build.deck.circuit;

    mna::Transistor transistor;
    transistor.family = family;
    transistor.polarity = fet_polarity(family);
    std::map<std::string, double> parameters;
    std::set<std::string> given;
    Cursor tokens(tokenize(card.fields, first_parameter));
    while (!tokens.done()) {
        std::string parameter = tokens.take();
        if (!is_word(parameter) || !tokens.skip("="))
            fail(file_label, line, what + ": expected name=value, found " + parameter);
        if (!given.insert(parameter).second)
            fail(file_label, line, what + ": parameter " + parameter + " given twice");
        std::string token = tokens.take();
        mna::Rational exact = read_exact(token, file_label, line, what + " " + parameter);
        if (scaled && build.pending.scale) {
            for (int power = scale_power(parameter); power > 0; --power)
                exact *= *build.pending.scale;
        }
        double value = fitted(exact, token, file_label, line, what + " " + parameter);
        // only m multiplies: the kit's subcircuits use mult in their mismatch
        // term alone, so ngspice gives mult=2 the current of mult=1
        if (parameter == "m") {
            if (!(value > 0))
                fail(file_label, line, what + ": " + parameter + " must be positive, found " + token);
            transistor.multiplier *= value;
        } else {
            parameters[parameter] = value;
        }
    }
    transistor.parameters.assign(parameters.begin(), parameters.end());

    mna::Element element;
    element.kind = mna::ElementKind::transistor;
    element.name = name;
    element.where = card.where;
    element.p = card_node(card, what, nodes[0], scope, circuit);
    element.q = card_node(card, what, nodes[1], scope, circuit);
    element.c = card_node(card, what, nodes[2], scope, circuit);
    element.d = card_node(card, what, nodes[3], scope, circuit);
    element.model = static_cast<int>(circuit.transistors.size());
    circuit.transistors.push_back(std::move(transistor));
    circuit.add(element);
    build.deck.element_instance.push_back(scope.instance);
}

void read_mosfet(const Card& card, const std::string& name, const Scope& scope, Build& build)
{
    std::string what = "transistor " + name;
    check_name(card, what);
    const std::vector<std::string>& fields = card.fields;
    if (fields.size() < 6 || fields[5].find('=') != std::string::npos) {
        fail(card.where.file, card.where.line, what + ": expected mname drain gate source body model [name=value ...]");
    }
    const std::string& model = fields[5];
    if (fet_polarity(model) == 0) {
        fail(card.where.file, card.where.line, what + ": model " + model +
                                                   " is not a sky130_fd_pr__ nfet or pfet family");
    }
    std::vector<std::string> nodes(fields.begin() + 1, fields.begin() + 5);
    add_transistor(card, name, nodes, model, 6, true, scope, build);
}

void add_card(const Card& card, const Scope& scope, Build& build);

// an X card: a defined subcircuit is expanded in place, an undefined kit
// fet family is a table transistor
void read_instance(const Card& card, const std::string& name, const Scope& scope, Build& build)
{
    const std::string& file_label = card.where.file;
    int line = card.where.line;
    std::string what = "instance " + name;
    check_name(card, what);

    const std::vector<std::string>& fields = card.fields;
    size_t first_parameter = fields.size();
    for (size_t i = 1; i < fields.size(); ++i) {
        if (fields[i].find('=') != std::string::npos) {
            first_parameter = fields[i][0] == '=' ? i - 1 : i;
            break;
        }
    }
    if (first_parameter < 2)
        fail(file_label, line, what + ": expected xname nodes ... subcircuit [name=value ...]");
    const std::string& target = fields[first_parameter - 1];
    std::vector<std::string> nodes(fields.begin() + 1, fields.begin() + static_cast<long>(first_parameter) - 1);

    auto found = build.netlist.subcircuits.find(target);
    if (found == build.netlist.subcircuits.end()) {
        if (fet_polarity(target) == 0)
            fail(file_label, line, what + ": subcircuit " + target + " is not defined");
        if (nodes.size() != 4) {
            fail(file_label, line, "transistor " + name + ": expected 4 nodes (drain gate source body) before " +
                                       target + ", found " + std::to_string(nodes.size()));
        }
        add_transistor(card, name, nodes, target, first_parameter, false, scope, build);
        return;
    }

    const Subcircuit& definition = found->second;
    if (first_parameter < fields.size())
        fail(file_label, line, what + ": subcircuit parameters are not supported");
    if (nodes.size() != definition.ports.size()) {
        fail(file_label, line, what + ": subcircuit " + target + " has " + std::to_string(definition.ports.size()) +
                                   " ports, the card gives " + std::to_string(nodes.size()) + " nodes");
    }
    for (const std::string& open : scope.open) {
        if (open == target)
            fail(file_label, line, what + ": subcircuit " + target + " instantiates itself");
    }

    Instance instance{name, target, {}, scope.instance, card.where};
    Scope inner{name + ".", {}, scope.open, static_cast<int>(build.deck.instances.size())};
    inner.open.push_back(target);
    for (size_t i = 0; i < nodes.size(); ++i) {
        const std::string& port = definition.ports[i];
        int node = card_node(card, what, nodes[i], scope, build.deck.circuit);
        // ngspice keeps such a port ground inside and drops the connection
        if ((port == "0" || port == "gnd") && node != 0) {
            fail(file_label, line, what + ": port " + port + " of " + target +
                                       " is ground inside it, but the card connects it to " + nodes[i]);
        }
        inner.ports[port] = node;
        instance.port_nodes.push_back(node);
    }
    build.deck.instances.push_back(std::move(instance));
    build.deck.subcircuit_ports.emplace(target, definition.ports);
    for (const Card& body : definition.cards)
        add_card(body, inner, build);
}

void add_card(const Card& card, const Scope& scope, Build& build)
{
    const std::string& local = card.fields.front();
    if (local[0] == '.') {
        fail(card.where.file, card.where.line, "control card " + local + " inside .subckt " + scope.open.back() +
                                                   " is not supported");
    }

    std::string name = scope.prefix + local;
    auto earlier = build.names.find(name);
    if (earlier != build.names.end()) {
        fail(card.where.file, card.where.line, "duplicate element name " + name + ", first defined on " +
                                                   line_of(earlier->second, card.where));
    }
    build.names.emplace(name, card.where);

    if (local[0] == 'x')
        read_instance(card, name, scope, build);
    else if (local[0] == 'm')
        read_mosfet(card, name, scope, build);
    else {
        build.deck.circuit.add(read_element(card, name, scope, build));
        build.deck.element_instance.push_back(scope.instance);
    }
}

// analysis cards

void read_tran(const Card& card, const std::string& file_label, Deck& deck)
{
    if (deck.tran)
        fail(file_label, card.where.line, "second .tran, the first is on line " + std::to_string(deck.tran->line));
    const std::string usage = ".tran tstep tstop [tstart [tmax]]";
    std::vector<double> values;
    for (size_t i = 1; i < card.fields.size(); ++i) {
        const std::string& field = card.fields[i];
        if (field == "uic")
            fail(file_label, card.where.line, ".tran: uic is not supported");
        if (i > 4)
            fail(file_label, card.where.line, ".tran: unexpected " + field + ", expected " + usage);
        values.push_back(read_double(field, file_label, card.where.line, ".tran"));
    }
    if (values.size() < 2)
        fail(file_label, card.where.line, ".tran: expected " + usage);

    TranCard tran;
    tran.step = values[0];
    tran.stop = values[1];
    tran.start = values.size() > 2 ? values[2] : 0;
    if (values.size() > 3)
        tran.max_step = values[3];
    tran.line = card.where.line;
    if (!(tran.step > 0))
        fail(file_label, card.where.line, ".tran: tstep must be positive, found " + card.fields[1]);
    if (!(tran.stop > 0))
        fail(file_label, card.where.line, ".tran: tstop must be positive, found " + card.fields[2]);
    if (tran.start < 0 || !(tran.start < tran.stop))
        fail(file_label, card.where.line, ".tran: tstart must lie in [0, tstop), found " + card.fields[3]);
    if (tran.max_step && !(*tran.max_step > 0))
        fail(file_label, card.where.line, ".tran: tmax must be positive, found " + card.fields[4]);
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
        fail(file_label, card.where.line, ".ic: expected v(node)=value ...");
    while (!tokens.done()) {
        std::string node = read_probe(tokens, file_label, card.where.line, ".ic");
        std::string what = ".ic v(" + node + ")";
        if (!tokens.skip("="))
            fail(file_label, card.where.line, what + ": expected =value, found " + shown(tokens.peek()));
        double voltage = read_double(tokens.take(), file_label, card.where.line, what);
        pending.conditions.push_back(NamedCondition{InitialCondition{0, voltage, card.where.line}, node, file_label});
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
        fail(file_label, card.where.line, ".meas: only tran measurements are supported, found " + shown(analysis));
    std::string name = tokens.take();
    if (!is_word(name))
        fail(file_label, card.where.line, ".meas tran: missing measurement name");
    std::string what = ".meas " + name;
    auto earlier = pending.measurement_places.find(name);
    if (earlier != pending.measurement_places.end()) {
        fail(file_label, card.where.line, "duplicate measurement name " + name + ", first defined on " +
                                              line_of(earlier->second, card.where));
    }
    pending.measurement_places[name] = card.where;

    NamedMeasurement named;
    named.file = file_label;
    named.measurement.name = name;
    named.measurement.line = card.where.line;
    std::string form = tokens.take();
    if (form == "trig") {
        named.trigger_node = read_crossing(tokens, file_label, card.where.line, what + " trig", false, named.measurement.trigger);
        if (!tokens.skip("targ"))
            fail(file_label, card.where.line, what + ": expected targ, found " + shown(tokens.peek()));
        named.target_node = read_crossing(tokens, file_label, card.where.line, what + " targ", false, named.measurement.target);
    } else if (form == "when") {
        named.measurement.when = true;
        named.trigger_node = read_crossing(tokens, file_label, card.where.line, what + " when", true, named.measurement.trigger);
    } else if (form == "max" || form == "min") {
        named.measurement.extremum = form == "max" ? Extremum::max : Extremum::min;
        named.trigger_node = read_probe(tokens, file_label, card.where.line, what + " " + form);
    } else {
        fail(file_label, card.where.line,
             what + ": unsupported form " + shown(form) + ", only trig ... targ ..., when, max and min are read");
    }
    if (!tokens.done())
        fail(file_label, card.where.line, what + ": unexpected " + tokens.peek());
    pending.measurements.push_back(std::move(named));
}

bool is_option(const Card& card)
{
    const std::string& keyword = card.fields.front();
    return keyword == ".option" || keyword == ".options" || keyword == ".opt";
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
        else if (option == "scale")
            slot = &options.scale;
        if (slot == nullptr)
            fail(file_label, card.where.line, "unsupported option " + option);

        std::string what = ".option " + option;
        if (!tokens.skip("="))
            fail(file_label, card.where.line, what + ": expected =value, found " + shown(tokens.peek()));
        auto earlier = pending.option_places.find(option);
        if (earlier != pending.option_places.end())
            fail(file_label, card.where.line, what + ": set twice, first on " + line_of(earlier->second, card.where));
        pending.option_places[option] = card.where;
        std::string token = tokens.take();
        mna::Rational exact = read_exact(token, file_label, card.where.line, what);
        double value = fitted(exact, token, file_label, card.where.line, what);
        if (!(value > 0))
            fail(file_label, card.where.line, what + " must be positive, found " + token);
        *slot = value;
        if (option == "scale")
            pending.scale = exact;
    }
}

void read_temperature(const Card& card, Deck& deck)
{
    const std::string& file_label = card.where.file;
    if (deck.temperature)
        fail(file_label, card.where.line, "second .temp, the first is on line " + std::to_string(deck.temperature_line));
    if (card.fields.size() != 2)
        fail(file_label, card.where.line, ".temp: expected .temp degrees, found " +
                                              std::to_string(card.fields.size() - 1) + " values");
    deck.temperature = read_double(card.fields[1], file_label, card.where.line, ".temp");
    deck.temperature_line = card.where.line;
}

void read_library(const Card& card, Deck& deck)
{
    std::vector<std::string> words = written_words(card);
    if (words.size() != 3 || words[1].empty() || words[2].empty()) {
        fail(card.where.file, card.where.line, ".lib: expected .lib file section, found " +
                                                   std::to_string(words.size() - 1) + " words");
    }
    std::string section = words[2];
    for (char& letter : section)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    deck.libraries.push_back(Library{path_from(card, words[1]), section, card.where.line});
}

void read_control(const Card& card, Deck& deck, Pending& pending)
{
    const std::string& file_label = card.where.file;
    const std::string& keyword = card.fields.front();

    // a deck places these cards by line alone, so they must stand in its own file
    bool placed_by_line = keyword == ".tran" || keyword == ".ic" || keyword == ".meas" || keyword == ".measure" ||
                          keyword == ".temp" || keyword == ".lib";
    if (placed_by_line && file_label != deck.file)
        fail(file_label, card.where.line, keyword + " in an included file is not supported");

    if (keyword == ".op") {
        if (card.fields.size() != 1)
            fail(file_label, card.where.line, ".op takes no arguments, found " + card.fields[1]);
    } else if (keyword == ".tran") {
        read_tran(card, file_label, deck);
    } else if (keyword == ".ic") {
        read_initial_conditions(card, file_label, pending);
    } else if (keyword == ".meas" || keyword == ".measure") {
        read_measurement(card, file_label, pending);
    } else if (keyword == ".temp") {
        read_temperature(card, deck);
    } else if (keyword == ".lib") {
        read_library(card, deck);
    } else if (keyword != ".model" && !is_option(card)) {
        fail(file_label, card.where.line, "unsupported control card " + keyword);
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

void resolve_nodes(Deck& deck, const Pending& pending)
{
    std::map<int, mna::SourceLocation> set_at;
    for (const NamedCondition& named : pending.conditions) {
        InitialCondition condition = named.condition;
        mna::SourceLocation where{named.file, condition.line};
        condition.node = resolve_node(deck.circuit, named.node, named.file, condition.line, ".ic");
        if (condition.node == 0)
            fail(named.file, condition.line, ".ic: v(" + named.node + ") is ground");
        auto earlier = set_at.find(condition.node);
        if (earlier != set_at.end()) {
            fail(named.file, condition.line, ".ic: v(" + named.node + ") is set twice, first on " +
                                                 line_of(earlier->second, where));
        }
        set_at[condition.node] = where;
        deck.initial_conditions.push_back(condition);
    }

    for (const NamedMeasurement& named : pending.measurements) {
        Measurement measurement = named.measurement;
        std::string what = ".meas " + measurement.name;
        measurement.trigger.node = resolve_node(deck.circuit, named.trigger_node, named.file, measurement.line, what);
        if (!measurement.when && measurement.extremum == Extremum::none)
            measurement.target.node = resolve_node(deck.circuit, named.target_node, named.file, measurement.line, what);
        deck.measurements.push_back(measurement);
    }
}

}

bool rewritten_by_ngspice(const std::string& name)
{
    if (name.find_first_of("()") != std::string::npos)
        return true;
    for (size_t at = name.find('#'); at != std::string::npos; at = name.find('#', at + 1)) {
        if (at + 1 < name.size() && std::isalpha(static_cast<unsigned char>(name[at + 1])) != 0)
            return true;
    }
    return false;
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
    Netlist netlist = read_netlist(text, file_label);
    Deck deck;
    deck.file = file_label;
    mna::Circuit& circuit = deck.circuit;
    circuit.title = netlist.title;

    // models and options first, so a card may come before the .model it
    // names or the .option scale that sizes it
    std::map<std::string, int> models;
    Pending pending;
    for (const Card& card : netlist.cards) {
        if (card.fields.front() == ".model")
            read_model(card, card.where.file, circuit, models);
        else if (is_option(card))
            read_options(card, card.where.file, deck.options, pending);
    }

    Build build{netlist, deck, models, pending, {}};
    Scope top;
    for (const Card& card : netlist.cards) {
        if (card.fields.front()[0] == '.')
            read_control(card, deck, pending);
        else
            add_card(card, top, build);
    }
    if (circuit.elements().empty())
        fail(file_label, 1, "the deck holds no element");

    resolve_nodes(deck, pending);
    return deck;
}

Deck read_subcircuit(const std::string& path, const std::string& name, const std::string& ground_port)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        fail(path, 0, "cannot open netlist");
    std::ostringstream text;
    text << stream.rdbuf();
    Netlist netlist = read_netlist(text.str(), path);

    auto found = netlist.subcircuits.find(name);
    if (found == netlist.subcircuits.end())
        fail(path, 0, "no .subckt " + name);
    const Subcircuit& definition = found->second;
    bool grounded = false;
    for (const std::string& port : definition.ports)
        grounded = grounded || port == ground_port;
    if (!grounded)
        fail(definition.where.file, definition.where.line, "subcircuit " + name + " has no port " + ground_port);

    Deck deck;
    deck.file = path;
    deck.circuit.title = name;

    // the file's own models and options size the cards inside the subcircuit
    std::map<std::string, int> models;
    Pending pending;
    for (const Card& card : netlist.cards) {
        if (card.fields.front() == ".model")
            read_model(card, card.where.file, deck.circuit, models);
        else if (is_option(card))
            read_options(card, card.where.file, deck.options, pending);
    }
    Build build{netlist, deck, models, pending, {}};
    Scope top;
    top.open.push_back(name);
    for (const std::string& port : definition.ports)
        top.ports[port] = port == ground_port ? 0 : deck.circuit.node(port);
    for (const Card& card : definition.cards)
        add_card(card, top, build);
    if (deck.circuit.elements().empty())
        fail(definition.where.file, definition.where.line, "subcircuit " + name + " holds no element");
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
