#pragma once

#include "mna/circuit.h"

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
// .meas tran NAME WHEN v(node)=x ... gives the time of one crossing
struct Measurement {
    std::string name;
    bool when = false;
    Crossing trigger;
    Crossing target;
    int line = 0;
};

// .option values the deck sets; the solver's own defaults fill the rest
struct Options {
    std::optional<double> reltol;
    std::optional<double> abstol;
    std::optional<double> vntol;
};

struct Deck {
    std::string file;
    mna::Circuit circuit;
    std::optional<TranCard> tran;
    std::vector<InitialCondition> initial_conditions;
    std::vector<Measurement> measurements;
    Options options;
};

// read the supported subset of SPICE: R, C, V, I, G and D cards, dc, pulse and
// pwl sources, .model for diodes, .op, .tran, .ic, .meas tran, .option and
// .end; every problem throws mna::InputError with the file and the first line
// of the card
Deck read_spice(const std::string& path);
Deck read_spice_text(const std::string& text, const std::string& file_label);

// the circuit alone, for the dc commands
mna::Circuit read_deck(const std::string& path);
mna::Circuit read_deck_text(const std::string& text, const std::string& file_label);

// ngspice prints v(a(1) for a node a(1) and i(v2) for a node v2#branch, so
// such names could not be matched with its results
bool rewritten_by_ngspice(const std::string& name);

}
