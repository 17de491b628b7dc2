#pragma once

#include "mna/circuit.h"

#include <map>
#include <string>
#include <vector>

namespace windowfit::spice {

// one card with its continuation lines joined: fields lower-cased, and for
// control cards the text as written, since file names keep their case
struct Card {
    mna::SourceLocation where;
    std::vector<std::string> fields;
    std::string text;
};

// a .subckt definition, kept unread until an X card instantiates it
struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Card> cards;
    mna::SourceLocation where;
};

// a deck's cards up to .end with every .include read in its place and the
// .subckt definitions taken out; an included file has no title line and
// is found relative to the folder of the file that includes it
struct Netlist {
    std::string title;
    std::vector<Card> cards;
    std::map<std::string, Subcircuit> subcircuits;
};

Netlist read_netlist(const std::string& text, const std::string& file_label);

// the words of a control card as written, a quoted word kept whole
std::vector<std::string> written_words(const Card& card);

// a path named by a card, relative to the folder of the card's file
std::string path_from(const Card& card, const std::string& name);

// "line N" of an earlier card, with " of FILE" when it stands in another file
std::string line_of(const mna::SourceLocation& earlier, const mna::SourceLocation& here);

// 1 for a sky130_fd_pr__ name holding nfet, -1 for pfet, 0 otherwise
int fet_polarity(const std::string& name);

}
