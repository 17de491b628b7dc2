#include "app/commands.h"

#include "app/arguments.h"
#include "app/corner_run.h"
#include "config/macro.h"
#include "extract/flow.h"
#include "measure/tran_compare.h"
#include "ngspice/accounting.h"
#include "ngspice/batch.h"
#include "spice/reader.h"
#include "tran/engine.h"
#include "tran/measure.h"

#include <boost/program_options.hpp>

#include <sys/resource.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

namespace po = boost::program_options;
namespace fs = std::filesystem;

namespace windowfit::app {

namespace {

double elapsed_seconds(std::chrono::steady_clock::time_point since)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - since).count();
}

// the largest resident set of the process so far, in megabytes
double peak_megabytes()
{
    rusage usage{};
    getrusage(RUSAGE_SELF, &usage);
    return static_cast<double>(usage.ru_maxrss) / 1024;
}

std::string picoseconds(double seconds)
{
    return figure(seconds * 1e12, 5);
}

const extract::Background& background_of(const extract::CornerPaths& paths, const std::string& clock_pin)
{
    for (const auto& background : paths.backgrounds)
        if (background.clock_pin == clock_pin)
            return background;
    throw std::runtime_error("no background measured for clock pin " + clock_pin);
}

// a class the configuration's [checks] names
const extract::PinClass& class_named(const extract::LoadedMacro& macro, const std::string& name)
{
    for (const auto& pin_class : macro.classes)
        if (pin_class.name == name)
            return pin_class;
    throw mna::InputError({macro.config.file, macro.config.checks_line},
                          "[checks] names no pin class " + name + " of " + macro.config.name);
}

std::string ngspice_options()
{
    tran::Settings settings;
    std::ostringstream options;
    options << ".options reltol=" << settings.reltol << " abstol=" << settings.abstol << " vntol=" << settings.vntol
            << " klu\n.options acct\n";
    return options.str();
}

// the largest difference of the clock-to-output delays of two runs
double output_difference(const std::map<std::string, double>& first, const std::map<std::string, double>& second)
{
    double difference = 0;
    for (const std::string name : {"output_rise", "output_fall"}) {
        auto a = first.find(name), b = second.find(name);
        if (a == first.end() || b == second.end())
            throw std::runtime_error("no " + name + " to compare");
        difference = std::max(difference, std::abs(a->second - b->second));
    }
    return difference;
}

}

int command_extract(const std::vector<std::string>& arguments)
{
    po::options_description options("extract");
    options.add_options()("config", po::value<std::string>()->required(), "macro configuration")(
        "corner", po::value<std::vector<std::string>>(), "corner, as tt_025C_1v80 (default: the configuration's)")(
        "runs", po::value<std::string>()->default_value("build/runs"), "run folders")(
        "template", po::value<std::string>()->default_value(source_file("decks/path.sp").string()), "path deck template");
    po::positional_options_description positional;
    positional.add("config", 1);
    auto values = parse(arguments, options, positional);

    config::Macro config = config::read_macro(values["config"].as<std::string>());
    std::vector<std::string> corners =
        values.count("corner") ? values["corner"].as<std::vector<std::string>>() : config.corners;
    auto macro = extract::load_macro(config);
    std::cout << "# " << config.name << ": " << macro->deck.circuit.transistors.size() << " transistors read in "
              << figure(macro->read_seconds) << " s, " << macro->classes.size() << " pin classes of "
              << macro->pins.size() << " input pins in " << figure(macro->class_seconds) << " s\n";
    std::cout << "read_seconds = " << figure(macro->read_seconds) << "\n";
    std::cout << "class_seconds = " << figure(macro->class_seconds) << "\n";
    std::cout << "classes = " << macro->classes.size() << "\n";

    fs::path folder = fs::path(config.output) / config.name;
    fs::path runs = values["runs"].as<std::string>();
    std::vector<extract::CornerPaths> extracted;
    for (const auto& name : corners) {
        CornerRun run = corner_named(name);
        std::cout << "# corner " << describe(run.corner) << "\n";
        extracted.push_back(extract::extract_corner(*macro, run.pdk, run.corner, folder / run.corner.name,
                                                    runs / "extract" / config.name, values["template"].as<std::string>()));
        const auto& paths = extracted.back();
        std::cout << "# device tables: " << paths.tables.loaded << " from the cache, " << paths.tables.swept
                  << " swept\n";
        for (const auto& background : paths.backgrounds) {
            std::string stem = run.corner.name + "_" + background.clock_pin;
            std::cout << "# " << background.clock_pin << " to its clock net, measured on " << background.measured_on
                      << ": " << picoseconds(background.crossing_low) << " ps with every flip-flop at 0, "
                      << picoseconds(background.crossing_high) << " ps at 1; setup takes "
                      << (background.setup_pattern() ? 1 : 0) << ", hold " << (background.hold_pattern() ? 1 : 0)
                      << "\n";
            std::cout << stem << "_uniform0_ps = " << picoseconds(background.crossing_low) << "\n";
            std::cout << stem << "_uniform1_ps = " << picoseconds(background.crossing_high) << "\n";
        }
        std::cout << run.corner.name << "_decks = " << paths.decks.size() << "\n";
        std::cout << run.corner.name << "_seconds = " << figure(paths.seconds) << "\n";
    }

    std::string table = extract::class_table(*macro, extracted);
    std::ofstream(folder / "classes.md", std::ios::binary) << table;
    std::cout << table;
    std::cout << "# every path's pin RC is empty: the kit netlist holds no wiring\n";
    std::cout << "peak_megabytes = " << figure(peak_megabytes(), 4) << "\n";
    return 0;
}

int command_bench_path(const std::vector<std::string>& arguments)
{
    po::options_description options("bench path");
    options.add_options()("config", po::value<std::string>()->required(), "macro configuration")(
        "corner", po::value<std::string>()->required(), "corner, as tt_025C_1v80")(
        "runs", po::value<std::string>()->default_value("build/runs"), "run folders")(
        "template", po::value<std::string>()->default_value(source_file("decks/path.sp").string()), "path deck template")(
        "reference-header", po::value<std::string>(),
        "models and .temp of ngspice's side, in place of the corner's own (signoff's $SIGNOFF_HEADER)");
    po::positional_options_description positional;
    positional.add("config", 1);
    auto values = parse(arguments, options, positional);

    config::Macro config = config::read_macro(values["config"].as<std::string>());
    CornerRun run = corner_named(values["corner"].as<std::string>());
    std::string reference_lines = ngspice_corner_lines(run, ngspice_options());
    if (values.count("reference-header")) {
        fs::path header = fs::absolute(values["reference-header"].as<std::string>());
        if (!fs::is_regular_file(header))
            throw mna::InputError({header.string(), 0}, "no such reference header");
        reference_lines = ".include \"" + header.string() + "\"\n" + ngspice_options();
        std::cout << "# ngspice models and temperature from " << header.string() << "\n";
    }
    std::cout << "# corner " << describe(run.corner) << "\n";

    fs::path runs = fs::path(values["runs"].as<std::string>()) / "path" / config.name / run.corner.name;
    fs::path template_file = values["template"].as<std::string>();
    auto macro = extract::load_macro(config);
    extract::CornerPaths paths =
        extract::extract_corner(*macro, run.pdk, run.corner, runs / "decks", runs, template_file);
    std::cout << "# device tables: " << paths.tables.loaded << " from the cache, " << paths.tables.swept << " swept\n";

    // every class's setup and hold deck in windowfit and in ngspice
    std::vector<measure::CrossingError> everything;
    std::map<std::string, std::map<std::string, double>> reference_of;
    double windowfit_seconds = 0, ngspice_seconds = 0;
    long outside = 0;
    for (const auto& written : paths.decks) {
        spice::Deck deck = spice::read_spice(written.file.string());
        auto started = std::chrono::steady_clock::now();
        tran::Result result = tran::run_transient(deck, tran::settings_for(deck), tables_of(deck.circuit, paths.tables));
        double own_seconds = elapsed_seconds(started);
        auto measured = tran::measure(deck, result);
        outside += result.statistics.outside_points;

        std::string stem = written.class_name + "_" + written.role;
        fs::path folder = runs / "ngspice" / stem;
        auto reference = ngspice::run_measurements(deck, ngspice::insert_before_end(deck_text(written.file), reference_lines),
                                                   folder);
        double reference_seconds = ngspice::analysis_seconds(folder / "ngspice.log");
        if (written.role == "setup")
            reference_of[written.class_name] = reference;
        windowfit_seconds += own_seconds;
        ngspice_seconds += reference_seconds;

        auto errors = measure::compare_crossings(measured, reference, written.file.string());
        const auto& worst = measure::worst_crossing(errors);
        std::cout << "# " << stem << ": " << deck.circuit.transistors.size() << " transistors, "
                  << result.statistics.accepted << " points; worst " << worst.name << " windowfit "
                  << picoseconds(worst.windowfit) << " ps, ngspice " << picoseconds(worst.ngspice) << " ps; "
                  << figure(own_seconds, 3) << " s against " << figure(reference_seconds, 3) << " s\n";
        std::cout << stem << "_worst_share = " << figure(worst.gate_share, 4) << "\n";
        for (auto& error : errors)
            error.name = stem + " " + error.name;
        everything.insert(everything.end(), errors.begin(), errors.end());
    }
    double worst_target = 0;
    for (const auto& error : everything)
        worst_target = std::max(worst_target, error.target_share);
    const auto& worst = measure::worst_crossing(everything);
    std::cout << "# worst of all: " << worst.name << "\n";
    std::cout << "crossings = " << everything.size() << "\n";
    std::cout << "worst_share = " << figure(worst.gate_share, 4) << "\n";
    std::cout << "worst_target_share = " << figure(worst_target, 4) << "\n";
    std::cout << "outside_points = " << outside << "\n";
    std::cout << "speed_windowfit_s = " << figure(windowfit_seconds, 4) << "\n";
    std::cout << "speed_ngspice_s = " << figure(ngspice_seconds, 4) << "\n";
    std::cout << "speed_ratio = " << figure(windowfit_seconds / ngspice_seconds, 4) << "\n";

    // the cut against a second simulation in ngspice: every load at
    // transistor level, and one more level of fanout kept
    int second_cut_transistors = 0;
    auto second_run = [&](const std::string& class_name, const extract::CutOptions& options, const std::string& label) {
        const extract::PinClass& pin_class = class_named(*macro, class_name);
        const auto& background = background_of(paths, pin_class.representative().clock.pin);
        extract::Cut cut;
        std::string text = extract::class_deck(*macro, pin_class, run.corner, paths, background.setup_pattern(),
                                               "setup", template_file, options, &cut);
        for (const auto& written : paths.decks)
            if (written.class_name == class_name && written.role == "setup")
                std::cout << "# " << class_name << ": " << label << " cut of " << cut.transistors
                          << " transistors against " << written.cut.transistors << "\n";
        second_cut_transistors = cut.transistors;
        fs::path file = runs / (class_name + "." + label + ".sp");
        std::ofstream(file, std::ios::binary) << text;
        spice::Deck deck = spice::read_spice(file.string());
        auto values = ngspice::run_measurements(deck, ngspice::insert_before_end(text, reference_lines),
                                                runs / "ngspice" / (class_name + "." + label));
        double difference = output_difference(values, reference_of.at(class_name));
        std::cout << "# " << class_name << ": clock to output " << label << " against the deck's cut "
                  << picoseconds(difference) << " ps\n";
        return difference;
    };
    double merge_difference = 0;
    for (const auto& class_name : config.merge_checks) {
        extract::CutOptions unmerged;
        unmerged.merge = false;
        merge_difference = std::max(merge_difference, second_run(class_name, unmerged, "unmerged"));
    }
    std::cout << "merge_difference_ps = " << picoseconds(merge_difference) << "\n";
    // a deeper cut that adds no cell checks nothing, so the bench counts the
    // classes whose deeper cut holds more transistors than their deck's
    double depth_difference = 0;
    int deeper_classes = 0;
    for (const auto& class_name : config.depth_checks) {
        extract::CutOptions deeper;
        deeper.depth = 2;
        depth_difference = std::max(depth_difference, second_run(class_name, deeper, "deeper"));
        for (const auto& written : paths.decks)
            if (written.class_name == class_name && written.role == "setup" && second_cut_transistors > written.cut.transistors)
                ++deeper_classes;
    }
    std::cout << "depth_difference_ps = " << picoseconds(depth_difference) << "\n";
    std::cout << "depth_classes_with_more_cells = " << deeper_classes << "\n";
    return 0;
}

}
