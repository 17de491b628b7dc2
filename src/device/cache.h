#pragma once

#include "device/sha256.h"
#include "device/sweep.h"
#include "device/table.h"
#include "kit/corner.h"
#include "mna/circuit.h"

#include <filesystem>
#include <string>
#include <vector>

namespace windowfit::device {

// changes whenever the table file layout or the way a table is swept changes
extern const char* const table_format;

// $WINDOWFIT_CACHE, else $XDG_CACHE_HOME/windowfit, else $HOME/.cache/windowfit
std::filesystem::path cache_folder();

// the SHA-256 of the table format, the ngspice version line with the run
// folder's .spiceinit, every model file's path and contents, then the deck
// that sweeps one geometry alone; everything but the deck is hashed once and
// shared
class TableKey {
public:
    TableKey(const std::string& format_version, const std::string& ngspice_version);

    void add_model_file(const std::filesystem::path& path, const std::string& contents);
    std::string key(const std::string& deck) const;

private:
    Sha256 prefix_;
};

struct ModelFile {
    std::filesystem::path path;
    std::string contents;
};

std::string table_key(const std::string& format_version, const std::string& ngspice_version,
                      const std::vector<ModelFile>& model_files, const std::string& deck);

std::filesystem::path table_file(const std::filesystem::path& cache, const std::string& key);

// float32 with a header of magic, format, geometry, polarity and axes,
// written under a temporary name in the same folder and renamed
void write_table(const Table& table, const std::filesystem::path& file);

// a file that is missing, short, long or not a table of this format is an
// error naming it
Table read_table(const std::filesystem::path& file);

// one table per distinct geometry at the corner: the cached ones read, the
// rest swept in one deck in run_folder and stored; a failed sweep stores
// nothing
TableSet tables_for(const std::vector<mna::Transistor>& transistors, const kit::Pdk& pdk, const kit::Corner& corner,
                    const std::filesystem::path& cache, const std::filesystem::path& run_folder,
                    const SweepGrid& grid = {});

}
