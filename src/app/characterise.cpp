#include "app/characterise.h"

#include "app/arguments.h"
#include "app/corner_run.h"
#include "config/sample.h"
#include "kit/lef.h"
#include "liberty/header.h"
#include "liberty/writer.h"
#include "measure/cell.h"
#include "measure/refine.h"
#include "measure/tran_compare.h"
#include "ngspice/batch.h"

#include <boost/program_options.hpp>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

namespace po = boost::program_options;
namespace fs = std::filesystem;

namespace windowfit::app {

namespace {

    measure::Levels levels_of(const liberty::Thresholds& thresholds)
    {
        measure::Levels levels;
        levels.input_rise = thresholds.input_rise / 100;
        levels.input_fall = thresholds.input_fall / 100;
        levels.output_rise = thresholds.output_rise / 100;
        levels.output_fall = thresholds.output_fall / 100;
        levels.lower_rise = thresholds.slew_lower_rise / 100;
        levels.upper_rise = thresholds.slew_upper_rise / 100;
        levels.lower_fall = thresholds.slew_lower_fall / 100;
        levels.upper_fall = thresholds.slew_upper_fall / 100;
        levels.derate = thresholds.slew_derate;
        return levels;
    }

    // a template of our own for each table size, with the shipped template's
    // variables, because a refined table outgrows the shipped one's indices
    std::string template_for(liberty::Library& library, const liberty::Template& shipped, size_t first, size_t second)
    {
        std::string name = "windowfit_" + std::to_string(first) + "_" + std::to_string(second);
        if (library.header.templates.count(name))
            return name;
        liberty::Template own;
        own.name = name;
        own.variables = shipped.variables;
        for (size_t count : {first, second}) {
            own.indices.emplace_back();
            for (size_t index = 1; index <= count; ++index)
                own.indices.back().push_back(static_cast<double>(index));
        }
        library.header.templates[name] = own;
        return name;
    }

    // the bench of every cell, with their decks for one sweep of every geometry
std::vector<std::unique_ptr<measure::CellBench>> benches_for(const config::Sample& config, const std::string& netlist,
                                                             double supply, const measure::Levels& levels,
                                                             std::vector<const spice::Deck*>& decks)
{
    std::vector<std::unique_ptr<measure::CellBench>> benches;
    for (const auto& cell : config.cells) {
        std::vector<std::string> outputs;
        for (const auto& output : cell.outputs)
            outputs.push_back(output.first);
        benches.push_back(
            std::make_unique<measure::CellBench>(netlist, cell.name, supply, levels, cell.inputs, outputs));
        benches.back()->slave_nodes = cell.slave;
        decks.push_back(&benches.back()->deck());
    }
    return benches;
}

// the arc's runs for one output edge, and the input edge that gives it
measure::ArcSetup setup_for(const config::SampleArc& arc, bool output_rise, bool& input_rise)
{
    measure::ArcSetup setup;
    setup.input = arc.from;
    setup.output = arc.to;
    setup.side = arc.side;
    setup.clocked = arc.type == "rising_edge";
    setup.data = arc.data;
    input_rise = arc.sense == "positive_unate" ? output_rise : !output_rise;
    if (setup.clocked) {
        input_rise = true;
        setup.side[arc.data] = output_rise;
    }
    return setup;
}

struct CornerFigures {
        std::vector<std::string> left_out;
        int points = 0;
        int added = 0;
        double worst_centre_share = 0;
        int evaluations = 0;
        double seconds = 0;
    };

    CornerFigures characterise_corner(const config::Sample& config, const std::string& corner_name, const fs::path& runs,
                                      liberty::Library& library)
    {
        auto started = std::chrono::steady_clock::now();
        CornerFigures figures;
        CornerRun run = corner_named(corner_name);
        if (!run.corner.kit_tables)
            throw std::runtime_error(corner_name + ": the sample library needs the kit's Liberty of the corner for its header");
        std::string liberty_file = run.corner.liberty.string();
        std::set<std::string> names;
        for (const auto& cell : config.cells)
            names.insert(cell.name);
        liberty::Document shipped = liberty::parse_file(liberty_file, names);
        liberty::Header shipped_header = liberty::header_of(shipped);
        library.header = shipped_header;
        library.header.templates.clear();
        library.name = config.name + "_" + corner_name;
        library.comments = {
            "written by windowfit characterise from " + config.file + " at corner " + corner_name +
                "; every value comes from windowfit's solver on device tables swept by ngspice",
            "leakage and internal power are not characterised yet, so the library holds none",
            "setup and hold of sky130_fd_sc_hd__dfxtp_1 come with the bisection, which is not built yet"};
        measure::Levels levels = levels_of(library.header.thresholds);
        double time_unit = library.header.units.time_seconds;
        double capacitance_unit = library.header.units.capacitance_farads;

        // benches first, so that one sweep holds every geometry
        std::string netlist = run.pdk.cell_netlist().string();
        std::vector<const spice::Deck*> decks;
        auto benches = benches_for(config, netlist, run.corner.supply, levels, decks);
        device::TableSet tables = corner_tables(decks, run, runs);
        std::cout << "# " << corner_name << ": device tables " << tables.loaded << " from the cache, " << tables.swept
                  << " swept\n";

        fs::path lef = run.pdk.root / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef";
        for (size_t index = 0; index < config.cells.size(); ++index) {
            const config::SampleCell& cell = config.cells[index];
            const measure::CellBench& bench = *benches[index];
            tran::DeviceTables devices = tables_of(bench.deck().circuit, tables);

            // a cell whose runs or grid miss is left out of the library and listed
            // with what it missed by
            try {

            liberty::Cell out;
            out.name = cell.name;
            out.area = kit::lef_area(lef, cell.name);
            out.pg_pins = {{"VGND", "primary_ground", "VGND"},
                           {"VNB", "pwell", "VNB"},
                           {"VPB", "nwell", "VPB"},
                           {"VPWR", "primary_power", "VPWR"}};
            out.flip_flop = cell.flip_flop;

            std::map<std::string, double> last_slew;
            std::vector<liberty::Pin> outputs;
            for (const auto& [output_name, function] : cell.outputs) {
                liberty::Pin pin;
                pin.name = output_name;
                pin.direction = "output";
                pin.function = function;
                for (const auto& arc : cell.arcs) {
                    if (arc.to != output_name)
                        continue;
                    liberty::TimingArc timing;
                    timing.related_pin = arc.from;
                    timing.timing_sense = arc.sense;
                    timing.timing_type = arc.type;

                    for (bool output_rise : {true, false}) {
                        liberty::TableKind delay_kind = output_rise ? liberty::TableKind::cell_rise : liberty::TableKind::cell_fall;
                        liberty::Table start = liberty::index_of(shipped, cell.name, output_name, arc.from, delay_kind);
                        auto known = shipped_header.templates.find(start.template_name);
                        if (known == shipped_header.templates.end())
                            throw std::runtime_error(liberty_file + ": no lu_table_template " + start.template_name);
                        const liberty::Template& shipped_template = known->second;
                        if (shipped_template.variables.size() != 2 || shipped_template.variables[0] != "input_net_transition" ||
                            shipped_template.variables[1] != "total_output_net_capacitance")
                            throw std::runtime_error(cell.name + " " + output_name + ": template " + start.template_name +
                                                     " is not input_net_transition by total_output_net_capacitance");

                        bool input_rise = false;
                        measure::ArcSetup setup = setup_for(arc, output_rise, input_rise);
                        std::string label = cell.name + " " + arc.from + " to " + output_name +
                                            (output_rise ? " rising" : " falling") + " at " + corner_name;
                        auto evaluate = [&](double slew, double load) {
                            measure::PointResult point =
                                bench.point(setup, input_rise, slew * time_unit, load * capacitance_unit, devices);
                            return measure::GridValues{point.delay / time_unit, point.transition / time_unit};
                        };
                        measure::RefineBound bound;
                        bound.floor = 0.5e-12 / time_unit;
                        measure::Refined refined =
                            measure::refine(measure::Grid{start.index_1, start.index_2}, evaluate, label, 4, bound);
                        figures.points += static_cast<int>(refined.grid.first.size() * refined.grid.second.size());
                        figures.added += refined.added_first + refined.added_second;
                        figures.evaluations += refined.evaluations;
                        figures.worst_centre_share = std::max(figures.worst_centre_share, refined.worst_share);

                        liberty::Table delay, transition;
                        delay.template_name = template_for(library, shipped_template, refined.grid.first.size(),
                                                           refined.grid.second.size());
                        delay.index_1 = refined.grid.first;
                        delay.index_2 = refined.grid.second;
                        transition = delay;
                        for (const auto& row : refined.values) {
                            delay.values.emplace_back();
                            transition.values.emplace_back();
                            for (const auto& values : row) {
                                delay.values.back().push_back(values[0]);
                                transition.values.back().push_back(values[1]);
                            }
                        }
                        (output_rise ? timing.cell_rise : timing.cell_fall) = delay;
                        (output_rise ? timing.rise_transition : timing.fall_transition) = transition;
                        last_slew[arc.from] = std::max(last_slew[arc.from], refined.grid.first.back());
                        pin.max_capacitance = std::max(pin.max_capacitance.value_or(0), refined.grid.second.back());
                        std::cout << "# " << label << ": " << refined.grid.first.size() << " by "
                                  << refined.grid.second.size() << " points, "
                                  << refined.added_first + refined.added_second
                                  << " added, worst interval middle " << figure(refined.worst_share, 3)
                                  << " of the bound\n";
                    }
                    pin.timing.push_back(timing);
                }
                outputs.push_back(pin);
            }

            // inputs, their capacitance as charge over swing at a middle slew
            for (const auto& input : cell.inputs) {
                liberty::Pin pin;
                pin.name = input;
                pin.direction = "input";
                pin.clock = input == cell.clock;
                std::map<std::string, bool> side;
                auto found = cell.capacitance_side.find(input);
                if (found != cell.capacitance_side.end())
                    side = found->second;
                else
                    for (const auto& arc : cell.arcs)
                        if (arc.from == input)
                            side = arc.side;
                double slew = 0.05e-9;
                double rise = bench.pin_capacitance(input, true, slew, side, devices) / capacitance_unit;
                double fall = bench.pin_capacitance(input, false, slew, side, devices) / capacitance_unit;
                pin.rise_capacitance = rise;
                pin.fall_capacitance = fall;
                pin.capacitance = 0.5 * (rise + fall);
                if (last_slew.count(input))
                    pin.max_transition = last_slew[input];
                else
                    pin.max_transition = library.header.default_max_transition;
                out.pins.push_back(pin);
            }
            out.pins.insert(out.pins.end(), outputs.begin(), outputs.end());
            library.cells.push_back(out);
        } catch (const measure::CellError& error) {
            figures.left_out.push_back(config.name + ":liberty:" + cell.name + "/" + corner_name + "/present  " +
                                       error.what());
        } catch (const measure::RefineError& error) {
            figures.left_out.push_back(config.name + ":liberty:" + cell.name + "/" + corner_name + "/present  " +
                                       error.what() + " (bound 1.25% or 0.5 ps)");
        }
    }
    figures.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    return figures;
}

}

int command_characterise(const std::vector<std::string>& arguments)
{
    po::options_description options("characterise");
    options.add_options()("config", po::value<std::string>()->required(), "sample library configuration")(
        "corner", po::value<std::vector<std::string>>(), "only these corners of the configuration")(
        "runs", po::value<std::string>()->default_value("build/runs"), "run folders of table sweeps");
    po::positional_options_description positional;
    positional.add("config", 1);
    auto values = parse(arguments, options, positional);

    // progress lines as they come, because a corner takes minutes
    std::cout << std::unitbuf;

    config::Sample config = config::read_sample(values["config"].as<std::string>());
    std::vector<std::string> corners = config.corners;
    if (values.count("corner")) {
        corners = values["corner"].as<std::vector<std::string>>();
        for (const auto& corner : corners)
            if (std::find(config.corners.begin(), config.corners.end(), corner) == config.corners.end())
                throw std::invalid_argument("corner " + corner + " is not one of " + config.file);
    }

    for (const auto& corner : corners) {
        liberty::Library library;
        CornerFigures figures = characterise_corner(config, corner, values["runs"].as<std::string>(), library);
        fs::path folder = fs::path(config.output) / corner;
        fs::create_directories(folder);
        fs::path file = folder / (library.name + ".lib");
        std::string text = liberty::write_library(library);
        std::ofstream(file, std::ios::binary) << text;
        std::cout << "# " << corner << ": wrote " << file.string() << "\n";

        // the parts left out, in the pending list's form
        std::ofstream left_out(folder / "left_out.txt", std::ios::binary);
        left_out << "# parts left out of " << library.name << " by the run that wrote it\n";
        for (const auto& row : figures.left_out) {
            left_out << row << "\n";
            std::cout << "# left out: " << row << "\n";
        }
        std::cout << corner << "_left_out = " << figures.left_out.size() << "\n";
        std::cout << corner << "_table_points = " << figures.points << "\n";
        std::cout << corner << "_points_added = " << figures.added << "\n";
        std::cout << corner << "_worst_centre_share = " << figure(figures.worst_centre_share, 4) << "\n";
        std::cout << corner << "_transients = " << figures.evaluations << "\n";
        std::cout << corner << "_seconds = " << figure(figures.seconds, 4) << "\n";
    }
    return 0;
}

int command_bench_sample(const std::vector<std::string>& arguments)
{
    po::options_description options("bench sample");
    options.add_options()("config", po::value<std::string>()->required(), "sample library configuration")(
        "corner", po::value<std::string>()->required(), "one corner of the configuration")(
        "runs", po::value<std::string>()->default_value("build/runs"), "run folders");
    po::positional_options_description positional;
    positional.add("config", 1);
    auto values = parse(arguments, options, positional);
    std::cout << std::unitbuf;

    config::Sample config = config::read_sample(values["config"].as<std::string>());
    std::string corner_name = values["corner"].as<std::string>();
    if (std::find(config.corners.begin(), config.corners.end(), corner_name) == config.corners.end())
        throw std::invalid_argument("corner " + corner_name + " is not one of " + config.file);
    fs::path runs = fs::path(values["runs"].as<std::string>()) / "sample_bench" / corner_name;
    CornerRun run = corner_named(corner_name);
    std::set<std::string> names;
    for (const auto& cell : config.cells)
        names.insert(cell.name);
    liberty::Document shipped = liberty::parse_file(run.corner.liberty.string(), names);
    liberty::Header header = liberty::header_of(shipped);
    measure::Levels levels = levels_of(header.thresholds);
    double supply = run.corner.supply;
    double time_unit = header.units.time_seconds;
    double capacitance_unit = header.units.capacitance_farads;

    std::string netlist = run.pdk.cell_netlist().string();
    std::vector<const spice::Deck*> decks;
    auto benches = benches_for(config, netlist, supply, levels, decks);
    device::TableSet tables = corner_tables(decks, run, runs);

    // the kit's grid of every table, no point added, in windowfit and then
    // in one ngspice session for each arc and output edge
    double windowfit_seconds = 0, ngspice_seconds = 0;
    int entries = 0;
    std::vector<measure::CrossingError> errors;
    auto level = [&](double share) { return figure(share * supply, 6); };
    for (size_t index = 0; index < config.cells.size(); ++index) {
        const config::SampleCell& cell = config.cells[index];
        const measure::CellBench& bench = *benches[index];
        tran::DeviceTables devices = tables_of(bench.deck().circuit, tables);
        for (const auto& arc : cell.arcs) {
            for (bool output_rise : {true, false}) {
                liberty::Table grid = liberty::index_of(shipped, cell.name, arc.to, arc.from,
                                                        output_rise ? liberty::TableKind::cell_rise
                                                                    : liberty::TableKind::cell_fall);
                bool input_rise = false;
                measure::ArcSetup setup = setup_for(arc, output_rise, input_rise);

                // the deck: sources at their levels, the cell, the load, and for a
                // flip-flop the starting state
                std::ostringstream deck;
                deck << cell.name << " " << arc.from << " to " << arc.to << " on the kit's grid\n";
                deck << ngspice_corner_lines(run, ".options reltol=1e-4\n");
                deck << ".include " << netlist << "\n";
                deck << "vdd vpwr 0 " << figure(supply, 6) << "\n";
                for (const auto& input : cell.inputs) {
                    double held = setup.side.count(input) && setup.side.at(input) ? supply : 0.0;
                    deck << "v_" << input << " " << input << " 0 pwl(0 " << figure(held, 6) << " 1p "
                         << figure(held, 6) << ")\n";
                }
                deck << "x1";
                for (const auto& port : bench.ports()) {
                    if (port == "VPWR" || port == "VPB")
                        deck << " vpwr";
                    else if (port == "VGND" || port == "VNB")
                        deck << " 0";
                    else
                        deck << " " << port;
                }
                deck << " " << cell.name << "\n";
                deck << "c_load " << arc.to << " 0 1f\n";
                if (setup.clocked)
                    for (const auto& [node, high_with_output] : cell.slave)
                        deck << ".ic v(" << node << ")=" << figure(high_with_output == !output_rise ? supply : 0.0, 6)
                             << "\n";
                deck << ".control\n";

                std::vector<std::string> measurements;
                std::vector<measure::PointResult> own;
                double input_from = input_rise ? 0.0 : supply, input_to = input_rise ? supply : 0.0;
                std::string input_edge = input_rise ? "RISE" : "FALL", output_edge = output_rise ? "RISE" : "FALL";
                double input_level = input_rise ? levels.input_rise : levels.input_fall;
                double output_level = output_rise ? levels.output_rise : levels.output_fall;
                double first_level = output_rise ? levels.lower_rise : levels.upper_fall;
                double second_level = output_rise ? levels.upper_rise : levels.lower_fall;
                for (double slew : grid.index_1) {
                    for (double load : grid.index_2) {
                        auto started = std::chrono::steady_clock::now();
                        measure::PointResult point =
                            bench.point(setup, input_rise, slew * time_unit, load * capacitance_unit, devices);
                        windowfit_seconds +=
                            std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
                        own.push_back(point);

                        double ramp = measure::full_swing_ramp(slew * time_unit, input_rise, levels);
                        std::string tag = std::to_string(entries++);
                        deck << "alter @v_" << arc.from << "[pwl] = [ 0 " << figure(input_from, 6) << " "
                             << figure(bench.edge_start, 6) << " " << figure(input_from, 6) << " "
                             << figure(bench.edge_start + ramp, 9) << " " << figure(input_to, 6) << " "
                             << figure(point.stop, 9) << " " << figure(input_to, 6) << " ]\n";
                        deck << "alter c_load " << figure(load * capacitance_unit, 9) << "\n";
                        deck << "tran 1p " << figure(point.stop, 9) << "\n";
                        deck << "meas tran delay_" << tag << " TRIG v(" << arc.from << ") VAL=" << level(input_level)
                             << " " << input_edge << "=1 TARG v(" << arc.to << ") VAL=" << level(output_level) << " "
                             << output_edge << "=1\n";
                        deck << "meas tran slew_" << tag << " TRIG v(" << arc.to << ") VAL=" << level(first_level)
                             << " " << output_edge << "=1 TARG v(" << arc.to << ") VAL=" << level(second_level) << " "
                             << output_edge << "=1\n";
                        deck << "destroy all\n";
                        measurements.push_back("delay_" + tag);
                        measurements.push_back("slew_" + tag);
                    }
                }
                deck << "quit\n.endc\n.end\n";

                fs::path folder = runs / (cell.name + "_" + arc.from + (output_rise ? "_rise" : "_fall"));
                auto started = std::chrono::steady_clock::now();
                fs::path log = ngspice::run_batch(deck.str(), folder);
                ngspice_seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
                auto reference = ngspice::read_measurements(log, measurements);

                std::vector<tran::MeasuredValue> measured;
                for (size_t point = 0; point < own.size(); ++point) {
                    measured.push_back({measurements[2 * point], own[point].delay});
                    measured.push_back({measurements[2 * point + 1], own[point].transition * levels.derate});
                }
                auto compared = measure::compare_crossings(measured, reference, folder.string());
                errors.insert(errors.end(), compared.begin(), compared.end());
                std::cout << "# " << cell.name << " " << arc.from << " to " << arc.to
                          << (output_rise ? " rising" : " falling") << ": worst "
                          << figure(measure::worst_crossing(compared).gate_share, 3) << " of 5% or 2 ps\n";
            }
        }
    }
    std::cout << "entries = " << entries << "\n";
    std::cout << "windowfit_seconds = " << figure(windowfit_seconds, 4) << "\n";
    std::cout << "ngspice_seconds = " << figure(ngspice_seconds, 4) << "\n";
    std::cout << "time_ratio = " << figure(windowfit_seconds / ngspice_seconds, 4) << "\n";
    std::cout << "worst_share = " << figure(measure::worst_crossing(errors).gate_share, 4) << "\n";
    return 0;
}

}
