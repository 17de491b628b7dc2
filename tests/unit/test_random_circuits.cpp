#include "app/pending.h"
#include "circuits.h"
#include "mna/solve.h"
#include "mna/topology.h"
#include "spice/deck.h"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <random>
#include <set>

namespace windowfit {
namespace {

using namespace testing;

constexpr unsigned seed = 20250101;
constexpr int circuit_count = 1500;

// mt19937's sequence is fixed by the standard; the library distributions are not, so draws use modulo
class Draw {
public:
    explicit Draw(unsigned start) : engine_(start) {}
    int between(int low, int high) { return low + static_cast<int>(engine_() % static_cast<unsigned>(high - low + 1)); }
    double unit() { return static_cast<double>(engine_()) / 4294967296.0; }

private:
    std::mt19937 engine_;
};

// resistors, voltage and current sources on up to six nodes, as in
// Modified nodal analysis, section Code and tests
Circuit random_circuit(Draw& draw)
{
    Circuit circuit;
    int nodes = draw.between(1, 6);
    for (int node = 1; node <= nodes; ++node)
        circuit.node("n" + std::to_string(node));
    auto name = [&](int node) { return node == 0 ? std::string("0") : "n" + std::to_string(node); };

    int elements = draw.between(1, 3 * nodes + 2);
    for (int index = 0; index < elements; ++index) {
        std::string p = name(draw.between(0, nodes));
        std::string q = name(draw.between(0, nodes));
        double kind = draw.unit();
        std::string suffix = std::to_string(index);
        if (kind < 0.55) {
            if (p != q)
                add(circuit, ElementKind::resistor, "r" + suffix, p, q, Rational(draw.between(1, 9), draw.between(1, 4)));
        } else if (kind < 0.75) {
            add(circuit, ElementKind::current_source, "i" + suffix, p, q, draw.between(-5, 5));
        } else {
            add(circuit, ElementKind::voltage_source, "v" + suffix, p, q, draw.between(-5, 5));
        }
    }
    return circuit;
}

std::set<std::string> listed_misses(const std::string& prefix)
{
    std::set<std::string> keys;
    for (const auto& row : app::read_pending(std::string(WINDOWFIT_SOURCE_DIR) + "/signoff/pending"))
        if (row.key.rfind(prefix, 0) == 0)
            keys.insert(row.key);
    return keys;
}

// a disagreement is printed and must stand on signoff/pending as a listed miss; a listed
// miss that no longer disagrees must be taken off
void compare_with_list(const std::set<std::string>& found, const std::string& prefix)
{
    std::set<std::string> listed = listed_misses(prefix);
    for (const auto& key : found)
        EXPECT_TRUE(listed.count(key)) << key << " disagrees and is not listed on signoff/pending";
    for (const auto& key : listed)
        EXPECT_TRUE(found.count(key)) << key << " is listed on signoff/pending but agrees now";
}

void print_miss(const std::string& key, const std::string& what, const Circuit& circuit)
{
    std::cout << "miss " << key << ": " << what << "\n" << spice::write_deck(circuit, ".op\n");
}

TEST(RandomCircuits, ExactSingularityMatchesTheGraphTheorem)
{
    Draw draw(seed);
    int singular = 0;
    int solved = 0;
    std::set<std::string> disagreements;
    for (int index = 0; index < circuit_count; ++index) {
        Circuit circuit = random_circuit(draw);
        bool theorem_says_singular = !mna::check_topology(circuit).empty();
        bool matrix_singular = false;
        try {
            mna::solve_linear(mna::assemble_dc<Rational>(circuit));
        } catch (const mna::SingularMatrix&) {
            matrix_singular = true;
        }
        (matrix_singular ? singular : solved) += 1;
        if (matrix_singular != theorem_says_singular) {
            std::string key = "miss:mna-random:" + std::to_string(index);
            disagreements.insert(key);
            print_miss(key, matrix_singular ? "singular matrix, clean topology" : "solved, topology finding", circuit);
        }
    }
    std::cout << "random circuits: " << singular << " singular, " << solved << " solved\n";
    EXPECT_GE(singular, 200);
    EXPECT_GE(solved, 200);
    compare_with_list(disagreements, "miss:mna-random:");
}

TEST(RandomCircuits, DoubleAgreesWithRational)
{
    Draw draw(seed);
    int compared = 0;
    std::set<std::string> disagreements;
    for (int index = 0; index < circuit_count; ++index) {
        Circuit circuit = random_circuit(draw);
        std::vector<Rational> exact;
        try {
            exact = mna::solve_linear(mna::assemble_dc<Rational>(circuit));
        } catch (const mna::SingularMatrix&) {
        }

        std::vector<double> approximate;
        try {
            approximate = mna::solve_linear(mna::assemble_dc<double>(circuit));
        } catch (const mna::SingularMatrix&) {
        }

        std::string key = "miss:mna-random-double:" + std::to_string(index);
        if (exact.empty() != approximate.empty()) {
            disagreements.insert(key);
            print_miss(key, exact.empty() ? "double solved a singular matrix" : "double found a pivot rational did not",
                       circuit);
            continue;
        }
        for (size_t unknown = 0; unknown < exact.size(); ++unknown) {
            double value = static_cast<double>(exact[unknown]);
            if (std::abs(approximate[unknown] - value) > 1e-9 * (1 + std::abs(value))) {
                disagreements.insert(key);
                print_miss(key, circuit.unknown_name(static_cast<int>(unknown)) + " differs", circuit);
                break;
            }
        }
        compared += exact.empty() ? 0 : 1;
    }
    EXPECT_GE(compared, 200);
    compare_with_list(disagreements, "miss:mna-random-double:");
}

}
}
