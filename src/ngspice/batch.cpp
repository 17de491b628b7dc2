#include "ngspice/batch.h"

#include "mna/topology.h"
#include "spice/deck.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace windowfit::ngspice {

namespace {

void write_file(const std::filesystem::path& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path.string());
}

std::string tail(const std::filesystem::path& path, size_t lines)
{
    std::ifstream in(path);
    std::vector<std::string> kept;
    for (std::string line; std::getline(in, line);) {
        kept.push_back(line);
        if (kept.size() > lines)
            kept.erase(kept.begin());
    }
    std::string text;
    for (const auto& line : kept)
        text += "  " + line + "\n";
    return text;
}

int run_ngspice(const std::filesystem::path& folder)
{
    pid_t child = fork();
    if (child < 0)
        throw std::runtime_error("cannot start ngspice: fork failed");
    if (child == 0) {
        if (chdir(folder.c_str()) != 0)
            _exit(126);
        int log = open("ngspice.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (log < 0)
            _exit(126);
        dup2(log, STDOUT_FILENO);
        dup2(log, STDERR_FILENO);
        setenv("OMP_NUM_THREADS", "1", 1);
        execlp("ngspice", "ngspice", "-b", "deck.sp", static_cast<char*>(nullptr));
        _exit(127);
    }
    int status = 0;
    if (waitpid(child, &status, 0) < 0)
        throw std::runtime_error("lost the ngspice process");
    if (WIFSIGNALED(status))
        return 128 + WTERMSIG(status);
    return WEXITSTATUS(status);
}

void require_clean(const mna::Circuit& circuit)
{
    auto findings = mna::check_topology(circuit);
    if (!findings.empty())
        throw mna::TopologyError(std::move(findings));
}

}

// one thread, and the compatibility mode the kit's ngspice set-up and signoff
// choose, because it changes how some instance parameters reach the models
const char* const spice_init = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";

namespace {

// deck.sp in a fresh folder, run to the end; a failed start or exit is an error
void run_in_folder(const std::string& deck_text, const std::filesystem::path& run_folder)
{
    std::filesystem::remove_all(run_folder);
    std::filesystem::create_directories(run_folder);
    write_file(run_folder / ".spiceinit", spice_init);
    write_file(run_folder / "deck.sp", deck_text);

    int status = run_ngspice(run_folder);
    if (status == 127)
        throw std::runtime_error("ngspice is not on PATH");
    if (status != 0)
        throw std::runtime_error("ngspice exited with status " + std::to_string(status) + " in " +
                                 run_folder.string() + ":\n" + tail(run_folder / "ngspice.log", 12));
}

std::string lowercase(std::string text)
{
    for (char& letter : text)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

}

OperatingPoint run_operating_point(const mna::Circuit& circuit, const std::filesystem::path& run_folder)
{
    require_clean(circuit);
    run_in_folder(spice::write_deck(circuit, ".control\nset filetype=ascii\nop\nwrite op.raw\nquit\n.endc\n"), run_folder);
    std::filesystem::path log = run_folder / "ngspice.log";
    if (!std::filesystem::exists(run_folder / "op.raw"))
        throw std::runtime_error("ngspice wrote no operating point in " + run_folder.string() + ":\n" + tail(log, 12));
    return read_ascii_raw(run_folder / "op.raw");
}

std::filesystem::path run_batch(const std::string& deck_text, const std::filesystem::path& run_folder)
{
    std::filesystem::remove_all(run_folder);
    std::filesystem::create_directories(run_folder);
    write_file(run_folder / ".spiceinit", spice_init);
    write_file(run_folder / "deck.sp", deck_text);

    std::filesystem::path log = run_folder / "ngspice.log";
    int status = run_ngspice(run_folder);
    if (status == 127)
        throw std::runtime_error(log.string() + ": ngspice is not on PATH");
    if (status != 0)
        throw std::runtime_error(log.string() + ": ngspice exited with status " + std::to_string(status) + ":\n" +
                                 tail(log, 12));

    // ngspice exits with status 0 after most failures, its messages in the log
    std::ifstream in(log);
    if (!in)
        throw std::runtime_error(log.string() + ": cannot read the log");
    int line_number = 0;
    for (std::string line; std::getline(in, line);) {
        ++line_number;
        std::string text = lowercase(line);
        for (const char* sign : {"error", "fatal", "abort", "no such", "not available"})
            if (text.find(sign) != std::string::npos)
                throw std::runtime_error(log.string() + ":" + std::to_string(line_number) + ": " + line);
    }
    return log;
}

OperatingPoint read_ascii_raw(const std::filesystem::path& raw_file)
{
    std::ifstream in(raw_file);
    if (!in)
        throw std::runtime_error("cannot read " + raw_file.string());

    std::vector<std::string> names;
    OperatingPoint point;
    int variables = -1;
    bool operating_point = false;
    int line_number = 0;
    auto fail = [&](const std::string& message) {
        throw std::runtime_error(raw_file.string() + ":" + std::to_string(line_number) + ": " + message);
    };

    std::string line;
    enum class Part { header, variables, values } part = Part::header;
    size_t value_index = 0;
    while (std::getline(in, line)) {
        ++line_number;
        if (part == Part::header) {
            if (line.rfind("Plotname:", 0) == 0) {
                if (line.find("Operating Point") == std::string::npos)
                    fail("the plot is not an operating point: " + line);
                operating_point = true;
            } else if (line.rfind("Flags:", 0) == 0 && line.find("real") == std::string::npos)
                fail("the values are not real: " + line);
            else if (line.rfind("No. Variables:", 0) == 0)
                variables = std::stoi(line.substr(14));
            else if (line.rfind("No. Points:", 0) == 0 && std::stoi(line.substr(11)) != 1)
                fail("an operating point has one point");
            else if (line.rfind("Variables:", 0) == 0)
                part = Part::variables;
            else if (line.rfind("Binary:", 0) == 0)
                fail("binary raw file; the deck asks for ascii");
            continue;
        }
        if (part == Part::variables) {
            if (line.rfind("Values:", 0) == 0) {
                part = Part::values;
                continue;
            }
            std::istringstream fields(line);
            int index = 0;
            std::string name;
            if (!(fields >> index >> name) || index != static_cast<int>(names.size()))
                fail("unreadable variable line");
            if (std::find(names.begin(), names.end(), name) != names.end())
                fail("variable " + name + " appears twice");
            names.push_back(name);
            continue;
        }

        std::istringstream fields(line);
        std::string first;
        if (!(fields >> first))
            continue;
        std::string value_text = first;
        if (value_index == 0 && !(fields >> value_text))
            fail("unreadable value line");
        if (value_index >= names.size())
            fail("more values than variables");
        char* end = nullptr;
        double value = std::strtod(value_text.c_str(), &end);
        if (end == value_text.c_str() || *end != '\0')
            fail("unreadable value " + value_text);
        point.values[names[value_index++]] = value;
    }

    if (!operating_point || variables < 0 || static_cast<int>(names.size()) != variables || value_index != names.size())
        throw std::runtime_error(raw_file.string() + ": incomplete raw file");
    return point;
}

std::string insert_before_end(const std::string& deck_text, const std::string& lines)
{
    size_t start = 0;
    while (start < deck_text.size()) {
        size_t end = deck_text.find('\n', start);
        if (end == std::string::npos)
            end = deck_text.size();
        // the card is its first word, so a comment may follow it, as the reader allows
        std::istringstream line(lowercase(deck_text.substr(start, end - start)));
        std::string card;
        if (start > 0 && line >> card && card == ".end")
            return deck_text.substr(0, start) + lines + deck_text.substr(start);
        start = end + 1;
    }
    std::string text = deck_text;
    if (!text.empty() && text.back() != '\n')
        text += "\n";
    return text + lines;
}

std::map<std::string, double> run_measurements(const spice::Deck& deck, const std::string& deck_text,
                                               const std::filesystem::path& run_folder)
{
    require_clean(deck.circuit);
    std::vector<std::string> names;
    for (const auto& measurement : deck.measurements)
        names.push_back(measurement.name);
    if (names.empty())
        throw std::runtime_error(deck.file + ": the deck has no .meas card to compare");
    run_in_folder(deck_text, run_folder);
    return read_measurements(run_folder / "ngspice.log", names);
}

std::map<std::string, double> read_measurements(const std::filesystem::path& log, const std::vector<std::string>& names)
{
    std::ifstream in(log);
    if (!in)
        throw std::runtime_error("cannot read " + log.string());

    std::map<std::string, double> values;
    int line_number = 0;
    auto fail = [&](const std::string& message) {
        throw std::runtime_error(log.string() + ":" + std::to_string(line_number) + ": " + message);
    };
    for (std::string line; std::getline(in, line);) {
        ++line_number;
        std::string text = lowercase(line);
        std::istringstream fields(text);
        std::string first, second, third;
        fields >> first >> second >> third;
        if (text.find("failed!") != std::string::npos && (first == ".meas" || first == ".measure"))
            fail("ngspice could not measure " + third);

        // a name of 20 characters or more runs into its '='
        size_t equals = text.find('=');
        if (equals == std::string::npos)
            continue;
        std::istringstream before(text.substr(0, equals));
        std::istringstream after(text.substr(equals + 1));
        std::string name, extra, number;
        before >> name;
        if (before >> extra || std::find(names.begin(), names.end(), name) == names.end())
            continue;
        after >> number;
        char* end = nullptr;
        double value = std::strtod(number.c_str(), &end);
        if (number.empty() || *end != '\0' || !std::isfinite(value))
            fail("unreadable value of " + name + ": " + number);
        if (!values.emplace(name, value).second)
            fail(name + " printed twice");
    }
    for (const auto& name : names)
        if (values.find(name) == values.end())
            throw std::runtime_error(log.string() + ": ngspice printed no value for " + name);
    return values;
}

}
