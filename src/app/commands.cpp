#include "app/commands.h"

#include "app/characterise.h"

#include "app/arguments.h"
#include "app/pending.h"
#include "measure/dc_compare.h"
#include "mna/solve.h"
#include "mna/topology.h"
#include "ngspice/batch.h"
#include "spice/reader.h"

#include <boost/program_options.hpp>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>

namespace po = boost::program_options;
namespace fs = std::filesystem;

namespace windowfit::app {

namespace {

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

std::string figure_name(const std::string& stem)
{
    std::string name = stem;
    for (char& c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)))
            c = '_';
    return name;
}

void print_errors(const std::string& prefix, const measure::DcErrors& errors)
{
    std::cout << prefix << "voltage_error_fv = " << figure(errors.voltage_fv) << "\n";
    std::cout << prefix << "current_error_fa = " << figure(errors.current_fa) << "\n";
}

int bench_dc(const std::vector<std::string>& arguments)
{
    po::options_description options("bench dc");
    options.add_options()("dir", po::value<std::string>()->required(), "folder of decks")(
        "runs", po::value<std::string>()->default_value("build/runs"), "run folders");
    po::positional_options_description positional;
    positional.add("dir", 1);
    auto values = parse(arguments, options, positional);

    fs::path folder = values["dir"].as<std::string>();
    fs::path runs = fs::path(values["runs"].as<std::string>()) / "dc";
    std::vector<fs::path> decks = decks_in(folder);

    measure::HandValues hand;
    fs::path hand_file = folder / "hand.toml";
    if (fs::exists(hand_file))
        hand = measure::read_hand_values(hand_file.string());
    for (const auto& [stem, line] : hand.deck_lines)
        if (!fs::exists(folder / (stem + ".sp")))
            throw mna::InputError({hand_file.string(), line}, "no deck " + stem + ".sp for these hand values");

    measure::DcErrors worst;
    measure::DcErrors worst_hand;
    for (const auto& deck : decks) {
        std::string stem = deck.stem().string();
        mna::Circuit circuit = spice::read_deck(deck.string());
        auto solution = mna::solve_dc(circuit);
        auto reference = ngspice::run_operating_point(circuit, runs / stem);

        auto comparison = measure::compare_dc(solution.names, solution.values, reference.values, deck.string());
        std::ofstream(runs / stem / "compare.json") << boost::json::serialize(comparison.record) << "\n";
        std::string name = figure_name(stem);
        print_errors(name + "_", comparison.errors);
        worst.widen(comparison.errors);

        auto expected = hand.decks.find(stem);
        if (expected != hand.decks.end()) {
            auto errors = measure::compare_hand(solution.names, solution.values, expected->second, hand.file);
            print_errors(name + "_hand_", errors);
            worst_hand.widen(errors);
        }
    }

    print_errors("worst_", worst);
    if (!hand.decks.empty())
        print_errors("worst_hand_", worst_hand);
    return 0;
}

mna::Circuit ladder(int nodes)
{
    mna::Circuit circuit;
    circuit.title = "ladder";
    int previous = circuit.node("n1");
    circuit.add({mna::ElementKind::voltage_source, "v1", previous, 0, 0, 0, mna::Rational(1), {}});
    for (int index = 2; index <= nodes; ++index) {
        int node = circuit.node("n" + std::to_string(index));
        circuit.add({mna::ElementKind::resistor, "rs" + std::to_string(index), previous, node, 0, 0, mna::Rational(100), {}});
        circuit.add({mna::ElementKind::resistor, "rp" + std::to_string(index), node, 0, 0, 0, mna::Rational(10000), {}});
        previous = node;
    }
    return circuit;
}

int bench_mna(const std::vector<std::string>& arguments)
{
    po::options_description options("bench mna");
    options.add_options()("sizes", po::value<std::vector<int>>()->multitoken()->default_value({10, 100, 1000, 10000}, "10 100 1000 10000"),
                          "ladder node counts")(
        "largest-dense", po::value<int>()->default_value(10000), "skip dense LU above this many nodes");
    auto values = parse(arguments, options, {});

    for (int size : values["sizes"].as<std::vector<int>>()) {
        mna::Circuit circuit = ladder(size);
        auto system = mna::assemble_dc<double>(circuit);
        // repeat small ladders a fixed number of times so that the clock resolves them
        int repeats = std::max(1, 100000 / (size * size));
        for (auto solver : {mna::LinearSolver::dense, mna::LinearSolver::sparse}) {
            bool dense = solver == mna::LinearSolver::dense;
            if (dense && size > values["largest-dense"].as<int>()) {
                std::cout << "# ladder of " << size << " nodes: dense LU skipped (--largest-dense)\n";
                continue;
            }
            auto start = std::chrono::steady_clock::now();
            for (int repeat = 0; repeat < repeats; ++repeat)
                mna::solve_linear(system, solver);
            std::chrono::duration<double, std::milli> spent = std::chrono::steady_clock::now() - start;
            std::cout << "ladder_" << size << (dense ? "_dense" : "_sparse") << "_ms = " << figure(spent.count() / repeats)
                      << "\n";
        }
    }
    return 0;
}

}

int command_op(const std::vector<std::string>& arguments)
{
    po::options_description options("op");
    options.add_options()("deck", po::value<std::string>()->required(), "SPICE deck")("exact", "solve in rationals");
    po::positional_options_description positional;
    positional.add("deck", 1);
    auto values = parse(arguments, options, positional);

    mna::Circuit circuit = spice::read_deck(values["deck"].as<std::string>());
    if (values.count("exact")) {
        auto solution = mna::solve_dc_exact(circuit);
        for (size_t index = 0; index < solution.names.size(); ++index)
            std::cout << solution.names[index] << " = " << solution.values[index].str() << "\n";
    } else {
        auto solution = mna::solve_dc(circuit);
        for (size_t index = 0; index < solution.names.size(); ++index)
            std::cout << solution.names[index] << " = " << number(solution.values[index]) << "\n";
    }
    return 0;
}

int command_lint(const std::vector<std::string>& arguments)
{
    po::options_description options("lint");
    options.add_options()("deck", po::value<std::string>()->required(), "SPICE deck");
    po::positional_options_description positional;
    positional.add("deck", 1);
    auto values = parse(arguments, options, positional);

    std::string deck = values["deck"].as<std::string>();
    auto findings = mna::check_topology(spice::read_deck(deck));
    for (const auto& finding : findings)
        std::cout << deck << ": " << finding.message() << "\n";
    if (findings.empty())
        std::cout << deck << ": clean\n";
    return findings.empty() ? 0 : 1;
}

int command_bench(const std::vector<std::string>& arguments)
{
    std::string which = arguments.empty() ? "" : arguments.front();
    std::vector<std::string> rest(arguments.begin() + (arguments.empty() ? 0 : 1), arguments.end());
    if (which == "dc")
        return bench_dc(rest);
    if (which == "mna")
        return bench_mna(rest);
    if (which == "tran")
        return command_bench_tran(rest);
    if (which == "recursion")
        return command_bench_recursion(rest);
    if (which == "chain")
        return command_bench_chain(rest);
    if (which == "sample")
        return command_bench_sample(rest);
    if (which == "path")
        return command_bench_path(rest);
    std::cerr << "windowfit bench: dc, mna, tran, recursion, chain, sample or path\n";
    return 2;
}

int command_pending(const std::vector<std::string>& arguments)
{
    po::options_description options("pending");
    options.add_options()("action", po::value<std::string>()->required(), "check or left-out")(
        "file", po::value<std::string>()->required(), "pending list")(
        "generated", po::value<std::vector<std::string>>(), "left-out lists a run wrote")(
        "config", po::value<std::string>()->default_value("windowfit"), "signoff configuration name");
    po::positional_options_description positional;
    positional.add("action", 1).add("file", 1).add("generated", -1);
    auto values = parse(arguments, options, positional);
    std::string action = values["action"].as<std::string>();
    std::string file = values["file"].as<std::string>();
    std::string config = values["config"].as<std::string>();
    auto rows = read_pending(file);

    if (action == "left-out") {
        if (!values.count("generated"))
            throw std::invalid_argument("pending left-out: give the left-out lists the run wrote");
        std::vector<PendingRow> generated;
        for (const auto& list : values["generated"].as<std::vector<std::string>>()) {
            auto more = read_pending(list);
            generated.insert(generated.end(), more.begin(), more.end());
        }
        auto differences = left_out_differences(rows, generated, config);
        for (const auto& difference : differences)
            std::cout << file << ": " << difference << "\n";
        if (!differences.empty())
            return 1;
        std::cout << file << ": the " << generated.size() << " left-out parts of the run are those listed\n";
        return 0;
    }
    if (action != "check") {
        std::cerr << "windowfit pending: check FILE, or left-out FILE GENERATED...\n";
        return 2;
    }

    auto violations = pending_violations(rows, config, file);
    for (const auto& violation : violations)
        std::cout << violation << "\n";
    if (!violations.empty())
        return 1;
    std::cout << file << ": " << rows.size() << " rows, none names an accuracy check\n";
    return 0;
}

}
