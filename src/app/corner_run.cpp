#include "app/corner_run.h"

#include "device/cache.h"

#include <cmath>
#include <cstdio>
#include <set>

namespace windowfit::app {

CornerRun corner_named(const std::string& text)
{
    CornerRun run;
    run.pdk = kit::find_pdk();
    run.corner = kit::parse_corner(run.pdk, text);
    return run;
}

void check_deck_for_corner(const spice::Deck& deck, const kit::Corner& corner)
{
    if (!deck.libraries.empty())
        throw mna::InputError({deck.file, deck.libraries.front().line},
                              "the deck loads a model library; at a corner its transistors come from the device tables");
    if (deck.temperature && std::abs(*deck.temperature - corner.temperature) > 1e-9)
        throw mna::InputError({deck.file, deck.temperature_line},
                              ".temp " + std::to_string(*deck.temperature) + " differs from corner " + corner.name);
}

device::TableSet corner_tables(const std::vector<const spice::Deck*>& decks, const CornerRun& run,
                               const std::filesystem::path& runs)
{
    std::vector<mna::Transistor> transistors;
    for (const auto* deck : decks)
        transistors.insert(transistors.end(), deck->circuit.transistors.begin(), deck->circuit.transistors.end());
    return device::tables_for(transistors, run.pdk, run.corner, device::cache_folder(),
                              runs / "tables" / run.corner.name);
}

tran::DeviceTables tables_of(const mna::Circuit& circuit, const device::TableSet& tables)
{
    tran::DeviceTables found;
    for (const auto& transistor : circuit.transistors) {
        auto table = tables.tables.find(transistor.geometry());
        found.push_back(table == tables.tables.end() ? nullptr : &table->second);
    }
    return found;
}

std::string ngspice_corner_lines(const CornerRun& run, const std::string& options)
{
    char temperature[64];
    std::snprintf(temperature, sizeof temperature, ".temp %.6g\n", run.corner.temperature);
    return ".lib \"" + run.pdk.model_library().string() + "\" " + run.corner.section + "\n" + temperature + options;
}

std::string describe(const kit::Corner& corner)
{
    char text[160];
    std::snprintf(text, sizeof text, "%s: section %s, %.4g V, %.4g C", corner.name.c_str(), corner.section.c_str(),
                  corner.supply, corner.temperature);
    std::string line = text;
    if (!corner.kit_tables)
        line += "; the kit ships no sky130_fd_sc_hd tables at this corner";
    if (corner.extrapolated())
        line += "; temperature extrapolated beyond the kit's -40 C to 125 C";
    return line;
}

}
