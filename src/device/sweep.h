#pragma once

#include "device/table.h"
#include "kit/corner.h"
#include "mna/circuit.h"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace windowfit::device {

// steps in volts; gate and drain span the rails widened by margin on each
// side, and the body the same span with its forward side at margin
struct SweepGrid {
    double bias_step = 0.05;
    double margin = 1.0;
    double body_step = 0.1;
    double junction_step = 0.01;
};

// the axes of a sweep at one supply, every one holding 0 V; the p-channel
// body takes the n-channel body values negated, so body plot k of the deck is
// n_body index k and p_body index count - 1 - k
struct SweepAxes {
    Axis gate;
    Axis drain;
    Axis n_body;
    Axis p_body;
    Axis n_junction;
    Axis p_junction;
    Axis overlap;
};

SweepAxes sweep_axes(double supply, const SweepGrid& grid = {});

// the ngspice deck that sweeps every geometry at the corner and writes
// sweep_raw_name in its folder
std::string sweep_deck(const kit::Pdk& pdk, const kit::Corner& corner, const std::vector<mna::Transistor>& geometries,
                       const SweepGrid& grid = {});

extern const char* const sweep_raw_name;

// the four terminal currents of a device may miss summing to zero by this
// share of the largest of them plus the absolute floor
constexpr double kcl_relative = 1e-6;
constexpr double kcl_absolute = 1e-14;

// one table per geometry, in order, from the binary raw file of the deck;
// a plot, point count, variable, value or KCL sum that is not as the deck
// asked is an error naming the file
std::vector<Table> read_sweep(const std::filesystem::path& raw_file, const std::vector<mna::Transistor>& geometries,
                              const SweepAxes& axes);

// the deck run by ngspice in run_folder, read, and its raw file removed; a
// failed run or a short raw file is an error naming the folder's log
std::vector<Table> run_sweep(const kit::Pdk& pdk, const kit::Corner& corner,
                             const std::vector<mna::Transistor>& geometries, const std::filesystem::path& run_folder,
                             const SweepGrid& grid = {});

// tables by geometry text, with how many came from the cache and how many
// from a sweep
struct TableSet {
    std::map<std::string, Table> tables;
    int loaded = 0;
    int swept = 0;
};

// the line of `ngspice --version` that holds ngspice-NN
std::string ngspice_version();

}
