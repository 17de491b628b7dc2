#include "device/cache.h"
#include "kit/corner.h"
#include "spice/reader.h"
#include "tran/engine.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <string>
#include <vector>

namespace windowfit {
namespace {

namespace fs = std::filesystem;

fs::path build_folder()
{
    return fs::read_symlink("/proc/self/exe").parent_path();
}

struct Drift {
    double miss = 0;
    std::string unknown;
    double time = 0;
    double value = 0;
    double start = 0;
};

// the largest move of any unknown from its operating point, as a share of
// the Newton tolerance of that unknown there
Drift largest_drift(const tran::Result& result, int nodes, const tran::Settings& settings)
{
    Drift worst;
    const std::vector<double>& start = result.values.front();
    for (size_t point = 1; point < result.times.size(); ++point) {
        for (size_t unknown = 0; unknown < start.size(); ++unknown) {
            double value = result.values[point][unknown];
            double floor = static_cast<int>(unknown) < nodes ? settings.vntol : settings.abstol;
            double tolerance = settings.reltol * std::max(std::abs(value), std::abs(start[unknown])) + floor;
            double miss = std::abs(value - start[unknown]) / tolerance;
            if (miss > worst.miss || std::isnan(miss))
                worst = {miss, result.names[unknown], result.times[point], value, start[unknown]};
        }
    }
    return worst;
}

// every pin of sixteen cells is pulled to ground and the supply is constant,
// so nothing drives the circuit and each point of the run is the operating
// point again; a drain charge read from the wrong terminal below vds = 0 let
// the pfet stacks of nor3b_1 and nor3b_4 grow away from it until Newton failed
TEST(PulledDownCells, StayAtTheOperatingPoint)
{
    fs::path path = fs::path(WINDOWFIT_SOURCE_DIR) / "tests" / "cases" / "pulled_down" / "pulled_down_cells_ff.sp";
    spice::Deck deck = spice::read_spice(path.string());
    ASSERT_TRUE(deck.tran.has_value());

    kit::Pdk pdk = kit::find_pdk("sky130A");
    kit::Corner corner = kit::kit_corner(pdk, "ff_100C_1v65");
    fs::path runs = build_folder() / "test-runs" / ("pulled_down_" + std::to_string(getpid()));
    device::TableSet tables =
        device::tables_for(deck.circuit.transistors, pdk, corner, device::cache_folder(), runs / "sweep");
    tran::DeviceTables devices;
    for (const auto& transistor : deck.circuit.transistors)
        devices.push_back(&tables.tables.at(transistor.geometry()));

    int nodes = deck.circuit.node_count() - 1;
    for (auto method : {mna::Integration::trapezoidal, mna::Integration::backward_euler}) {
        std::string name = method == mna::Integration::trapezoidal ? "trap" : "be";
        tran::Settings settings = tran::settings_for(deck);
        settings.method = method;
        tran::Result result;
        try {
            result = tran::run_transient(deck, settings, devices);
        } catch (const tran::ConvergenceError& error) {
            ADD_FAILURE() << name << ": " << error.what();
            continue;
        }
        EXPECT_NEAR(result.times.back(), deck.tran->stop, 1e-18) << name;
        EXPECT_EQ(result.statistics.outside_points, 0) << name;

        Drift drift = largest_drift(result, nodes, settings);
        std::printf("[ pulled   ] %s: %d points, %ld Newton iterations, largest drift %.3g of the tolerance at %s "
                    "(%.9g against %.9g at %.3g s)\n",
                    name.c_str(), result.statistics.accepted, result.statistics.iterations, drift.miss,
                    drift.unknown.c_str(), drift.value, drift.start, drift.time);
        EXPECT_LE(drift.miss, 1) << name << ": " << drift.unknown << " moved from " << drift.start << " to "
                                 << drift.value << " at " << drift.time << " s";
    }

    if (!::testing::Test::HasFailure())
        fs::remove_all(runs);
}

}
}
