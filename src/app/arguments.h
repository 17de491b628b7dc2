#pragma once

#include "mna/circuit.h"

#include <boost/program_options.hpp>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace windowfit::app {

inline boost::program_options::variables_map parse(
    const std::vector<std::string>& arguments, const boost::program_options::options_description& options,
    const boost::program_options::positional_options_description& positional)
{
    boost::program_options::variables_map values;
    boost::program_options::store(
        boost::program_options::command_line_parser(arguments).options(options).positional(positional).run(), values);
    boost::program_options::notify(values);
    return values;
}

// a bench figure as "name = number" prints it
inline std::string figure(double value, int digits = 3)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

// the .sp decks of a bench folder in name order; a missing or empty folder
// is an error naming it
inline std::vector<std::filesystem::path> decks_in(const std::filesystem::path& folder)
{
    if (!std::filesystem::is_directory(folder))
        throw mna::InputError({folder.string(), 0}, "no such folder of decks");
    std::vector<std::filesystem::path> decks;
    for (const auto& entry : std::filesystem::directory_iterator(folder))
        if (entry.path().extension() == ".sp")
            decks.push_back(entry.path());
    std::sort(decks.begin(), decks.end());
    if (decks.empty())
        throw mna::InputError({folder.string(), 0}, "no .sp deck in the folder");
    return decks;
}

// the whole text of a deck; one that cannot be opened is an error naming it
inline std::string deck_text(const std::filesystem::path& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw mna::InputError({path.string(), 0}, "cannot open deck");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// a file of windowfit's source tree, such as decks/path.sp, found from the
// folder of the running binary
std::filesystem::path source_file(const std::string& relative);

}
