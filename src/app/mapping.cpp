#include "app/mapping.h"

#include "app/arguments.h"
#include "kit/corner.h"
#include "mna/circuit.h"

#include <boost/json.hpp>
#include <boost/program_options.hpp>

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace po = boost::program_options;
namespace fs = std::filesystem;

namespace windowfit::app {

namespace {

// a cell's function is the same at every corner, so one kit corner serves
const char* const kit_corner = "tt_025C_1v80";

// ABC refuses a library of fewer than three cell classes, and an inverter and
// a NAND are two. ABC's copy of the library gets this buffer of prohibitive
// area as the third class; the cell check fails any netlist that uses it.
const char* const filler_cell = "windowfit_abc_filler";

std::string filler_group()
{
    return std::string("    cell (") + filler_cell +
           ") {\n"
           "        area : 1000000;\n"
           "        pin (A) { direction : input; capacitance : 0.001; }\n"
           "        pin (Y) { direction : output; function : \"A\"; }\n"
           "    }\n\n";
}

struct LibertyCells {
    std::string text;
    std::size_t first_cell = 0;  // start of the line of the first cell group
    std::vector<std::string> names;
};

std::string read_text(const fs::path& path, const std::string& what)
{
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    if (!in)
        throw mna::InputError({path.string(), 0}, "cannot read the " + what);
    return text.str();
}

void write_text(const fs::path& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path.string());
}

int line_at(const std::string& text, std::size_t offset)
{
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(offset), '\n'));
}

// comments blanked in place, so that offsets and line numbers still hold
std::string without_comments(std::string text)
{
    std::size_t start = text.find("/*");
    while (start != std::string::npos) {
        std::size_t end = text.find("*/", start + 2);
        end = end == std::string::npos ? text.size() : end + 2;
        for (std::size_t index = start; index < end; ++index)
            if (text[index] != '\n')
                text[index] = ' ';
        start = text.find("/*", end);
    }
    return text;
}

LibertyCells read_liberty_cells(const std::string& file)
{
    if (!fs::is_regular_file(file))
        throw mna::InputError({file, 0}, "no such Liberty file");
    LibertyCells liberty;
    liberty.text = read_text(file, "Liberty file");
    std::string plain = without_comments(liberty.text);

    std::smatch library;
    if (!std::regex_search(plain, library, std::regex(R"(\blibrary\s*\([^)]*\)\s*\{)")))
        throw mna::InputError({file, 1}, "no library group");
    std::size_t body = static_cast<std::size_t>(library.position(0) + library.length(0));

    std::regex cell(R"re(\bcell\s*\(\s*"?([^"\s)]+)"?\s*\))re");
    for (std::sregex_iterator match(plain.begin() + static_cast<long>(body), plain.end(), cell), end; match != end;
         ++match) {
        if (liberty.names.empty())
            liberty.first_cell =
                std::max(body, plain.rfind('\n', body + static_cast<std::size_t>(match->position(0))) + 1);
        liberty.names.push_back((*match)[1]);
    }
    if (liberty.names.empty())
        throw mna::InputError({file, line_at(plain, body)}, "the library holds no cell");
    return liberty;
}

// the script's inputs go in the environment of yosys, so that no path is
// ever quoted for Tcl
int run_yosys(const fs::path& folder, const fs::path& script, const std::map<std::string, std::string>& inputs)
{
    std::string temporary = (folder / "tmp").string();
    pid_t child = fork();
    if (child < 0)
        throw std::runtime_error("cannot start yosys: fork failed");
    if (child == 0) {
        if (chdir(folder.c_str()) != 0)
            _exit(126);
        int log = open("yosys.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (log < 0)
            _exit(126);
        dup2(log, STDOUT_FILENO);
        dup2(log, STDERR_FILENO);
        // abc keeps its scratch folders and a Liberty cache under TMPDIR
        setenv("TMPDIR", temporary.c_str(), 1);
        for (const auto& [name, value] : inputs)
            setenv(name.c_str(), value.c_str(), 1);
        execlp("yosys", "yosys", "-Q", "-c", script.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }
    int status = 0;
    if (waitpid(child, &status, 0) < 0)
        throw std::runtime_error("lost the yosys process");
    if (WIFSIGNALED(status))
        return 128 + WTERMSIG(status);
    return WEXITSTATUS(status);
}

std::vector<std::string> read_lines(const fs::path& path)
{
    std::ifstream in(path);
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

std::string replaced(std::string text, const std::map<std::string, std::string>& names)
{
    for (const auto& [from, to] : names)
        for (std::size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
            text.replace(at, from.size(), to);
    return text;
}

// a step as yosys heads it, without the number and the description
std::string step_name(const std::string& header)
{
    std::size_t description = header.find(" (");
    return description == std::string::npos ? header : header.substr(0, description);
}

// the first ERROR line of the log and the step it fell in; an error that
// yosys places in a file comes back as an InputError at that file and line
[[noreturn]] void throw_yosys_failure(const fs::path& log, int status, const std::map<std::string, std::string>& names)
{
    std::vector<std::string> lines = read_lines(log);
    std::regex header(R"(^[0-9]+((\.[0-9]+)*)\. Executing (.*?)\.?$)");
    std::string step;
    std::string substep;
    std::size_t step_line = 0;
    std::size_t error = lines.size();
    for (std::size_t index = 0; index < lines.size(); ++index) {
        std::smatch match;
        if (std::regex_match(lines[index], match, header)) {
            if (match[1].length() == 0) {
                step = match[3];
                substep.clear();
            } else {
                substep = match[3];
            }
            step_line = index;
        }
        if (lines[index].find("ERROR:") != std::string::npos) {
            error = index;
            break;
        }
    }
    if (error == lines.size())
        throw std::runtime_error("yosys exited with status " + std::to_string(status) + " and no ERROR line in " +
                                 log.string());

    std::string text = replaced(lines[error], names);
    step = replaced(step, names);
    std::smatch match;
    if (std::regex_match(text, match, std::regex(R"(^(.+):([0-9]+): ERROR: (.*)$)")))
        throw mna::InputError({match[1], std::stoi(match[2])}, "yosys: " + std::string(match[3]));
    std::string message = text.substr(text.find("ERROR:") + 7);
    std::smatch frontend;
    if (std::regex_search(text, match, std::regex(R"(on line ([0-9]+))")) &&
        std::regex_match(step, frontend, std::regex(R"(^Liberty frontend: (.*)$)")))
        throw mna::InputError({frontend[1], std::stoi(match[1])}, "yosys: " + message);

    // the lines that the step printed just before its error, abc's reasons among them
    std::string tail;
    std::size_t shown = 0;
    for (std::size_t index = error; index > step_line + 1 && shown < 4; --index)
        if (!lines[index - 1].empty()) {
            tail = "  " + replaced(lines[index - 1], names) + "\n" + tail;
            ++shown;
        }
    std::string where = step.empty() ? "its first step" : step_name(step);
    if (!substep.empty())
        where += " at " + step_name(substep);
    throw std::runtime_error("yosys failed in " + where + ": " + message + "\n" + tail + "  (log " + log.string() + ")");
}

std::map<std::string, int> cell_types(const fs::path& netlist, const std::string& top)
{
    boost::json::value root;
    try {
        root = boost::json::parse(read_text(netlist, "mapped netlist"));
    } catch (const std::exception& error) {
        throw std::runtime_error(netlist.string() + ": " + error.what());
    }
    const boost::json::object* modules = nullptr;
    if (root.is_object() && root.as_object().contains("modules") && root.at("modules").is_object())
        modules = &root.at("modules").as_object();
    if (!modules || !modules->contains(top) || !modules->at(top).is_object() ||
        !modules->at(top).as_object().contains("cells"))
        throw std::runtime_error(netlist.string() + ": no module " + top + " with cells");

    std::map<std::string, int> counts;
    for (const auto& cell : modules->at(top).at("cells").as_object()) {
        const boost::json::object& fields = cell.value().as_object();
        if (!fields.contains("type") || !fields.at("type").is_string())
            throw std::runtime_error(netlist.string() + ": cell " + std::string(cell.key()) + " has no type");
        ++counts[std::string(fields.at("type").as_string())];
    }
    return counts;
}

struct Proof {
    int points = 0;
    int unproven = -1;
    std::vector<std::string> unproven_signals;
};

// equiv_status of each module: a count of $equiv cells, then a tally
std::map<std::string, Proof> read_equiv_status(const fs::path& file)
{
    if (!fs::is_regular_file(file))
        throw std::runtime_error("yosys wrote no " + file.string());
    std::regex found(R"(^Found ([0-9]+) \$equiv cells in (\S+):$)");
    std::regex tally(R"(^\s*Of those cells ([0-9]+) are proven and ([0-9]+) are unproven\.$)");
    std::regex unproven_line(R"(^\s*Unproven \$equiv \S+: \\?(\S+?)_gold( \[([0-9]+)\])?( |$))");

    std::map<std::string, Proof> proofs;
    std::string module;
    std::vector<std::string> lines = read_lines(file);
    for (std::size_t index = 0; index < lines.size(); ++index) {
        std::smatch match;
        if (std::regex_match(lines[index], match, found)) {
            module = match[2];
            proofs[module].points = std::stoi(match[1]);
        } else if (std::regex_match(lines[index], match, tally)) {
            if (module.empty())
                throw mna::InputError({file.string(), static_cast<int>(index + 1)}, "a tally before any module");
            Proof& proof = proofs[module];
            proof.unproven = std::stoi(match[2]);
            if (std::stoi(match[1]) + proof.unproven != proof.points)
                throw mna::InputError({file.string(), static_cast<int>(index + 1)},
                                      "proven and unproven do not add up to the count above");
        } else if (std::regex_search(lines[index], match, unproven_line) && !module.empty()) {
            std::string signal = match[1];
            if (match[3].matched)
                signal += "[" + std::string(match[3]) + "]";
            proofs[module].unproven_signals.push_back(signal);
        }
    }
    for (const auto& [name, proof] : proofs)
        if (proof.unproven < 0)
            throw mna::InputError({file.string(), 0}, "no tally for " + name);
    return proofs;
}

std::string joined(const std::vector<std::string>& items, std::size_t most)
{
    std::string text;
    for (std::size_t index = 0; index < items.size() && index < most; ++index)
        text += (index ? ", " : "") + items[index];
    if (items.size() > most)
        text += " and " + std::to_string(items.size() - most) + " more";
    return text;
}

}

int command_map(const std::vector<std::string>& arguments)
{
    po::options_description options("map");
    options.add_options()("liberty", po::value<std::string>()->required(), "cell library")(
        "design", po::value<std::string>()->required(), "Verilog design")(
        "top", po::value<std::string>()->required(), "top module")(
        "work", po::value<std::string>()->default_value("build/runs/map"), "run folders")(
        "script", po::value<std::string>()->default_value(source_file("yosys/map.tcl").string()), "Yosys Tcl script");
    po::positional_options_description positional;
    positional.add("liberty", 1).add("design", 1);
    auto values = parse(arguments, options, positional);

    std::string liberty_file = values["liberty"].as<std::string>();
    std::string design_file = values["design"].as<std::string>();
    std::string top = values["top"].as<std::string>();
    LibertyCells liberty = read_liberty_cells(liberty_file);
    if (!fs::is_regular_file(design_file))
        throw mna::InputError({design_file, 0}, "no such design file");
    fs::path script = fs::absolute(values["script"].as<std::string>());
    if (!fs::is_regular_file(script))
        throw mna::InputError({script.string(), 0}, "no such Yosys script");
    fs::path kit_liberty = kit::find_pdk().cell_liberty(kit_corner);
    if (!fs::is_regular_file(kit_liberty))
        throw mna::InputError({kit_liberty.string(), 0}, "no kit Liberty to compare cell functions with");

    // run folder
    fs::path folder =
        fs::absolute(fs::path(values["work"].as<std::string>()) / (fs::path(liberty_file).stem().string() + "_" + top));
    fs::remove_all(folder);
    fs::create_directories(folder / "tmp");
    write_text(folder / "abc_cells.lib",
               liberty.text.substr(0, liberty.first_cell) + filler_group() + liberty.text.substr(liberty.first_cell));
    fs::path liberty_path = fs::absolute(liberty_file);
    fs::path design_path = fs::absolute(design_file);
    std::string cells;
    for (const auto& cell : liberty.names)
        cells += (cells.empty() ? "" : " ") + cell;
    std::map<std::string, std::string> inputs{{"WINDOWFIT_MAP_LIBERTY", liberty_path.string()},
                                              {"WINDOWFIT_MAP_DESIGN", design_path.string()},
                                              {"WINDOWFIT_MAP_TOP", top},
                                              {"WINDOWFIT_MAP_CELLS", cells},
                                              {"WINDOWFIT_MAP_KIT_LIBERTY", kit_liberty.string()}};

    auto start = std::chrono::steady_clock::now();
    int status = run_yosys(folder, script, inputs);
    std::chrono::duration<double> spent = std::chrono::steady_clock::now() - start;
    if (status == 127)
        throw std::runtime_error("yosys is not on PATH");

    int failures = 0;
    auto fail = [&failures](const std::string& message) {
        std::cerr << "windowfit map: " << message << "\n";
        ++failures;
    };

    // mapped cells
    fs::path netlist = folder / "mapped.json";
    if (fs::exists(netlist)) {
        std::map<std::string, int> counts = cell_types(netlist, top);
        int total = 0;
        for (const auto& [type, count] : counts)
            total += count;
        std::cout << "mapped_cells = " << total << "\n";
        for (const auto& cell : liberty.names) {
            auto found = counts.find(cell);
            std::cout << "mapped_" << cell << " = " << (found == counts.end() ? 0 : found->second) << "\n";
        }
        int unmapped = 0;
        for (const auto& [type, count] : counts) {
            if (std::find(liberty.names.begin(), liberty.names.end(), type) != liberty.names.end())
                continue;
            unmapped += count;
            fail("unmapped cell type " + type + ": " + std::to_string(count) + (count == 1 ? " cell" : " cells") +
                 " of " + top + " not in " + liberty_file);
        }
        std::cout << "unmapped_cells = " << unmapped << "\n";
    }

    std::map<std::string, std::string> names{{liberty_path.string(), liberty_file}, {design_path.string(), design_file}};
    if (status != 0)
        throw_yosys_failure(folder / "yosys.log", status, names);
    if (!fs::exists(netlist))
        throw std::runtime_error("yosys wrote no mapped netlist in " + folder.string());

    // cell functions
    auto functions = read_equiv_status(folder / "cell_functions.txt");
    int unlike = 0;
    for (const auto& cell : liberty.names) {
        auto found = functions.find("compare_" + cell);
        if (found == functions.end() || found->second.points == 0)
            throw std::runtime_error("cell " + cell + ": no output compared with the kit's cell in " +
                                     (folder / "cell_functions.txt").string());
        if (found->second.unproven > 0) {
            ++unlike;
            fail("cell " + cell + ": the function in " + liberty_file + " differs from the kit's in " +
                 kit_liberty.string() + " at " + joined(found->second.unproven_signals, 4));
        }
    }
    std::cout << "cells_unlike_kit = " << unlike << "\n";

    // design equivalence
    auto equivalence = read_equiv_status(folder / "design_equivalence.txt");
    auto proof = equivalence.find("design_equiv");
    if (proof == equivalence.end() || proof->second.points == 0)
        throw std::runtime_error("no signal of " + design_file + " was matched in the mapped netlist, so nothing was proven (" +
                                 (folder / "design_equivalence.txt").string() + ")");
    std::cout << "equivalences = " << proof->second.points << "\n";
    std::cout << "unproven = " << proof->second.unproven << "\n";
    if (proof->second.unproven > 0)
        fail("the mapped netlist is not proven equivalent to " + design_file + " under the kit's cell functions: " +
             std::to_string(proof->second.unproven) + " of " + std::to_string(proof->second.points) +
             " equivalences unproven (" + joined(proof->second.unproven_signals, 4) + ")");

    std::cout << "yosys_seconds = " << figure(spent.count()) << "\n";
    return failures == 0 ? 0 : 1;
}

}
