#include "spice/deck.h"

#include "spice/reader.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace windowfit::spice {

namespace {

char letter_of(mna::ElementKind kind)
{
    switch (kind) {
    case mna::ElementKind::resistor: return 'r';
    case mna::ElementKind::capacitor: return 'c';
    case mna::ElementKind::voltage_source: return 'v';
    case mna::ElementKind::current_source: return 'i';
    case mna::ElementKind::vccs: return 'g';
    case mna::ElementKind::diode: return 'd';
    case mna::ElementKind::transistor: return 'x';
    }
    throw std::invalid_argument("unknown element kind");
}

// refuse names the reader would split or cut at a comment, or that ngspice rewrites
bool writable(const std::string& word)
{
    if (word.empty() || word == "$" || rewritten_by_ngspice(word))
        return false;
    for (char letter : word) {
        if (std::isspace(static_cast<unsigned char>(letter)) || letter == ';')
            return false;
    }
    return true;
}

std::string node_field(const mna::Circuit& circuit, const mna::Element& element, int node)
{
    const std::string& name = circuit.node_name(node);
    if (!writable(name))
        throw std::invalid_argument("element " + element.name + ": node name '" + name + "' cannot be written to a deck");
    return name;
}

std::string number_field(double value, const std::string& what)
{
    if (!std::isfinite(value))
        throw std::invalid_argument(what + ": value does not fit a double");
    char text[32];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

std::string value_field(const mna::Element& element)
{
    return number_field(element.value.convert_to<double>(), "element " + element.name);
}

// the reader splits .model cards at '=' and ',' as well as at blanks
std::string model_field(const mna::DiodeModel& model)
{
    if (!writable(model.name) || model.name.find_first_of("=,") != std::string::npos)
        throw std::invalid_argument("model name '" + model.name + "' cannot be written to a deck");
    return model.name;
}

// the reader splits parameters at '=' as well as at blanks
std::string word_field(const std::string& word, const std::string& what)
{
    if (!writable(word) || word.find_first_of("=,") != std::string::npos)
        throw std::invalid_argument(what + ": '" + word + "' cannot be written to a deck");
    return word;
}

// x card on the kit family: drain gate source body, the parameters, then the
// multiplier; ngspice takes the dots of flattened names in instance and node
// names as they are
std::string transistor_card(const mna::Circuit& circuit, const mna::Element& element, const std::string& name)
{
    const mna::Transistor& transistor = circuit.transistors.at(static_cast<size_t>(element.model));
    std::string what = "transistor " + element.name;
    std::string card = name;
    for (int node : {element.p, element.q, element.c, element.d})
        card += " " + node_field(circuit, element, node);
    card += " " + word_field(transistor.family, what);
    for (const auto& [parameter, value] : transistor.parameters)
        card += " " + word_field(parameter, what) + "=" + number_field(value, what + " " + parameter);
    return card + " m=" + number_field(transistor.multiplier, what + " multiplier");
}

std::string waveform_field(const mna::Waveform& waveform, const mna::Element& element)
{
    std::string field = waveform.shape == mna::Waveform::Shape::pulse ? "pulse(" : "pwl(";
    for (size_t i = 0; i < waveform.parameters.size(); ++i) {
        if (i > 0)
            field += " ";
        field += number_field(waveform.parameters[i], "element " + element.name + " waveform");
    }
    return field + ")";
}

}

std::string write_deck(const mna::Circuit& circuit, const std::string& analysis_lines)
{
    if (circuit.title.find_first_of("\r\n") != std::string::npos)
        throw std::invalid_argument("circuit title spans more than one line");
    std::string deck = circuit.title + "\n";

    // element cards
    for (const mna::Element& element : circuit.elements()) {
        char letter = letter_of(element.kind);

        // an m card of the reader becomes an x card, since the kit families
        // are subcircuits that ngspice takes only on x cards
        if (element.kind == mna::ElementKind::transistor) {
            if (!writable(element.name))
                throw std::invalid_argument("element name '" + element.name + "' cannot be written to a deck");
            bool x_name = std::tolower(static_cast<unsigned char>(element.name[0])) == 'x';
            deck += transistor_card(circuit, element, x_name ? element.name : "x" + element.name) + "\n";
            continue;
        }
        if (!writable(element.name) ||
            std::tolower(static_cast<unsigned char>(element.name[0])) != letter) {
            throw std::invalid_argument("element name '" + element.name + "' must start with '" +
                                        std::string(1, letter) + "' to be written to a deck");
        }

        bool source = element.kind == mna::ElementKind::voltage_source ||
                      element.kind == mna::ElementKind::current_source;
        if (element.waveform >= 0 && !source)
            throw std::invalid_argument("element " + element.name + " has a waveform but is no source");

        std::string card = element.name + " " + node_field(circuit, element, element.p) + " " +
                           node_field(circuit, element, element.q);
        if (element.kind == mna::ElementKind::vccs)
            card += " " + node_field(circuit, element, element.c) + " " + node_field(circuit, element, element.d);

        if (element.kind == mna::ElementKind::diode)
            card += " " + model_field(circuit.diode_models.at(static_cast<size_t>(element.model)));
        else if (source)
            card += " dc " + value_field(element);
        else
            card += " " + value_field(element);
        if (element.waveform >= 0)
            card += " " + waveform_field(circuit.waveforms.at(static_cast<size_t>(element.waveform)), element);
        deck += card + "\n";
    }

    // diode models
    for (const mna::DiodeModel& model : circuit.diode_models) {
        deck += ".model " + model_field(model) + " d (is=" + number_field(model.saturation_current, "model " + model.name) +
                " n=" + number_field(model.emission, "model " + model.name) + ")\n";
    }

    deck += analysis_lines;
    if (!analysis_lines.empty() && analysis_lines.back() != '\n')
        deck += "\n";
    deck += ".end\n";
    return deck;
}

}
