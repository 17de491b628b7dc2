#include "app/commands.h"

#include "app/pending.h"
#include "mna/solve.h"
#include "mna/topology.h"
#include "reference/batch.h"
#include "spice/reader.h"

#include <boost/program_options.hpp>
#include <toml++/toml.hpp>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>

namespace po = boost::program_options;
namespace fs = std::filesystem;

namespace windowfit::app {

namespace {

po::variables_map parse(const std::vector<std::string>& arguments, const po::options_description& options,
                        const po::positional_options_description& positional)
{
    po::variables_map values;
    po::store(po::command_line_parser(arguments).options(options).positional(positional).run(), values);
    po::notify(values);
    return values;
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

std::string figure(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.3g", value);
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

bool is_voltage(const std::string& unknown)
{
    return unknown.rfind("v(", 0) == 0;
}

// worst differences of one deck in fV and fA, because two double solves of a
// linear deck agree to rounding and coarser units would print long exponents
struct Errors {
    double voltage_fv = 0;
    double current_fa = 0;

    void add(const std::string& unknown, double difference)
    {
        if (is_voltage(unknown))
            voltage_fv = std::max(voltage_fv, std::abs(difference) * 1e15);
        else
            current_fa = std::max(current_fa, std::abs(difference) * 1e15);
    }

    void widen(const Errors& other)
    {
        voltage_fv = std::max(voltage_fv, other.voltage_fv);
        current_fa = std::max(current_fa, other.current_fa);
    }

    void print(const std::string& prefix) const
    {
        std::cout << prefix << "voltage_error_fv = " << figure(voltage_fv) << "\n";
        std::cout << prefix << "current_error_fa = " << figure(current_fa) << "\n";
    }
};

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
    if (!fs::is_directory(folder))
        throw mna::InputError({folder.string(), 0}, "no such folder of decks");

    std::vector<fs::path> decks;
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.path().extension() == ".sp")
            decks.push_back(entry.path());
    std::sort(decks.begin(), decks.end());
    if (decks.empty())
        throw mna::InputError({folder.string(), 0}, "no .sp deck in the folder");

    // hand-calculated operating points, exact, keyed by deck stem
    toml::table hand;
    fs::path hand_file = folder / "hand.toml";
    if (fs::exists(hand_file)) {
        try {
            hand = toml::parse_file(hand_file.string());
        } catch (const toml::parse_error& error) {
            throw mna::InputError({hand_file.string(), static_cast<int>(error.source().begin.line)},
                                  std::string(error.description()));
        }
    }

    Errors worst;
    Errors worst_hand;
    int hand_decks = 0;
    for (const auto& deck : decks) {
        std::string stem = deck.stem().string();
        mna::Circuit circuit = spice::read_deck(deck.string());
        auto solution = mna::solve_dc(circuit);
        auto reference = reference::run_operating_point(circuit, runs / stem);

        Errors errors;
        for (size_t index = 0; index < solution.names.size(); ++index) {
            const std::string& unknown = solution.names[index];
            auto found = reference.values.find(unknown);
            if (found == reference.values.end())
                throw std::runtime_error(deck.string() + ": ngspice gave no " + unknown);
            errors.add(unknown, solution.values[index] - found->second);
        }
        std::string name = figure_name(stem);
        errors.print(name + "_");
        worst.widen(errors);

        if (auto expected = hand[stem].as_table()) {
            Errors against_hand;
            for (const auto& [key, value] : *expected) {
                auto text = value.value<std::string>();
                if (!text)
                    throw mna::InputError({hand_file.string(), static_cast<int>(value.source().begin.line)},
                                          "hand value of " + std::string(key.str()) + " is not a string");
                auto position = std::find(solution.names.begin(), solution.names.end(), std::string(key.str()));
                if (position == solution.names.end())
                    throw mna::InputError({hand_file.string(), static_cast<int>(value.source().begin.line)},
                                          stem + " has no unknown " + std::string(key.str()));
                double computed = solution.values[static_cast<size_t>(position - solution.names.begin())];
                against_hand.add(*position, computed - static_cast<double>(mna::Rational(*text)));
            }
            against_hand.print(name + "_hand_");
            worst_hand.widen(against_hand);
            ++hand_decks;
        }
    }

    for (const auto& [key, value] : hand)
        if (std::find_if(decks.begin(), decks.end(), [&](const fs::path& deck) { return deck.stem() == key.str(); }) ==
            decks.end())
            throw mna::InputError({hand_file.string(), static_cast<int>(value.source().begin.line)},
                                  "no deck " + std::string(key.str()) + ".sp for these hand values");

    worst.print("worst_");
    if (hand_decks > 0)
        worst_hand.print("worst_hand_");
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
    std::cerr << "windowfit bench: dc or mna\n";
    return 2;
}

int command_pending(const std::vector<std::string>& arguments)
{
    po::options_description options("pending check");
    options.add_options()("action", po::value<std::string>()->required(), "check")(
        "file", po::value<std::string>()->required(), "pending list")(
        "config", po::value<std::string>()->default_value("windowfit"), "signoff configuration name");
    po::positional_options_description positional;
    positional.add("action", 1).add("file", 1);
    auto values = parse(arguments, options, positional);
    if (values["action"].as<std::string>() != "check") {
        std::cerr << "windowfit pending: check FILE\n";
        return 2;
    }

    std::string file = values["file"].as<std::string>();
    auto rows = read_pending(file);
    auto violations = pending_violations(rows, values["config"].as<std::string>(), file);
    for (const auto& violation : violations)
        std::cout << violation << "\n";
    if (!violations.empty())
        return 1;
    std::cout << file << ": " << rows.size() << " rows, none names an accuracy check\n";
    return 0;
}

}
