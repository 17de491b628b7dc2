#pragma once

#include <boost/multiprecision/cpp_int.hpp>

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace windowfit::mna {

using Rational = boost::multiprecision::cpp_rational;

enum class ElementKind { resistor, capacitor, voltage_source, current_source, vccs, diode, transistor };

struct SourceLocation {
    std::string file;
    int line = 0;
};

// time function of an independent source, parameters as written on the card
// in SI units: pulse v1 v2 [td [tr [tf [pw [per]]]]], pwl t1 v1 t2 v2 ...
struct Waveform {
    enum class Shape { pulse, pwl };
    Shape shape;
    std::vector<double> parameters;
};

// junction diode with no series resistance and no junction capacitance
struct DiodeModel {
    std::string name;
    double saturation_current = 1e-14;
    double emission = 1;
    SourceLocation where;
};

// a PDK transistor, solved from the corner's device tables; parameters are
// the instance parameters that select the model (w, l, nf, ad, as, pd, ps and
// the rest) as the netlist gives them (M-card ones after .option scale),
// sorted by name, with the multiplier m kept apart because it only scales
// the tables
struct Transistor {
    std::string family;
    int polarity = 1;
    std::vector<std::pair<std::string, double>> parameters;
    double multiplier = 1;

    // "family name=value ..." with every value to 12 digits; equal texts
    // share one table
    std::string geometry() const;
};

// value units: resistor ohm, capacitor farad, voltage source volt,
// current source ampere, vccs siemens; a source's value is its dc value and
// waveform indexes Circuit::waveforms; a diode's model indexes
// Circuit::diode_models, with p the anode and q the cathode; a transistor
// has p drain, q gate, c source and d body, and its model indexes
// Circuit::transistors (polarity 1 n-channel, -1 p-channel)
struct Element {
    ElementKind kind;
    std::string name;
    int p = 0;
    int q = 0;
    int c = 0;
    int d = 0;
    Rational value;
    SourceLocation where;
    int waveform = -1;
    int model = -1;
};

// node 0 is ground; SPICE names "0" and "gnd" both map to it
class Circuit {
public:
    Circuit();

    int node(const std::string& name);
    int find_node(const std::string& name) const;
    const std::string& node_name(int index) const;
    int node_count() const;

    void add(Element element);
    const std::vector<Element>& elements() const;

    // a new value for one element, as a bench sets a load or a source level
    void set_value(int element, Rational value);

    // voltage sources in netlist order, each with a branch-current unknown
    int branch_count() const;
    int unknown_count() const;
    int branch_index(int element_index) const;
    std::string unknown_name(int unknown) const;

    // true when no element needs Newton iteration
    bool linear() const;

    std::string title;
    std::vector<Waveform> waveforms;
    std::vector<DiodeModel> diode_models;
    std::vector<Transistor> transistors;

private:
    std::vector<std::string> node_names_;
    std::map<std::string, int> node_index_;
    std::vector<Element> elements_;
    std::vector<int> branch_of_element_;
    std::vector<int> element_of_branch_;
};

class InputError : public std::runtime_error {
public:
    InputError(const SourceLocation& where, const std::string& message);
    SourceLocation where;
};

}
