#include "device/cache.h"

#include "ngspice/batch.h"

#include <unistd.h>

#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace windowfit::device {

// the sweep options, the charge turning and the junction integration shape
// a table as much as its file layout does, so any change to them changes this
const char* const table_format = "windowfit device table 3";

namespace {

const char magic[16] = {'w', 'i', 'n', 'd', 'o', 'w', 'f', 'i', 't', '-', 't', 'a', 'b', 'l', 'e', '\n'};
constexpr std::uint32_t longest_text = 1 << 16;
constexpr std::int32_t longest_axis = 1 << 20;
constexpr std::size_t largest_table = std::size_t(1) << 28;

std::string environment(const char* name)
{
    const char* value = std::getenv(name);
    return value ? value : "";
}

void hash_field(Sha256& hash, const std::string& label, const std::string& text)
{
    hash.update(label + " " + std::to_string(text.size()) + "\n");
    hash.update(text);
}

std::string read_whole(const std::filesystem::path& file)
{
    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw std::runtime_error(file.string() + ": cannot open");
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad())
        throw std::runtime_error(file.string() + ": read failed");
    return text.str();
}

class Writer {
public:
    template <typename Value>
    void put(const Value& value)
    {
        bytes_.append(reinterpret_cast<const char*>(&value), sizeof value);
    }

    void text(const std::string& text)
    {
        put(static_cast<std::uint32_t>(text.size()));
        bytes_ += text;
    }

    void axis(const Axis& axis)
    {
        put(axis.start);
        put(axis.step);
        put(static_cast<std::int32_t>(axis.count));
    }

    void floats(const std::vector<float>& values)
    {
        bytes_.append(reinterpret_cast<const char*>(values.data()), values.size() * sizeof(float));
    }

    const std::string& bytes() const { return bytes_; }

private:
    std::string bytes_;
};

class Reader {
public:
    Reader(const std::filesystem::path& file, std::string bytes) : file_(file), bytes_(std::move(bytes)) {}

    [[noreturn]] void fail(const std::string& message) const
    {
        throw std::runtime_error(file_.string() + ": " + message);
    }

    template <typename Value>
    Value get(const char* what)
    {
        Value value;
        take(&value, sizeof value, what);
        return value;
    }

    std::string text(const char* what)
    {
        auto size = get<std::uint32_t>(what);
        if (size > longest_text)
            fail(std::string(what) + " is " + std::to_string(size) + " bytes long");
        std::string text(size, '\0');
        take(text.data(), size, what);
        return text;
    }

    Axis axis(const char* what)
    {
        Axis axis;
        axis.start = get<double>(what);
        axis.step = get<double>(what);
        axis.count = get<std::int32_t>(what);
        if (!std::isfinite(axis.start) || !(axis.step > 0) || !std::isfinite(axis.step) || axis.count < 1 ||
            axis.count > longest_axis)
            fail(std::string("the ") + what + " axis is not a grid");
        return axis;
    }

    std::vector<float> floats(std::size_t count, const char* what)
    {
        std::vector<float> values(count);
        take(values.data(), count * sizeof(float), what);
        for (float value : values)
            if (!std::isfinite(value))
                fail(std::string(what) + " holds a value that is not finite");
        return values;
    }

    void finish() const
    {
        if (at_ != bytes_.size())
            fail(std::to_string(bytes_.size() - at_) + " bytes follow the table");
    }

private:
    void take(void* target, std::size_t size, const char* what)
    {
        if (bytes_.size() - at_ < size)
            fail(std::string("the file ends inside the ") + what);
        std::memcpy(target, bytes_.data() + at_, size);
        at_ += size;
    }

    std::filesystem::path file_;
    std::string bytes_;
    std::size_t at_ = 0;
};

const char* const quantity_names[quantity_count] = {"drain current", "gate current", "body current",
                                                    "gate charge",   "drain charge", "body charge"};

bool same_axis(const Axis& first, const Axis& second)
{
    return first.count == second.count && std::abs(first.start - second.start) < 1e-9 &&
           std::abs(first.step - second.step) < 1e-12;
}

}

std::filesystem::path cache_folder()
{
    std::string own = environment("WINDOWFIT_CACHE");
    if (!own.empty())
        return own;
    std::string shared = environment("XDG_CACHE_HOME");
    if (!shared.empty())
        return std::filesystem::path(shared) / "windowfit";
    std::string home = environment("HOME");
    if (!home.empty())
        return std::filesystem::path(home) / ".cache" / "windowfit";
    throw std::runtime_error("no cache folder: set WINDOWFIT_CACHE, XDG_CACHE_HOME or HOME");
}

TableKey::TableKey(const std::string& format_version, const std::string& ngspice_version)
{
    hash_field(prefix_, "format", format_version);
    hash_field(prefix_, "ngspice", ngspice_version);
}

void TableKey::add_model_file(const std::filesystem::path& path, const std::string& contents)
{
    hash_field(prefix_, "path", path.string());
    hash_field(prefix_, "contents", contents);
}

std::string TableKey::key(const std::string& deck) const
{
    Sha256 hash = prefix_;
    hash_field(hash, "deck", deck);
    return hash.hex_digest();
}

std::string table_key(const std::string& format_version, const std::string& ngspice_version,
                      const std::vector<ModelFile>& model_files, const std::string& deck)
{
    TableKey key(format_version, ngspice_version);
    for (const auto& file : model_files)
        key.add_model_file(file.path, file.contents);
    return key.key(deck);
}

std::filesystem::path table_file(const std::filesystem::path& cache, const std::string& key)
{
    return cache / (key + ".table");
}

void write_table(const Table& table, const std::filesystem::path& file)
{
    std::size_t bias_size = static_cast<std::size_t>(table.vbs.count) * table.vgs.count * table.vds.count;
    for (const auto& values : table.values)
        if (values.size() != bias_size)
            throw std::invalid_argument(table.geometry + ": bias values do not fill the axes");
    if (table.drain_junction_charge.size() != static_cast<std::size_t>(table.junction.count) ||
        table.source_junction_charge.size() != static_cast<std::size_t>(table.junction.count))
        throw std::invalid_argument(table.geometry + ": junction values do not fill their axis");
    if (table.gate_source_overlap.size() != static_cast<std::size_t>(table.overlap.count) ||
        table.gate_drain_overlap.size() != static_cast<std::size_t>(table.overlap.count) ||
        table.gate_body_overlap.size() != static_cast<std::size_t>(table.overlap.count))
        throw std::invalid_argument(table.geometry + ": overlap values do not fill their axis");

    Writer out;
    out.put(magic);
    out.text(table_format);
    out.text(table.geometry);
    out.put(static_cast<std::int32_t>(table.polarity));
    out.axis(table.vbs);
    out.axis(table.vgs);
    out.axis(table.vds);
    out.axis(table.junction);
    out.axis(table.overlap);
    for (const auto& values : table.values)
        out.floats(values);
    out.floats(table.drain_junction_charge);
    out.floats(table.source_junction_charge);
    out.floats(table.gate_source_overlap);
    out.floats(table.gate_drain_overlap);
    out.floats(table.gate_body_overlap);

    std::filesystem::path temporary = file;
    temporary += ".partial-" + std::to_string(getpid());
    {
        std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
        stream.write(out.bytes().data(), static_cast<std::streamsize>(out.bytes().size()));
        stream.close();
        if (!stream) {
            std::filesystem::remove(temporary);
            throw std::runtime_error(temporary.string() + ": cannot write the table");
        }
    }
    std::error_code error;
    std::filesystem::rename(temporary, file, error);
    if (error) {
        std::filesystem::remove(temporary);
        throw std::runtime_error(file.string() + ": cannot store the table: " + error.message());
    }
}

Table read_table(const std::filesystem::path& file)
{
    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw std::runtime_error(file.string() + ": cannot open the table");
    std::ostringstream bytes;
    bytes << in.rdbuf();
    Reader reader(file, bytes.str());

    char found[sizeof magic];
    for (char& letter : found)
        letter = reader.get<char>("magic");
    if (std::memcmp(found, magic, sizeof magic) != 0)
        reader.fail("not a windowfit table");
    std::string format = reader.text("format");
    if (format != table_format)
        reader.fail("table format '" + format + "', this build reads '" + table_format + "'");

    Table table;
    table.geometry = reader.text("geometry");
    table.polarity = reader.get<std::int32_t>("polarity");
    if (table.polarity != 1 && table.polarity != -1)
        reader.fail("polarity " + std::to_string(table.polarity));
    table.vbs = reader.axis("vbs");
    table.vgs = reader.axis("vgs");
    table.vds = reader.axis("vds");
    table.junction = reader.axis("junction");
    table.overlap = reader.axis("overlap");

    std::size_t bias_size = static_cast<std::size_t>(table.vbs.count) * table.vgs.count * table.vds.count;
    if (bias_size > largest_table)
        reader.fail("bias axes of " + std::to_string(bias_size) + " points");
    for (int quantity = 0; quantity < quantity_count; ++quantity)
        table.values[quantity] = reader.floats(bias_size, quantity_names[quantity]);
    table.drain_junction_charge = reader.floats(table.junction.count, "drain junction charge");
    table.source_junction_charge = reader.floats(table.junction.count, "source junction charge");
    table.gate_source_overlap = reader.floats(table.overlap.count, "gate-source overlap charge");
    table.gate_drain_overlap = reader.floats(table.overlap.count, "gate-drain overlap charge");
    table.gate_body_overlap = reader.floats(table.overlap.count, "gate-body overlap charge");
    reader.finish();
    return table;
}

TableSet tables_for(const std::vector<mna::Transistor>& transistors, const kit::Pdk& pdk, const kit::Corner& corner,
                    const std::filesystem::path& cache, const std::filesystem::path& run_folder, const SweepGrid& grid)
{
    std::vector<mna::Transistor> distinct;
    std::set<std::string> seen;
    for (const auto& transistor : transistors)
        if (seen.insert(transistor.geometry()).second)
            distinct.push_back(transistor);

    TableSet set;
    if (distinct.empty())
        return set;

    TableKey keys(table_format, ngspice_version() + "\n" + ngspice::spice_init);
    for (const auto& path : kit::model_files(pdk, corner.section))
        keys.add_model_file(path, read_whole(path));
    std::filesystem::create_directories(cache);
    SweepAxes axes = sweep_axes(corner.supply, grid);

    std::vector<mna::Transistor> missing;
    std::vector<std::filesystem::path> missing_files;
    for (const auto& geometry : distinct) {
        std::filesystem::path file = table_file(cache, keys.key(sweep_deck(pdk, corner, {geometry}, grid)));
        if (!std::filesystem::exists(file)) {
            missing.push_back(geometry);
            missing_files.push_back(file);
            continue;
        }

        Table table = read_table(file);
        bool n_channel = geometry.polarity == 1;
        if (table.geometry != geometry.geometry() || table.polarity != geometry.polarity)
            throw std::runtime_error(file.string() + ": holds " + table.geometry + ", not " + geometry.geometry());
        const Axis& body = n_channel ? axes.n_body : axes.p_body;
        const Axis& junction = n_channel ? axes.n_junction : axes.p_junction;
        if (!same_axis(table.vbs, body) || !same_axis(table.vgs, axes.gate) || !same_axis(table.vds, axes.drain) ||
            !same_axis(table.junction, junction) || !same_axis(table.overlap, axes.overlap))
            throw std::runtime_error(file.string() + ": axes differ from the sweep grid of its key");
        set.tables.emplace(table.geometry, std::move(table));
        ++set.loaded;
    }

    if (missing.empty())
        return set;
    std::vector<Table> tables = run_sweep(pdk, corner, missing, run_folder, grid);
    for (std::size_t i = 0; i < tables.size(); ++i) {
        write_table(tables[i], missing_files[i]);
        set.tables.emplace(tables[i].geometry, std::move(tables[i]));
        ++set.swept;
    }
    return set;
}

}
