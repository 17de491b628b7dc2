#pragma once

#include <boost/program_options.hpp>

#include <cstdio>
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

}
