#include "device/cache.h"
#include "device/sweep.h"
#include "ngspice/batch.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace windowfit {
namespace {

namespace fs = std::filesystem;
using device::SweepGrid;
using device::Table;

const mna::Transistor nfet{"sky130_fd_pr__nfet_01v8", 1, {{"l", 0.15}, {"w", 0.65}}, 1};

kit::Corner typical()
{
    return kit::Corner{"tt_025C_1v80", "tt", 1.8, 25};
}

kit::Pdk sky130()
{
    return kit::find_pdk("sky130A");
}

fs::path case_file(const std::string& name)
{
    return fs::path(WINDOWFIT_SOURCE_DIR) / "tests" / "cases" / "device" / name;
}

fs::path scratch_folder(const std::string& name)
{
    fs::path folder = fs::path(::testing::TempDir()) / ("windowfit_" + name + "_" + std::to_string(getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

::testing::AssertionResult contains(const std::string& text, const std::string& part)
{
    if (text.find(part) != std::string::npos)
        return ::testing::AssertionSuccess();
    return ::testing::AssertionFailure() << "'" << text << "' does not contain '" << part << "'";
}

// an environment variable set or cleared for one scope
class Environment {
public:
    Environment(const char* name, const char* value) : name_(name)
    {
        if (const char* old = std::getenv(name))
            old_ = old;
        if (value)
            setenv(name, value, 1);
        else
            unsetenv(name);
    }

    ~Environment()
    {
        if (old_)
            setenv(name_, old_->c_str(), 1);
        else
            unsetenv(name_);
    }

private:
    const char* name_;
    std::optional<std::string> old_;
};

TEST(TableCacheFolder, OwnVariableFirst)
{
    Environment own("WINDOWFIT_CACHE", "/data/tables");
    Environment shared("XDG_CACHE_HOME", "/data/xdg");
    Environment home("HOME", "/home/someone");
    EXPECT_EQ(device::cache_folder(), fs::path("/data/tables"));
}

TEST(TableCacheFolder, SharedCacheNext)
{
    Environment own("WINDOWFIT_CACHE", nullptr);
    Environment shared("XDG_CACHE_HOME", "/data/xdg");
    Environment home("HOME", "/home/someone");
    EXPECT_EQ(device::cache_folder(), fs::path("/data/xdg/windowfit"));
}

TEST(TableCacheFolder, HomeLast)
{
    Environment own("WINDOWFIT_CACHE", "");
    Environment shared("XDG_CACHE_HOME", nullptr);
    Environment home("HOME", "/home/someone");
    EXPECT_EQ(device::cache_folder(), fs::path("/home/someone/.cache/windowfit"));
}

TEST(TableCacheFolder, NoneSetIsAnError)
{
    Environment own("WINDOWFIT_CACHE", nullptr);
    Environment shared("XDG_CACHE_HOME", nullptr);
    Environment home("HOME", nullptr);
    EXPECT_THROW(device::cache_folder(), std::runtime_error);
}

// the key of nfet at the typical corner, every part replaceable
const std::string version_line = "** ngspice-45 : Circuit level simulation program";

struct KeyParts {
    std::string format = device::table_format;
    std::string ngspice = version_line + "\n" + ngspice::spice_init;
    kit::Corner corner = typical();
    mna::Transistor geometry = nfet;
    SweepGrid grid;
    std::vector<device::ModelFile> files{{"/kit/sky130.lib.spice", ".lib tt\n.include models.spice\n.endl tt\n"},
                                         {"/kit/models.spice", ".model n nmos level=54\n"}};

    std::string key() const
    {
        return device::table_key(format, ngspice, files, device::sweep_deck(sky130(), corner, {geometry}, grid));
    }
};

TEST(TableCacheKey, SameInputsSameKey)
{
    KeyParts parts;
    EXPECT_EQ(parts.key(), KeyParts().key());
    EXPECT_EQ(parts.key().size(), 64u);

    // the geometry's multiplier only scales its table
    parts.geometry.multiplier = 3;
    EXPECT_EQ(parts.key(), KeyParts().key());
}

TEST(TableCacheKey, EveryPartChangesTheKey)
{
    std::vector<std::pair<std::string, KeyParts>> changed;
    auto change = [&](const std::string& name, auto edit) {
        KeyParts parts;
        edit(parts);
        changed.emplace_back(name, parts);
    };
    change("format version", [](KeyParts& parts) { parts.format = "windowfit device table 0"; });
    change("ngspice version", [](KeyParts& parts) {
        parts.ngspice = std::string("** ngspice-44 : Circuit level simulation program\n") + ngspice::spice_init;
    });
    change("gate and drain step", [](KeyParts& parts) { parts.grid.bias_step = 0.025; });
    change("body step", [](KeyParts& parts) { parts.grid.body_step = 0.05; });
    change("junction step", [](KeyParts& parts) { parts.grid.junction_step = 0.02; });
    change("range beyond the rails", [](KeyParts& parts) { parts.grid.margin = 0.6; });
    change("supply", [](KeyParts& parts) { parts.corner.supply = 1.6; });
    change("temperature", [](KeyParts& parts) { parts.corner.temperature = 100; });
    change("section", [](KeyParts& parts) { parts.corner.section = "ff"; });
    change("width", [](KeyParts& parts) { parts.geometry.parameters[1].second = 0.66; });
    change("extra parameter", [](KeyParts& parts) { parts.geometry.parameters.push_back({"nf", 2}); });
    change("family", [](KeyParts& parts) { parts.geometry.family = "sky130_fd_pr__nfet_01v8_lvt"; });
    change("model file contents", [](KeyParts& parts) { parts.files[1].contents += "* one more line\n"; });
    change("model file path", [](KeyParts& parts) { parts.files[1].path = "/kit/other/models.spice"; });
    change("model file order", [](KeyParts& parts) { std::swap(parts.files[0], parts.files[1]); });
    change("one model file fewer", [](KeyParts& parts) { parts.files.pop_back(); });

    // contents moved across the boundary between two files
    change("file boundary", [](KeyParts& parts) {
        parts.files[0].contents += ".model";
        parts.files[1].contents.erase(0, 6);
    });

    std::set<std::string> keys{KeyParts().key()};
    for (const auto& [name, parts] : changed)
        EXPECT_TRUE(keys.insert(parts.key()).second) << name << " left the key as it was";
}

// the version part is the version line, a newline and the run folder's
// .spiceinit, so a change of ngspice mode alone must change every key
TEST(TableCacheKey, SpiceInitChangesTheKey)
{
    KeyParts parts;
    std::string current = parts.key();
    EXPECT_EQ(std::string(ngspice::spice_init), "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n");

    std::vector<std::pair<std::string, std::string>> other_inits{
        {"one thread alone", "set num_threads=1\n"},
        {"no model check kept", "set num_threads=1\nset ngbehavior=hsa\n"},
        {"hs instead of hsa", "set num_threads=1\nset ngbehavior=hs\nset ng_nomodcheck\n"},
        {"lines reordered", "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"},
        {"no final newline", "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"}};
    std::set<std::string> keys{current};
    for (const auto& [name, init] : other_inits) {
        parts.ngspice = version_line + "\n" + init;
        EXPECT_TRUE(keys.insert(parts.key()).second) << name << " left the key as it was";
    }

    parts.ngspice = version_line + "\n" + ngspice::spice_init;
    EXPECT_EQ(parts.key(), current);
}

TEST(TableCacheKey, SharedPrefixGivesTheSameKey)
{
    KeyParts parts;
    device::TableKey key(parts.format, parts.ngspice);
    for (const auto& file : parts.files)
        key.add_model_file(file.path, file.contents);
    std::string deck = device::sweep_deck(sky130(), parts.corner, {parts.geometry}, parts.grid);
    EXPECT_EQ(key.key(deck), parts.key());
    EXPECT_EQ(key.key(deck), key.key(deck));
}

Table small_table()
{
    Table table;
    table.geometry = "sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1";
    table.polarity = -1;
    table.vbs = {-0.5, 0.5, 2};
    table.vgs = {-1, 0.5, 5};
    table.vds = {-1, 0.5, 5};
    table.junction = {-1, 0.25, 9};
    table.overlap = {-1.5, 0.25, 13};
    for (int quantity = 0; quantity < device::quantity_count; ++quantity)
        for (int i = 0; i < 50; ++i)
            table.values[quantity].push_back(static_cast<float>((quantity + 1) * 1e-6 * (i - 25)));
    for (int j = 0; j < table.junction.count; ++j) {
        table.drain_junction_charge.push_back(static_cast<float>(1e-16 * (j - 4)));
        table.source_junction_charge.push_back(static_cast<float>(2e-16 * (j - 4)));
    }
    for (int j = 0; j < table.overlap.count; ++j) {
        table.gate_source_overlap.push_back(static_cast<float>(3e-16 * (j - 6)));
        table.gate_drain_overlap.push_back(static_cast<float>(4e-16 * (j - 6)));
        table.gate_body_overlap.push_back(static_cast<float>(5e-16 * (j - 6)));
    }
    return table;
}

std::string table_error(const fs::path& file)
{
    try {
        device::read_table(file);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "read without error";
}

std::string file_bytes(const fs::path& file)
{
    std::ifstream in(file, std::ios::binary);
    return std::string(std::istreambuf_iterator<char>(in), {});
}

void put_bytes(const fs::path& file, const std::string& bytes)
{
    std::ofstream out(file, std::ios::binary | std::ios::trunc);
    out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
}

TEST(TableCacheFile, RoundTripLeavesOnlyTheTable)
{
    fs::path folder = scratch_folder("table_file");
    Table table = small_table();
    fs::path file = device::table_file(folder, std::string(64, 'a'));
    device::write_table(table, file);

    Table loaded = device::read_table(file);
    EXPECT_EQ(loaded.geometry, table.geometry);
    EXPECT_EQ(loaded.polarity, -1);
    EXPECT_EQ(loaded.vgs.count, 5);
    EXPECT_DOUBLE_EQ(loaded.junction.step, 0.25);
    EXPECT_EQ(loaded.junction.count, 9);
    EXPECT_DOUBLE_EQ(loaded.overlap.start, -1.5);
    EXPECT_DOUBLE_EQ(loaded.overlap.step, 0.25);
    EXPECT_EQ(loaded.overlap.count, 13);
    EXPECT_EQ(loaded.values, table.values);
    EXPECT_EQ(loaded.drain_junction_charge, table.drain_junction_charge);
    EXPECT_EQ(loaded.source_junction_charge, table.source_junction_charge);
    EXPECT_EQ(loaded.gate_source_overlap, table.gate_source_overlap);
    EXPECT_EQ(loaded.gate_drain_overlap, table.gate_drain_overlap);
    EXPECT_EQ(loaded.gate_body_overlap, table.gate_body_overlap);

    int entries = 0;
    for (const auto& entry : fs::directory_iterator(folder)) {
        EXPECT_EQ(entry.path(), file);
        ++entries;
    }
    EXPECT_EQ(entries, 1);
    fs::remove_all(folder);
}

TEST(TableCacheFile, TableThatDoesNotFillItsAxesIsNotWritten)
{
    fs::path folder = scratch_folder("table_unfilled");
    Table table = small_table();
    table.values[device::body_charge].pop_back();
    EXPECT_THROW(device::write_table(table, folder / "unfilled.table"), std::invalid_argument);
    EXPECT_TRUE(fs::is_empty(folder));
    fs::remove_all(folder);
}

TEST(TableCacheFile, OverlapThatDoesNotFillTheOverlapAxisIsNotWritten)
{
    fs::path folder = scratch_folder("overlap_unfilled");
    for (auto member : {&Table::gate_source_overlap, &Table::gate_drain_overlap, &Table::gate_body_overlap}) {
        Table table = small_table();
        (table.*member).pop_back();
        EXPECT_THROW(device::write_table(table, folder / "short.table"), std::invalid_argument);
        table = small_table();
        (table.*member).push_back(0);
        EXPECT_THROW(device::write_table(table, folder / "long.table"), std::invalid_argument);
    }

    // overlap arrays sized to the junction axis
    Table table = small_table();
    for (auto member : {&Table::gate_source_overlap, &Table::gate_drain_overlap, &Table::gate_body_overlap})
        (table.*member).resize(static_cast<size_t>(table.junction.count));
    try {
        device::write_table(table, folder / "junction_sized.table");
        ADD_FAILURE() << "overlap arrays of the junction's length were written";
    } catch (const std::invalid_argument& error) {
        EXPECT_TRUE(contains(error.what(), table.geometry + ": "));
    }

    // the junction arrays still answer to their own axis
    table = small_table();
    table.drain_junction_charge.resize(static_cast<size_t>(table.overlap.count));
    table.source_junction_charge.resize(static_cast<size_t>(table.overlap.count));
    EXPECT_THROW(device::write_table(table, folder / "overlap_sized.table"), std::invalid_argument);

    EXPECT_TRUE(fs::is_empty(folder));
    fs::remove_all(folder);
}

template <typename Value>
void append_value(std::string& bytes, const Value& value)
{
    bytes.append(reinterpret_cast<const char*>(&value), sizeof value);
}

void append_axis(std::string& bytes, const device::Axis& axis)
{
    append_value(bytes, axis.start);
    append_value(bytes, axis.step);
    append_value(bytes, static_cast<std::int32_t>(axis.count));
}

TEST(TableCacheFile, OverlapAxisFollowsTheJunctionAxis)
{
    fs::path folder = scratch_folder("overlap_axis");
    fs::path file = folder / "table.table";
    Table table = small_table();
    device::write_table(table, file);
    std::string bytes = file_bytes(file);

    std::string header("windowfit-table\n");
    std::string format = device::table_format;
    EXPECT_EQ(format, "windowfit device table 3");
    append_value(header, static_cast<std::uint32_t>(format.size()));
    header += format;
    append_value(header, static_cast<std::uint32_t>(table.geometry.size()));
    header += table.geometry;
    append_value(header, static_cast<std::int32_t>(table.polarity));
    for (const device::Axis* axis : {&table.vbs, &table.vgs, &table.vds, &table.junction, &table.overlap})
        append_axis(header, *axis);
    ASSERT_GE(bytes.size(), header.size());
    EXPECT_EQ(bytes.substr(0, header.size()), header);
    EXPECT_EQ(bytes.size(), header.size() + (6 * 50 + 2 * 9 + 3 * 13) * sizeof(float));

    // an overlap axis of no points is not a grid
    std::string broken = bytes;
    size_t count_at = header.size() - sizeof(std::int32_t);
    std::int32_t none = 0;
    broken.replace(count_at, sizeof none, reinterpret_cast<const char*>(&none), sizeof none);
    put_bytes(file, broken);
    EXPECT_EQ(table_error(file), file.string() + ": the overlap axis is not a grid");

    // a file cut inside the overlap axis
    put_bytes(file, bytes.substr(0, count_at + 1));
    EXPECT_EQ(table_error(file), file.string() + ": the file ends inside the overlap");
    fs::remove_all(folder);
}

TEST(TableCacheFile, GarbledFileNamesIt)
{
    fs::path file = case_file("not_a_table.table");
    EXPECT_EQ(table_error(file), file.string() + ": not a windowfit table");
}

TEST(TableCacheFile, MissingFileNamesIt)
{
    EXPECT_EQ(table_error("/nonexistent/abc.table"), "/nonexistent/abc.table: cannot open the table");
}

TEST(TableCacheFile, ShortOrLongFileNamesIt)
{
    fs::path folder = scratch_folder("table_short");
    fs::path file = folder / "table.table";
    device::write_table(small_table(), file);
    std::string bytes = file_bytes(file);

    // three overlap arrays of thirteen, after two junction arrays of nine,
    // close the file, gate-body overlap last
    std::vector<std::pair<std::string, size_t>> closing{{"gate-body overlap charge", 13},
                                                        {"gate-drain overlap charge", 13},
                                                        {"gate-source overlap charge", 13},
                                                        {"source junction charge", 9},
                                                        {"drain junction charge", 9}};
    size_t after = 0;
    for (const auto& [name, floats] : closing) {
        put_bytes(file, bytes.substr(0, bytes.size() - after - 1));
        EXPECT_EQ(table_error(file), file.string() + ": the file ends inside the " + name);
        put_bytes(file, bytes.substr(0, bytes.size() - after - floats * sizeof(float) + 1));
        EXPECT_EQ(table_error(file), file.string() + ": the file ends inside the " + name);
        after += floats * sizeof(float);
    }
    put_bytes(file, bytes.substr(0, bytes.size() - after - 1));
    EXPECT_EQ(table_error(file), file.string() + ": the file ends inside the body charge");
    put_bytes(file, bytes.substr(0, 30));
    EXPECT_EQ(table_error(file), file.string() + ": the file ends inside the format");
    put_bytes(file, bytes + "x");
    EXPECT_EQ(table_error(file), file.string() + ": 1 bytes follow the table");
    fs::remove_all(folder);
}

TEST(TableCacheFile, OtherFormatOrBadValueNamesIt)
{
    fs::path folder = scratch_folder("table_format");
    fs::path file = folder / "table.table";
    device::write_table(small_table(), file);
    std::string bytes = file_bytes(file);

    std::string format = device::table_format;
    std::string other = bytes;
    other[other.find(format) + format.size() - 1] = '9';
    put_bytes(file, other);
    EXPECT_EQ(table_error(file), file.string() + ": table format '" + format.substr(0, format.size() - 1) +
                                     "9', this build reads '" + format + "'");

    // the last float of the file is the last gate-body overlap charge; the
    // gate-source overlap starts and the source junction charge ends three
    // overlap arrays of thirteen from the end
    float not_a_number = std::numeric_limits<float>::quiet_NaN();
    for (auto [floats_from_end, name] : {std::pair{size_t(1), "gate-body overlap charge"},
                                         std::pair{size_t(3 * 13), "gate-source overlap charge"},
                                         std::pair{size_t(1 + 3 * 13), "source junction charge"}}) {
        std::string broken = bytes;
        broken.replace(broken.size() - floats_from_end * sizeof(float), sizeof(float),
                       reinterpret_cast<const char*>(&not_a_number), sizeof(float));
        put_bytes(file, broken);
        EXPECT_EQ(table_error(file), file.string() + ": " + name + " holds a value that is not finite");
    }
    fs::remove_all(folder);
}

// ngspice replaced by a stand-in from tests/cases/device, first on PATH
class StandInNgspice {
public:
    explicit StandInNgspice(const std::string& script)
        : folder_(scratch_folder("stand_in_" + script)),
          path_("PATH", (folder_.string() + ":" + std::getenv("PATH")).c_str())
    {
        fs::copy_file(case_file(script), folder_ / "ngspice");
        fs::permissions(folder_ / "ngspice", fs::perms::owner_all);
    }

    ~StandInNgspice()
    {
        fs::remove_all(folder_);
    }

private:
    fs::path folder_;
    Environment path_;
};

struct FailedSweep {
    std::string message;
    fs::path cache;
    fs::path run;
};

FailedSweep failed_sweep(const std::string& script)
{
    StandInNgspice stand_in(script);
    FailedSweep failure;
    fs::path folder = scratch_folder("failed_" + script);
    failure.cache = folder / "cache";
    failure.run = folder / "run";
    try {
        device::tables_for({nfet}, sky130(), typical(), failure.cache, failure.run);
        failure.message = "the sweep passed";
    } catch (const std::runtime_error& error) {
        failure.message = error.what();
    }
    return failure;
}

bool nothing_stored(const fs::path& cache)
{
    return !fs::exists(cache) || fs::is_empty(cache);
}

TEST(TableCacheSweep, RunFolderTakesTheKeyedSpiceInit)
{
    FailedSweep failure = failed_sweep("failing_ngspice");
    ASSERT_TRUE(fs::exists(failure.run / ".spiceinit")) << failure.message;
    EXPECT_EQ(file_bytes(failure.run / ".spiceinit"), ngspice::spice_init);
    fs::remove_all(failure.cache.parent_path());
}

TEST(TableCacheSweep, NonZeroExitStoresNothingAndNamesTheLog)
{
    FailedSweep failure = failed_sweep("failing_ngspice");
    EXPECT_TRUE(contains(failure.message, (failure.run / "ngspice.log").string() + ": ngspice exited with status 3"));
    EXPECT_TRUE(contains(failure.message, "stand-in ngspice: the sweep is refused"));
    EXPECT_TRUE(nothing_stored(failure.cache));
    fs::remove_all(failure.cache.parent_path());
}

TEST(TableCacheSweep, ErrorLineStoresNothingAndNamesTheLogLine)
{
    FailedSweep failure = failed_sweep("error_line_ngspice");
    EXPECT_EQ(failure.message, (failure.run / "ngspice.log").string() +
                                   ":2: Error: no such vector @m.x1.msky130_fd_pr__nfet_01v8[qg]");
    EXPECT_TRUE(nothing_stored(failure.cache));
    fs::remove_all(failure.cache.parent_path());
}

TEST(TableCacheSweep, MissingVectorMidLineStoresNothingAndNamesTheLogLine)
{
    FailedSweep failure = failed_sweep("missing_vector_ngspice");
    EXPECT_TRUE(contains(failure.message, (failure.run / "ngspice.log").string() + ":2:")) << failure.message;
    EXPECT_TRUE(contains(failure.message, "is not available or has zero length"));
    EXPECT_TRUE(nothing_stored(failure.cache));
    fs::remove_all(failure.cache.parent_path());
}

TEST(TableCacheSweep, TruncatedRawStoresNothingAndNamesRawAndLog)
{
    FailedSweep failure = failed_sweep("truncating_ngspice");
    EXPECT_EQ(failure.message, (failure.run / "sweep.raw").string() +
                                   ": plot 1 ends at point 5; the raw file is short (ngspice log " +
                                   (failure.run / "ngspice.log").string() + ")");
    EXPECT_TRUE(nothing_stored(failure.cache));
    fs::remove_all(failure.cache.parent_path());
}

TEST(TableCacheSweep, MissingNgspiceIsAnError)
{
    Environment path("PATH", "/nonexistent");
    fs::path folder = scratch_folder("no_ngspice");
    try {
        device::tables_for({nfet}, sky130(), typical(), folder / "cache", folder / "run");
        ADD_FAILURE() << "tables without ngspice";
    } catch (const std::runtime_error& error) {
        EXPECT_EQ(std::string(error.what()), "ngspice is not on PATH");
    }
    try {
        ngspice::run_batch("title\n.end\n", folder / "run");
        ADD_FAILURE() << "a run without ngspice";
    } catch (const std::runtime_error& error) {
        EXPECT_EQ(std::string(error.what()), (folder / "run" / "ngspice.log").string() + ": ngspice is not on PATH");
    }
    EXPECT_TRUE(nothing_stored(folder / "cache"));
    fs::remove_all(folder);
}

TEST(TableCacheSweep, NoTransistorsNeedNoNgspice)
{
    Environment path("PATH", "/nonexistent");
    device::TableSet set = device::tables_for({}, sky130(), typical(), "/nonexistent/cache", "/nonexistent/run");
    EXPECT_TRUE(set.tables.empty());
    EXPECT_EQ(set.loaded + set.swept, 0);
}

// the cache file tables_for looks for at the typical corner, keyed with the
// ngspice first on PATH
fs::path cached_file(const fs::path& cache, const mna::Transistor& geometry, const SweepGrid& grid = {})
{
    device::TableKey key(device::table_format, device::ngspice_version() + "\n" + ngspice::spice_init);
    for (const auto& path : kit::model_files(sky130(), "tt"))
        key.add_model_file(path, file_bytes(path));
    return device::table_file(cache, key.key(device::sweep_deck(sky130(), typical(), {geometry}, grid)));
}

// a table of geometry on the axes a sweep at the typical corner would give
Table grid_table(const mna::Transistor& geometry, const device::SweepAxes& axes)
{
    Table table;
    table.geometry = geometry.geometry();
    table.polarity = geometry.polarity;
    table.vbs = geometry.polarity == 1 ? axes.n_body : axes.p_body;
    table.vgs = axes.gate;
    table.vds = axes.drain;
    table.junction = geometry.polarity == 1 ? axes.n_junction : axes.p_junction;
    table.overlap = axes.overlap;
    for (auto& values : table.values)
        values.assign(static_cast<size_t>(table.vbs.count) * table.vgs.count * table.vds.count, 1e-6f);
    table.drain_junction_charge.assign(table.junction.count, 0.0f);
    table.source_junction_charge.assign(table.junction.count, 0.0f);
    for (auto member : {&Table::gate_source_overlap, &Table::gate_drain_overlap, &Table::gate_body_overlap})
        (table.*member).assign(table.overlap.count, 0.0f);
    return table;
}

TEST(TableCacheSweep, CachedFileOfAnotherGeometryIsAnError)
{
    StandInNgspice stand_in("failing_ngspice");
    fs::path folder = scratch_folder("wrong_geometry");
    fs::path file = cached_file(folder, nfet);
    device::write_table(small_table(), file);

    try {
        device::tables_for({nfet}, sky130(), typical(), folder, folder / "run");
        ADD_FAILURE() << "a table of another geometry was taken";
    } catch (const std::runtime_error& error) {
        EXPECT_EQ(std::string(error.what()),
                  file.string() + ": holds sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1, not " + nfet.geometry());
    }
    EXPECT_FALSE(fs::exists(folder / "run"));
    fs::remove_all(folder);
}

TEST(TableCacheSweep, CachedFileMustHoldTheOverlapAxisOfItsKey)
{
    StandInNgspice stand_in("failing_ngspice");
    fs::path folder = scratch_folder("overlap_axis_cache");
    const SweepGrid coarse{0.5, 0.5, 0.5, 0.5};
    device::SweepAxes axes = device::sweep_axes(typical().supply, coarse);
    fs::path file = cached_file(folder, nfet, coarse);

    // the stand-in refuses any sweep, so a table that loads was read from the cache
    device::write_table(grid_table(nfet, axes), file);
    device::TableSet set = device::tables_for({nfet}, sky130(), typical(), folder, folder / "run", coarse);
    EXPECT_EQ(set.loaded, 1);
    EXPECT_EQ(set.swept, 0);
    ASSERT_EQ(set.tables.count(nfet.geometry()), 1u);
    EXPECT_EQ(set.tables.at(nfet.geometry()).overlap.count, axes.overlap.count);
    EXPECT_FALSE(fs::exists(folder / "run"));

    const device::Axis& overlap = axes.overlap;
    std::vector<std::pair<std::string, device::Axis>> wrong{
        {"the junction axis", axes.n_junction},
        {"one point short", {overlap.start, overlap.step, overlap.count - 1}},
        {"one point long", {overlap.start, overlap.step, overlap.count + 1}},
        {"one step higher", {overlap.start + overlap.step, overlap.step, overlap.count}},
        {"one step lower", {overlap.start - overlap.step, overlap.step, overlap.count}},
        {"half the step", {overlap.start, overlap.step / 2, 2 * overlap.count - 1}}};
    for (const auto& [name, axis] : wrong) {
        Table table = grid_table(nfet, axes);
        table.overlap = axis;
        for (auto member : {&Table::gate_source_overlap, &Table::gate_drain_overlap, &Table::gate_body_overlap})
            (table.*member).assign(axis.count, 0.0f);
        device::write_table(table, file);
        try {
            device::tables_for({nfet}, sky130(), typical(), folder, folder / "run", coarse);
            ADD_FAILURE() << "an overlap axis of " << name << " was taken";
        } catch (const std::runtime_error& error) {
            EXPECT_EQ(std::string(error.what()), file.string() + ": axes differ from the sweep grid of its key")
                << name;
        }
    }
    EXPECT_FALSE(fs::exists(folder / "run"));
    fs::remove_all(folder);
}

}
}
