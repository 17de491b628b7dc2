#pragma once

#include "config/macro.h"
#include "device/sweep.h"
#include "extract/classes.h"
#include "extract/cut.h"
#include "extract/graph.h"
#include "extract/path_deck.h"
#include "kit/corner.h"
#include "liberty/library.h"
#include "spice/reader.h"

#include <filesystem>
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace windowfit::extract {

// a macro read once for every corner: its netlist, pin classes and header
struct LoadedMacro {
    config::Macro config;
    liberty::Header header;
    spice::Deck deck;
    std::unique_ptr<Graph> graph;
    std::vector<std::string> pins;  // inputs other than clocks, in LEF order
    std::vector<PinClass> classes;
    double read_seconds = 0;
    double class_seconds = 0;
};

std::unique_ptr<LoadedMacro> load_macro(const config::Macro& config);

// the clock crossing of each port under both uniform patterns, in seconds
// from the clock pin's crossing; setup takes the earlier, hold the later
struct Background {
    std::string clock_pin;
    std::string measured_on;  // the class whose cut was run
    double crossing_low = 0;
    double crossing_high = 0;
    bool setup_pattern() const { return crossing_high < crossing_low; }
    bool hold_pattern() const { return !setup_pattern(); }
};

struct WrittenDeck {
    std::string class_name;
    std::string role;  // setup or hold
    bool pattern = false;
    std::filesystem::path file;
    Cut cut;
};

struct CornerPaths {
    kit::Corner corner;
    device::TableSet tables;
    CaptureStates states;
    std::vector<Background> backgrounds;
    std::vector<WrittenDeck> decks;
    double seconds = 0;
};

// clock pin to Q on either edge within 0.8 of the half period, so that each
// capture settles before the next clock edge and the run's end
void check_window(const std::map<std::string, double>& measured, double half_period, const std::string& label);

// the geometries of every cut of the macro, and of the depth checks' cuts one
// level deeper, with the gates their loads stand for
std::vector<mna::Transistor> path_geometries(const LoadedMacro& macro);

// linear gate capacitance at the corner from its tables, by geometry
GateCapacitance gate_capacitances(const device::TableSet& tables, double supply);

// the stimulus of the path decks in seconds, from the configuration in the
// header's time unit and the header's thresholds
Stimulus path_stimulus(const LoadedMacro& macro);

// one cut deck of a class at a corner
std::string class_deck(const LoadedMacro& macro, const PinClass& pin_class, const kit::Corner& corner,
                       const CornerPaths& paths, bool pattern, const std::string& background,
                       const std::filesystem::path& template_file, const CutOptions& options, Cut* cut_out = nullptr);

// tables swept, capture states found, backgrounds measured in windowfit and
// a setup and a hold deck of every class written into folder
CornerPaths extract_corner(const LoadedMacro& macro, const kit::Pdk& pdk, const kit::Corner& corner,
                           const std::filesystem::path& folder, const std::filesystem::path& runs,
                           const std::filesystem::path& template_file);

// the pin classes as a markdown table
std::string class_table(const LoadedMacro& macro, const std::vector<CornerPaths>& corners);

}
