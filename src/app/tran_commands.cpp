#include "app/commands.h"

#include "app/arguments.h"
#include "app/corner_run.h"
#include "measure/recursion.h"
#include "mna/solve.h"
#include "measure/tran_compare.h"
#include "ngspice/accounting.h"
#include "ngspice/batch.h"
#include "spice/reader.h"
#include "tran/engine.h"
#include "tran/measure.h"

#include <boost/program_options.hpp>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

namespace po = boost::program_options;
namespace fs = std::filesystem;

namespace windowfit::app {

namespace {

std::string seconds(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6e", value);
    return text;
}

mna::Integration method_named(const std::string& name)
{
    if (name == "be")
        return mna::Integration::backward_euler;
    if (name == "trap")
        return mna::Integration::trapezoidal;
    throw std::invalid_argument("--method is be or trap, not " + name);
}

double elapsed_ms(std::chrono::steady_clock::time_point since)
{
    return std::chrono::duration<double, std::milli>(std::chrono::steady_clock::now() - since).count();
}

// options that make ngspice integrate as windowfit does; gear of order 1 is backward Euler
std::string ngspice_options(const tran::Settings& settings)
{
    char text[160];
    std::snprintf(text, sizeof text, ".options reltol=%.6g abstol=%.6g vntol=%.6g klu%s\n", settings.reltol,
                  settings.abstol, settings.vntol,
                  settings.method == mna::Integration::backward_euler ? " method=gear maxord=1" : "");
    return text;
}

struct Compared {
    std::vector<measure::CrossingError> errors;
    double windowfit_ms = 0;
    double ngspice_ms = 0;
};

Compared compare_deck(const fs::path& path, mna::Integration method, const fs::path& run_folder)
{
    Compared compared;
    auto started = std::chrono::steady_clock::now();
    spice::Deck deck = spice::read_spice(path.string());
    tran::Settings settings = tran::settings_for(deck);
    settings.method = method;
    auto measured = tran::measure(deck, tran::run_transient(deck, settings));
    compared.windowfit_ms = elapsed_ms(started);

    std::string text = ngspice::insert_before_end(deck_text(path), ngspice_options(settings));
    started = std::chrono::steady_clock::now();
    auto reference = ngspice::run_measurements(deck, text, run_folder);
    compared.ngspice_ms = elapsed_ms(started);

    compared.errors = measure::compare_crossings(measured, reference, path.string());
    return compared;
}

// a square RC mesh driven at one corner, for the speed comparison only
std::string mesh_deck(int columns, int rows)
{
    std::ostringstream deck;
    deck << "rc mesh of " << columns * rows << " nodes\n";
    deck << "vin in 0 pulse(0 1.8 10p 20p 20p 2n 5n)\n";
    deck << "rin in m_0_0 100\n";
    for (int row = 0; row < rows; ++row)
        for (int column = 0; column < columns; ++column) {
            std::string node = "m_" + std::to_string(row) + "_" + std::to_string(column);
            deck << "c_" << row << "_" << column << " " << node << " 0 2f\n";
            if (column + 1 < columns)
                deck << "rh_" << row << "_" << column << " " << node << " m_" << row << "_" << column + 1 << " 50\n";
            if (row + 1 < rows)
                deck << "rv_" << row << "_" << column << " " << node << " m_" << row + 1 << "_" << column << " 50\n";
        }
    std::string far = "m_" + std::to_string(rows - 1) + "_" + std::to_string(columns - 1);
    deck << ".tran 1p 2n\n";
    deck << ".meas tran far_corner WHEN v(" << far << ")=0.9 RISE=1\n";
    deck << ".end\n";
    return deck.str();
}

void print_speed(const std::string& name, const Compared& compared)
{
    std::cout << "speed_" << name << "_windowfit_ms = " << figure(compared.windowfit_ms, 4) << "\n";
    std::cout << "speed_" << name << "_ngspice_ms = " << figure(compared.ngspice_ms, 4) << "\n";
    std::cout << "speed_" << name << "_ratio = " << figure(compared.windowfit_ms / compared.ngspice_ms, 4) << "\n";
}

int bench_tran(const std::vector<std::string>& arguments)
{
    po::options_description options("bench tran");
    options.add_options()("dir", po::value<std::string>()->required(), "folder of decks")(
        "runs", po::value<std::string>()->default_value("build/runs"), "run folders")(
        "speed-ladder", po::value<std::string>()->default_value("ladder20_5ps.sp"), "deck of DIR timed against ngspice")(
        "mesh-nodes", po::value<int>()->default_value(2000), "nodes of the timed RC mesh (a multiple of 40)");
    po::positional_options_description positional;
    positional.add("dir", 1);
    auto values = parse(arguments, options, positional);

    fs::path folder = values["dir"].as<std::string>();
    fs::path runs = fs::path(values["runs"].as<std::string>()) / "tran";
    std::vector<fs::path> decks = decks_in(folder);

    std::vector<measure::CrossingError> everything;
    std::map<std::string, Compared> timed;
    for (const auto& deck : decks) {
        std::string stem = deck.stem().string();
        for (auto method : {mna::Integration::trapezoidal, mna::Integration::backward_euler}) {
            std::string method_name = method == mna::Integration::trapezoidal ? "trap" : "be";
            Compared compared = compare_deck(deck, method, runs / (stem + "_" + method_name));
            const auto& worst = measure::worst_crossing(compared.errors);
            std::cout << "# " << stem << " " << method_name << ": worst " << worst.name << " windowfit "
                      << seconds(worst.windowfit) << " s, ngspice " << seconds(worst.ngspice) << " s\n";
            std::cout << stem << "_" << method_name << "_worst_share = " << figure(worst.gate_share, 4) << "\n";
            everything.insert(everything.end(), compared.errors.begin(), compared.errors.end());
            if (method == mna::Integration::trapezoidal)
                timed[deck.filename().string()] = compared;
        }
    }

    const auto& worst = measure::worst_crossing(everything);
    double worst_target = 0;
    for (const auto& row : everything)
        worst_target = std::max(worst_target, row.target_share);
    std::cout << "# worst of all: " << worst.name << "\n";
    std::cout << "crossings = " << everything.size() << "\n";
    std::cout << "worst_share = " << figure(worst.gate_share, 4) << "\n";
    std::cout << "worst_target_share = " << figure(worst_target, 4) << "\n";

    // speed, which gates nothing
    std::string ladder = values["speed-ladder"].as<std::string>();
    auto found = timed.find(ladder);
    if (found == timed.end())
        throw mna::InputError({(folder / ladder).string(), 0}, "no such deck to time (--speed-ladder)");
    print_speed("ladder", found->second);

    int nodes = values["mesh-nodes"].as<int>();
    if (nodes < 40 || nodes % 40 != 0)
        throw std::invalid_argument("--mesh-nodes is a positive multiple of 40");
    fs::path mesh_folder = runs / "mesh";
    fs::create_directories(mesh_folder);
    fs::path mesh = mesh_folder / "mesh.sp";
    std::ofstream(mesh) << mesh_deck(40, nodes / 40);
    Compared mesh_run = compare_deck(mesh, mna::Integration::trapezoidal, mesh_folder / "ngspice");
    std::cout << "# mesh of " << nodes << " nodes: far corner windowfit " << seconds(mesh_run.errors.front().windowfit)
              << " s, ngspice " << seconds(mesh_run.errors.front().ngspice) << " s\n";
    print_speed("mesh", mesh_run);
    return 0;
}

// a chain deck's supply is its source vdd, written from the corner's name;
// it must be the supply windowfit read for the corner
void check_supply(const spice::Deck& deck, const kit::Corner& corner)
{
    for (const auto& element : deck.circuit.elements()) {
        if (element.kind != mna::ElementKind::voltage_source || element.name != "vdd")
            continue;
        double supply = mna::to_scalar<double>(element.value);
        if (element.waveform >= 0 || std::abs(supply - corner.supply) > 1e-6)
            throw mna::InputError(element.where, "supply vdd is not the " + figure(corner.supply, 4) + " V of corner " +
                                                     corner.name);
        return;
    }
    throw mna::InputError({deck.file, 0}, "no supply source named vdd");
}

int bench_chain(const std::vector<std::string>& arguments)
{
    po::options_description options("bench chain");
    options.add_options()("dir", po::value<std::string>()->required(), "folder of corner folders of decks")(
        "corner", po::value<std::string>()->required(), "corner, as tt_025C_1v80")(
        "runs", po::value<std::string>()->default_value("build/runs"), "run folders")(
        "speed-deck", po::value<std::string>()->default_value("inv1_chain20_fast.sp"), "deck timed against ngspice")(
        "coarse-step", po::value<double>()->default_value(20e-12),
        "windowfit's maximum step in seconds for a second run of the timed deck against ngspice's first")(
        "reference-header", po::value<std::string>(),
        "models and .temp of ngspice's side, in place of the corner's own (signoff's $SIGNOFF_HEADER)");
    po::positional_options_description positional;
    positional.add("dir", 1);
    auto values = parse(arguments, options, positional);

    CornerRun run = corner_named(values["corner"].as<std::string>());

    // ngspice's side may take its models from a header of its own, so that a
    // corner resolved wrongly shows as an error instead of on both sides
    std::string reference_lines;
    if (values.count("reference-header")) {
        fs::path header = fs::absolute(values["reference-header"].as<std::string>());
        if (!fs::is_regular_file(header))
            throw mna::InputError({header.string(), 0}, "no such reference header");
        reference_lines = ".include \"" + header.string() + "\"\n";
        std::cout << "# ngspice models and temperature from " << header.string() << "\n";
    }
    fs::path folder = fs::path(values["dir"].as<std::string>()) / run.corner.name;
    fs::path runs = values["runs"].as<std::string>();
    std::vector<fs::path> paths = decks_in(folder);
    std::cout << "# corner " << describe(run.corner) << "\n";

    std::vector<spice::Deck> decks;
    for (const auto& path : paths) {
        decks.push_back(spice::read_spice(path.string()));
        check_deck_for_corner(decks.back(), run.corner);
        check_supply(decks.back(), run.corner);
    }
    std::vector<const spice::Deck*> pointers;
    for (const auto& deck : decks)
        pointers.push_back(&deck);
    device::TableSet tables = corner_tables(pointers, run, runs);
    std::cout << "# device tables: " << tables.loaded << " from the cache, " << tables.swept << " swept\n";

    std::vector<measure::CrossingError> everything;
    std::vector<measure::PeakError> peaks;
    long outside = 0;
    int timed = -1;
    double windowfit_ms = 0, ngspice_ms = 0;
    std::map<std::string, double> timed_reference;
    std::string speed_deck = values["speed-deck"].as<std::string>();
    for (size_t index = 0; index < paths.size(); ++index) {
        const spice::Deck& deck = decks[index];
        std::string stem = paths[index].stem().string();
        tran::Settings settings = tran::settings_for(deck);

        auto started = std::chrono::steady_clock::now();
        tran::Result result = tran::run_transient(deck, settings, tables_of(deck.circuit, tables));
        double own_ms = elapsed_ms(started);
        auto all_measured = tran::measure(deck, result);

        // times go against the crossing bound, peaks past a rail against the peak bound
        std::vector<tran::MeasuredValue> measured;
        std::vector<std::pair<tran::MeasuredValue, double>> extremes;
        for (size_t row = 0; row < all_measured.size(); ++row) {
            spice::Extremum extremum = deck.measurements[row].extremum;
            if (extremum == spice::Extremum::none)
                measured.push_back(all_measured[row]);
            else
                extremes.emplace_back(all_measured[row], extremum == spice::Extremum::max ? run.corner.supply : 0.0);
        }

        fs::path run_folder = runs / "chain" / run.corner.name / stem;
        std::string options = ngspice_options(settings) + ".options acct\n";
        std::string text = ngspice::insert_before_end(
            deck_text(paths[index]), reference_lines.empty() ? ngspice_corner_lines(run, options) : reference_lines + options);
        auto reference = ngspice::run_measurements(deck, text, run_folder);
        double reference_ms = 1000 * ngspice::transient_seconds(run_folder / "ngspice.log");

        for (const auto& [value, rail] : extremes) {
            auto found = reference.find(value.name);
            if (found == reference.end())
                throw std::runtime_error(paths[index].string() + ": ngspice printed no value for " + value.name);
            peaks.push_back(measure::compare_peak(value.name, value.value, found->second, rail, paths[index].string()));
            std::cout << "# " << stem << ": " << value.name << " windowfit " << figure(value.value, 5) << " V, ngspice "
                      << figure(found->second, 5) << " V\n";
        }

        auto errors = measure::compare_crossings(measured, reference, paths[index].string());
        const auto& worst = measure::worst_crossing(errors);
        std::cout << "# " << stem << ": worst " << worst.name << " windowfit " << seconds(worst.windowfit)
                  << " s, ngspice " << seconds(worst.ngspice) << " s; " << result.statistics.accepted
                  << " points, " << result.statistics.outside_points << " outside the tables\n";
        std::cout << stem << "_worst_share = " << figure(worst.gate_share, 4) << "\n";
        everything.insert(everything.end(), errors.begin(), errors.end());
        outside += result.statistics.outside_points;
        if (paths[index].filename() == speed_deck) {
            timed = static_cast<int>(index);
            windowfit_ms = own_ms;
            ngspice_ms = reference_ms;
            timed_reference = reference;
        }
    }

    const auto& worst = measure::worst_crossing(everything);
    double worst_target = 0;
    for (const auto& row : everything)
        worst_target = std::max(worst_target, row.target_share);
    std::cout << "# worst of all: " << worst.name << "\n";
    std::cout << "crossings = " << everything.size() << "\n";
    std::cout << "worst_share = " << figure(worst.gate_share, 4) << "\n";
    std::cout << "worst_target_share = " << figure(worst_target, 4) << "\n";
    if (peaks.empty())
        throw mna::InputError({folder.string(), 0}, "no deck of the corner measures a peak (.meas tran NAME MAX or MIN)");
    const auto& worst_peak = measure::worst_peak(peaks);
    std::cout << "# worst peak: " << worst_peak.name << "\n";
    std::cout << "peaks = " << peaks.size() << "\n";
    std::cout << "worst_peak_share = " << figure(worst_peak.share, 4) << "\n";

    // speed of the transient alone, which gates nothing
    if (timed < 0)
        throw mna::InputError({(folder / speed_deck).string(), 0}, "no such deck to time (--speed-deck)");
    std::cout << "speed_windowfit_ms = " << figure(windowfit_ms, 4) << "\n";
    std::cout << "speed_ngspice_ms = " << figure(ngspice_ms, 4) << "\n";
    std::cout << "speed_ratio = " << figure(windowfit_ms / ngspice_ms, 4) << "\n";

    // the timed deck again with windowfit's step control left a longer
    // maximum step, against ngspice's run at the deck's own
    double coarse_step = values["coarse-step"].as<double>();
    if (!(coarse_step > 0) || !std::isfinite(coarse_step))
        throw std::invalid_argument("--coarse-step is a positive time in seconds");
    spice::Deck coarse = decks[static_cast<size_t>(timed)];
    coarse.tran->step = coarse_step;
    coarse.tran->max_step.reset();
    auto started = std::chrono::steady_clock::now();
    tran::Result coarse_result = tran::run_transient(coarse, tran::settings_for(coarse), tables_of(coarse.circuit, tables));
    double coarse_ms = elapsed_ms(started);
    auto coarse_errors = measure::compare_crossings(tran::measure(coarse, coarse_result), timed_reference,
                                                    paths[static_cast<size_t>(timed)].string() + " (coarse)");
    const auto& coarse_worst = measure::worst_crossing(coarse_errors);
    std::cout << "# coarse run, maximum step " << seconds(coarse_step) << " s: worst " << coarse_worst.name
              << " windowfit " << seconds(coarse_worst.windowfit) << " s, ngspice " << seconds(coarse_worst.ngspice)
              << " s; " << coarse_result.statistics.accepted << " points, " << coarse_result.statistics.outside_points
              << " outside the tables\n";
    std::cout << "coarse_worst_share = " << figure(coarse_worst.gate_share, 4) << "\n";
    std::cout << "coarse_speed_ratio = " << figure(coarse_ms / ngspice_ms, 4) << "\n";

    // every run above, the coarse one included
    outside += coarse_result.statistics.outside_points;
    std::cout << "outside_points = " << outside << "\n";
    return 0;
}

int bench_recursion(const std::vector<std::string>& arguments)
{
    po::options_description options("bench recursion");
    options.add_options()("step", po::value<double>()->default_value(1e-12), "fixed step in seconds")(
        "steps", po::value<int>()->default_value(400), "steps of each run");
    auto values = parse(arguments, options, {});
    double step = values["step"].as<double>();
    int steps = values["steps"].as<int>();
    if (!(step > 0) || !std::isfinite(step))
        throw std::invalid_argument("--step is a positive time in seconds");
    if (steps < 1)
        throw std::invalid_argument("--steps is a positive count");

    double worst = 0;
    for (int sections : {1, 5}) {
        measure::Ladder ladder;
        ladder.sections = sections;

        spice::Deck deck;
        deck.file = "ladder" + std::to_string(sections);
        mna::Circuit& circuit = deck.circuit;
        circuit.title = deck.file;
        circuit.waveforms.push_back({mna::Waveform::Shape::pwl, {0.0, 0.0, ladder.ramp, ladder.swing}});
        mna::Element source{mna::ElementKind::voltage_source, "vin", circuit.node("in"), 0, 0, 0, 0, {}};
        source.waveform = 0;
        circuit.add(source);
        std::string previous = "in";
        for (int section = 1; section <= sections; ++section) {
            std::string node = "n" + std::to_string(section);
            circuit.add({mna::ElementKind::resistor, "r" + std::to_string(section), circuit.node(previous),
                         circuit.node(node), 0, 0, mna::Rational(ladder.resistance), {}});
            circuit.add({mna::ElementKind::capacitor, "c" + std::to_string(section), circuit.node(node), 0, 0, 0,
                         mna::Rational(ladder.capacitance), {}});
            previous = node;
        }
        deck.tran = spice::TranCard{step, step * steps, 0, std::nullopt, 0};

        for (auto method : {mna::Integration::backward_euler, mna::Integration::trapezoidal}) {
            tran::Settings settings;
            settings.method = method;
            settings.fixed_step = true;
            tran::Result result = tran::run_transient(deck, settings);
            auto expected = measure::ladder_recursion(ladder, method, step, steps);
            if (result.times.size() != expected.size())
                throw std::runtime_error(deck.file + ": " + std::to_string(result.times.size()) +
                                         " points against a recursion of " + std::to_string(expected.size()));

            double difference = 0;
            for (size_t point = 0; point < expected.size(); ++point)
                for (int section = 1; section <= sections; ++section) {
                    double value = result.values[point][static_cast<size_t>(circuit.find_node("n" + std::to_string(section)) - 1)];
                    double gap = std::abs(value - expected[point][static_cast<size_t>(section - 1)]);
                    difference = std::max(difference, std::isnan(gap) ? INFINITY : gap);
                }
            std::string name = deck.file + (method == mna::Integration::trapezoidal ? "_trap" : "_be");
            std::cout << name << "_worst_fv = " << figure(difference * 1e15, 4) << "\n";
            worst = std::max(worst, difference);
        }
    }
    std::cout << "worst_fv = " << figure(worst * 1e15, 4) << "\n";
    return 0;
}

}

int command_tran(const std::vector<std::string>& arguments)
{
    po::options_description options("tran");
    options.add_options()("deck", po::value<std::string>()->required(), "SPICE deck")(
        "method", po::value<std::string>()->default_value("trap"), "be or trap")(
        "fixed-step", "step at the .tran step with no step control")(
        "corner", po::value<std::string>(), "corner whose device tables solve the transistors")(
        "runs", po::value<std::string>()->default_value("build/runs"), "run folders of table sweeps");
    po::positional_options_description positional;
    positional.add("deck", 1);
    auto values = parse(arguments, options, positional);

    spice::Deck deck = spice::read_spice(values["deck"].as<std::string>());
    tran::Settings settings = tran::settings_for(deck);
    settings.method = method_named(values["method"].as<std::string>());
    settings.fixed_step = values.count("fixed-step") > 0;

    device::TableSet tables;
    tran::DeviceTables devices;
    if (values.count("corner")) {
        CornerRun run = corner_named(values["corner"].as<std::string>());
        check_deck_for_corner(deck, run.corner);
        std::cerr << "# corner " << describe(run.corner) << "\n";
        tables = corner_tables({&deck}, run, values["runs"].as<std::string>());
        devices = tables_of(deck.circuit, tables);
    } else if (!deck.circuit.transistors.empty()) {
        throw mna::InputError({deck.file, deck.circuit.elements().front().where.line},
                              "the deck holds transistors; give a corner (--corner) for their device tables");
    }

    tran::Result result = tran::run_transient(deck, settings, devices);
    for (const auto& measured : tran::measure(deck, result))
        std::cout << measured.name << " = " << seconds(measured.value) << "\n";
    if (!deck.circuit.transistors.empty())
        std::cout << "outside_points = " << result.statistics.outside_points << "\n";
    std::cout << std::flush;
    const auto& statistics = result.statistics;
    std::cerr << "# " << statistics.accepted << " points, " << statistics.iterations << " Newton iterations, "
              << statistics.newton_rejections << " steps rejected by Newton and " << statistics.error_rejections
              << " by the error estimate, " << statistics.outside_points << " outside the device tables\n";
    return 0;
}

int command_bench_tran(const std::vector<std::string>& arguments)
{
    return bench_tran(arguments);
}

int command_bench_recursion(const std::vector<std::string>& arguments)
{
    return bench_recursion(arguments);
}

int command_bench_chain(const std::vector<std::string>& arguments)
{
    return bench_chain(arguments);
}

}
