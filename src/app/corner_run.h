#pragma once

#include "device/sweep.h"
#include "kit/corner.h"
#include "spice/reader.h"
#include "tran/engine.h"

#include <filesystem>
#include <string>
#include <vector>

namespace windowfit::app {

struct CornerRun {
    kit::Pdk pdk;
    kit::Corner corner;
};

CornerRun corner_named(const std::string& text);

// a deck run at a corner takes its transistors from the corner's tables, so
// it may not load a model library, and a .temp of its own must agree
void check_deck_for_corner(const spice::Deck& deck, const kit::Corner& corner);

// tables of every transistor of the decks, from the cache or one sweep in
// runs/tables/CORNER
device::TableSet corner_tables(const std::vector<const spice::Deck*>& decks, const CornerRun& run,
                               const std::filesystem::path& runs);

tran::DeviceTables tables_of(const mna::Circuit& circuit, const device::TableSet& tables);

// what ngspice needs to run the same deck at the corner: the model section,
// the temperature and the options given
std::string ngspice_corner_lines(const CornerRun& run, const std::string& options);

// the corner as reports give it, saying when no kit tables exist there and
// when the temperature is extrapolated
std::string describe(const kit::Corner& corner);

}
