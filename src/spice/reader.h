#pragma once

#include "mna/circuit.h"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace windowfit::spice {

// .tran step stop [start [max_step]], in seconds
struct TranCard {
    double step = 0;
    double stop = 0;
    double start = 0;
    std::optional<double> max_step;
    int line = 0;
};

// .ic v(node)=voltage, one entry for each node named on the card
struct InitialCondition {
    int node = 0;
    double voltage = 0;
    int line = 0;
};

enum class Edge { rise, fall, cross };

// v(node) crossing value on its count-th rising, falling or any edge
struct Crossing {
    int node = 0;
    double value = 0;
    Edge edge = Edge::rise;
    int count = 1;
};

// .meas tran NAME TRIG ... TARG ... gives target minus trigger time;
// .meas tran NAME WHEN v(node)=x ... gives the time of one crossing;
// .meas tran NAME MAX v(node) or MIN v(node) gives the extreme voltage over
// the run, with the node in trigger
enum class Extremum { none, max, min };

struct Measurement {
    std::string name;
    bool when = false;
    Extremum extremum = Extremum::none;
    Crossing trigger;
    Crossing target;
    int line = 0;
};

// .option values the deck sets; the solver's own defaults fill the rest;
// scale has already multiplied the M card parameters
struct Options {
    std::optional<double> reltol;
    std::optional<double> abstol;
    std::optional<double> vntol;
    std::optional<double> scale;
};

// .lib file section, recorded and not read: the transistors come from the
// device tables; a relative file is joined to the folder of the file that
// names it
struct Library {
    std::string file;
    std::string section;
    int line = 0;
};

// an expanded X card: its dotted name, the subcircuit it instantiates, the
// node each port is bound to, and the instance it stands in (-1 at the top)
struct Instance {
    std::string name;
    std::string subcircuit;
    std::vector<int> port_nodes;
    int parent = -1;
    mna::SourceLocation where;
};

struct Deck {
    std::string file;
    mna::Circuit circuit;
    std::vector<Instance> instances;
    std::map<std::string, std::vector<std::string>> subcircuit_ports;
    // the innermost instance of each element of the circuit, -1 at the top
    std::vector<int> element_instance;
    std::optional<TranCard> tran;
    std::vector<InitialCondition> initial_conditions;
    std::vector<Measurement> measurements;
    Options options;
    std::vector<Library> libraries;
    std::optional<double> temperature;
    int temperature_line = 0;
};

// read the supported subset of SPICE: R, C, V, I, G and D cards, dc, pulse and
// pwl sources, .model for diodes, .op, .tran, .ic, .meas tran, .option, .temp,
// .lib, .include, .subckt and .end; every problem throws mna::InputError with
// the file and the first line of the card
//
// X cards expand their subcircuit in place: card x0 of instance x1 gives
// element x1.x0 and internal node a gives x1.a, one prefix per level, while
// 0 and gnd stay ground. An X card naming an undefined sky130_fd_pr__ nfet or
// pfet family, and an M card naming one, is a table transistor.
Deck read_spice(const std::string& path);
Deck read_spice_text(const std::string& text, const std::string& file_label);

// one subcircuit of a netlist file expanded at the top level, its ports
// named as the subcircuit names them and ground_port tied to node 0; ngspice
// grounds a port named gnd inside every subcircuit, so the reader refuses a
// gnd port that any other net reaches
Deck read_subcircuit(const std::string& path, const std::string& name, const std::string& ground_port);

// the circuit alone, for the dc commands
mna::Circuit read_deck(const std::string& path);
mna::Circuit read_deck_text(const std::string& text, const std::string& file_label);

// ngspice prints v(a(1) for a node a(1) and i(v2) for a node v2#branch, and
// leaves nodes such as x#drain out of its results, so such names could not be
// matched; a '#' that no letter follows, as in a_113_47#, is kept
bool rewritten_by_ngspice(const std::string& name);

}
