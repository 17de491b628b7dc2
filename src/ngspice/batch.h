#pragma once

#include "mna/circuit.h"
#include "spice/reader.h"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace windowfit::ngspice {

// the .spiceinit of every run folder
extern const char* const spice_init;

struct OperatingPoint {
    // ngspice's own names: v(node) and i(vname)
    std::map<std::string, double> values;
};

// one batch ngspice run on one thread in its own folder; the circuit is
// linted first and a circuit with a topology finding is never sent
OperatingPoint run_operating_point(const mna::Circuit& circuit, const std::filesystem::path& run_folder);

// one batch ngspice run of deck_text on one thread in run_folder, which is
// emptied first; returns the log. A missing ngspice, a non-zero exit or an
// error line in the log is an error naming the log
std::filesystem::path run_batch(const std::string& deck_text, const std::filesystem::path& run_folder);

// ngspice's ascii raw file of an operating point
OperatingPoint read_ascii_raw(const std::filesystem::path& raw_file);

// the deck text with lines put in front of its .end card, or at the end
std::string insert_before_end(const std::string& deck_text, const std::string& lines);

// one batch ngspice run of a transient deck on one thread in its own folder;
// the parsed deck is linted first, and every one of its .meas must print a value
std::map<std::string, double> run_measurements(const spice::Deck& deck, const std::string& deck_text,
                                               const std::filesystem::path& run_folder);

// .meas values that ngspice printed to its log; a failed, missing, repeated
// or unreadable value is an error naming the log and line
std::map<std::string, double> read_measurements(const std::filesystem::path& log, const std::vector<std::string>& names);

}
