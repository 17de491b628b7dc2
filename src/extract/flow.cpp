#include "extract/flow.h"

#include "device/cache.h"
#include "extract/capacitance.h"
#include "extract/logic.h"
#include "kit/lef.h"
#include "liberty/header.h"
#include "tran/measure.h"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace windowfit::extract {

namespace {

double since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::vector<int> clock_pin_nodes(const LoadedMacro& macro)
{
    std::vector<int> nodes;
    for (const auto& clock : macro.config.clocks)
        nodes.push_back(macro.deck.circuit.find_node(clock.pin));
    return nodes;
}

}

std::unique_ptr<LoadedMacro> load_macro(const config::Macro& config)
{
    auto macro = std::make_unique<LoadedMacro>();
    macro->config = config;
    macro->header = liberty::read_header(config.liberty.string());

    auto started = std::chrono::steady_clock::now();
    macro->deck = spice::read_subcircuit(config.spice.string(), config.name, config.ground);
    int supply = macro->deck.circuit.find_node(config.supply);
    if (supply <= 0)
        throw mna::InputError({config.spice.string(), 0}, "macro " + config.name + " has no supply port " + config.supply);
    macro->graph = std::make_unique<Graph>(macro->deck, supply);
    macro->read_seconds = since(started);

    started = std::chrono::steady_clock::now();
    std::set<std::string> clocks;
    for (const auto& clock : config.clocks)
        clocks.insert(clock.pin);
    for (const auto& pin : kit::lef_pins(config.lef, config.name)) {
        if (pin.direction != "input" || clocks.count(pin.name))
            continue;
        macro->pins.push_back(pin.name);
    }
    if (macro->pins.empty())
        throw mna::InputError({config.lef.string(), 0}, "macro " + config.name + " has no input pin besides its clocks");
    macro->classes = pin_classes(*macro->graph, macro->pins, config.capture, config.clocks);
    macro->class_seconds = since(started);
    return macro;
}

void check_window(const std::map<std::string, double>& measured, double half_period, const std::string& label)
{
    for (const std::string name : {"output_rise", "output_fall"}) {
        auto found = measured.find(name);
        if (found == measured.end())
            throw ExtractionError(label + ": no " + name + " was measured");
        if (!(found->second <= 0.8 * half_period))
            throw ExtractionError(label + ": " + name + " takes " + std::to_string(found->second * 1e9) +
                                  " ns of a half period of " + std::to_string(half_period * 1e9) +
                                  " ns, so [stimulus] period must grow");
    }
}

std::vector<mna::Transistor> path_geometries(const LoadedMacro& macro)
{
    std::map<std::string, mna::Transistor> geometries;
    auto record = [&](const mna::Transistor& device) {
        mna::Transistor unit = device;
        unit.multiplier = 1;
        geometries.emplace(unit.geometry(), unit);
        return 1e-15;
    };
    const Graph& graph = *macro.graph;
    for (bool pattern : {false, true}) {
        auto levels = background_levels(graph, macro.config.capture, clock_pin_nodes(macro), pattern);
        for (const auto& pin_class : macro.classes) {
            const auto& deeper = macro.config.depth_checks;
            CutOptions options;
            options.depth = std::find(deeper.begin(), deeper.end(), pin_class.name) != deeper.end() ? 2 : 1;
            Cut cut = cut_path(graph, pin_class.representative(), macro.config.capture, levels, record, options);
            for (int cell : cut.cells)
                for (int transistor : graph.cell(cell).transistors)
                    record(graph.circuit().transistors[static_cast<size_t>(
                        graph.circuit().elements()[static_cast<size_t>(transistor)].model)]);
        }
    }
    std::vector<mna::Transistor> list;
    for (const auto& [geometry, device] : geometries)
        list.push_back(device);
    return list;
}

GateCapacitance gate_capacitances(const device::TableSet& tables, double supply)
{
    auto per_unit = std::make_shared<std::map<std::string, double>>();
    for (const auto& [geometry, table] : tables.tables)
        (*per_unit)[geometry] = gate_capacitance(table, supply);
    return [per_unit](const mna::Transistor& device) {
        mna::Transistor unit = device;
        unit.multiplier = 1;
        auto found = per_unit->find(unit.geometry());
        if (found == per_unit->end())
            throw ExtractionError("no device table for the load gate " + unit.geometry());
        return found->second * device.multiplier;
    };
}

Stimulus path_stimulus(const LoadedMacro& macro)
{
    Stimulus stimulus;
    double unit = macro.header.units.time_seconds;
    stimulus.transition = macro.config.transition * unit;
    stimulus.period = macro.config.period * unit;
    stimulus.step = macro.config.step * unit;
    stimulus.thresholds = macro.header.thresholds;
    return stimulus;
}

std::string class_deck(const LoadedMacro& macro, const PinClass& pin_class, const kit::Corner& corner,
                       const CornerPaths& paths, bool pattern, const std::string& background,
                       const fs::path& template_file, const CutOptions& options, Cut* cut_out)
{
    const Graph& graph = *macro.graph;
    auto levels = background_levels(graph, macro.config.capture, clock_pin_nodes(macro), pattern);
    Cut cut = cut_path(graph, pin_class.representative(), macro.config.capture, levels,
                       gate_capacitances(paths.tables, corner.supply), options);
    PathDeck deck;
    deck.macro = macro.config.name;
    deck.class_name = pin_class.name;
    deck.corner = corner.name;
    deck.background = background;
    deck.pattern = pattern;
    for (const auto& member : pin_class.members)
        deck.pins.push_back(member.pin);
    deck.supply = corner.supply;
    std::string text = path_deck(template_file.string(), deck, graph, pin_class.representative(), cut,
                                 macro.config.capture, paths.states, path_stimulus(macro));
    if (cut_out)
        *cut_out = std::move(cut);
    return text;
}

CornerPaths extract_corner(const LoadedMacro& macro, const kit::Pdk& pdk, const kit::Corner& corner,
                           const fs::path& folder, const fs::path& runs, const fs::path& template_file)
{
    auto started = std::chrono::steady_clock::now();
    CornerPaths paths;
    paths.corner = corner;
    const Graph& graph = *macro.graph;
    paths.tables = device::tables_for(path_geometries(macro), pdk, corner, device::cache_folder(),
                                      runs / "tables" / corner.name);
    paths.states = capture_states(graph, macro.classes.front().representative().capture, macro.config.capture,
                                  corner.supply, paths.tables);

    // the background of each port, from the clock crossing of its first class
    fs::create_directories(folder);
    for (const auto& clock : macro.config.clocks) {
        const PinClass* measured = nullptr;
        for (const auto& pin_class : macro.classes)
            if (!measured && pin_class.representative().clock.pin == clock.pin)
                measured = &pin_class;
        if (!measured)
            throw ExtractionError("clock pin " + clock.pin + " captures no input pin");
        Background background;
        background.clock_pin = clock.pin;
        background.measured_on = measured->name;
        for (bool pattern : {false, true}) {
            std::string name = measured->name + ".pattern" + (pattern ? "1" : "0");
            fs::path deck_file = runs / "background" / corner.name / (name + ".sp");
            fs::create_directories(deck_file.parent_path());
            std::ofstream(deck_file, std::ios::binary)
                << class_deck(macro, *measured, corner, paths, pattern,
                              std::string("uniform ") + (pattern ? "1" : "0"), template_file, {});
            spice::Deck deck = spice::read_spice(deck_file.string());
            tran::DeviceTables devices;
            for (const auto& transistor : deck.circuit.transistors)
                devices.push_back(&paths.tables.tables.at(transistor.geometry()));
            tran::Result result = tran::run_transient(deck, tran::settings_for(deck), devices);
            std::map<std::string, double> measured;
            try {
                for (const auto& value : tran::measure(deck, result))
                    measured[value.name] = value.value;
            } catch (const tran::MeasurementError& error) {
                throw ExtractionError(deck_file.string() + ": " + error.what() + "; the stimulus period of " +
                                      std::to_string(macro.config.period) + " (header time units) leaves the clock " +
                                      "too little time at " + corner.name + ", so [stimulus] period must grow");
            }

            check_window(measured, path_stimulus(macro).period / 2, deck_file.string() + " at " + corner.name);
            double crossing = measured.count("clock_net_rise") ? measured.at("clock_net_rise") : -1;
            if (crossing < 0)
                throw std::runtime_error(deck_file.string() + ": no clock_net_rise");
            (pattern ? background.crossing_high : background.crossing_low) = crossing;
        }
        paths.backgrounds.push_back(background);
    }

    // a setup and a hold deck of every class
    for (const auto& pin_class : macro.classes) {
        const Background* background = nullptr;
        for (const auto& candidate : paths.backgrounds)
            if (candidate.clock_pin == pin_class.representative().clock.pin)
                background = &candidate;
        for (const std::string role : {"setup", "hold"}) {
            bool pattern = role == "setup" ? background->setup_pattern() : background->hold_pattern();
            WrittenDeck written;
            written.class_name = pin_class.name;
            written.role = role;
            written.pattern = pattern;
            written.file = folder / (pin_class.name + "." + role + ".sp");
            std::string text = class_deck(macro, pin_class, corner, paths, pattern,
                                          role + " (uniform " + (pattern ? "1" : "0") + ")", template_file, {},
                                          &written.cut);
            std::ofstream(written.file, std::ios::binary) << text;
            paths.decks.push_back(std::move(written));
        }
    }
    paths.seconds = since(started);
    return paths;
}

std::string class_table(const LoadedMacro& macro, const std::vector<CornerPaths>& corners)
{
    const Graph& graph = *macro.graph;
    std::ostringstream table;
    table << "| Class | Pins | Capture cell | Clock driver | Flip-flops on the clock net | Cells on Q | "
             "Transistors as cut | After merging |\n";
    table << "|---|---|---|---|---|---|---|---|\n";
    for (const auto& pin_class : macro.classes) {
        const CapturePath& path = pin_class.representative();
        std::string pins;
        for (const auto& member : pin_class.members)
            pins += (pins.empty() ? "" : " ") + member.pin;
        int as_cut = -1, merged = -1;
        for (const auto& corner : corners)
            for (const auto& deck : corner.decks)
                if (deck.class_name == pin_class.name && deck.role == "setup") {
                    as_cut = deck.cut.transistors_as_cut;
                    merged = deck.cut.transistors;
                }
        table << "| " << pin_class.name << " | " << pins << " | " << macro.config.capture.subcircuit << " | "
              << path.clock.pin << ", " << clock_driver_text(graph, path) << " | "
              << flip_flops_on(graph, path.clock_node, macro.config.capture) << " | " << fanout_text(graph, path)
              << " | " << (as_cut < 0 ? "" : std::to_string(as_cut)) << " | "
              << (merged < 0 ? "" : std::to_string(merged)) << " |\n";
    }
    return table.str();
}

}
