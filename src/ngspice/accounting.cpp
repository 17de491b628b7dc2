#include "ngspice/accounting.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <stdexcept>
#include <string>

namespace windowfit::ngspice {

namespace {

double acct_seconds(const std::filesystem::path& log, const std::string& key)
{
    std::ifstream in(log);
    if (!in)
        throw std::runtime_error("cannot read " + log.string());

    double seconds = -1;
    int line_number = 0;
    int found_line = 0;
    for (std::string line; std::getline(in, line);) {
        ++line_number;
        if (line.rfind(key, 0) != 0)
            continue;
        std::string where = log.string() + ":" + std::to_string(line_number) + ": ";
        if (found_line)
            throw std::runtime_error(where + key + " printed again (first at line " + std::to_string(found_line) + ")");
        size_t equals = line.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error(where + "no value after " + key);
        const char* start = line.c_str() + equals + 1;
        char* end = nullptr;
        seconds = std::strtod(start, &end);
        while (end && (*end == ' ' || *end == '\t' || *end == '\r'))
            ++end;
        if (end == start || *end != '\0' || !std::isfinite(seconds) || seconds < 0)
            throw std::runtime_error(where + "unreadable " + key + ": " + line.substr(equals + 1));
        found_line = line_number;
    }
    if (!found_line)
        throw std::runtime_error(log.string() + ": no " + key + " line; the deck needs .options acct");
    return seconds;
}

}

double transient_seconds(const std::filesystem::path& log)
{
    return acct_seconds(log, "Transient analysis time");
}

double analysis_seconds(const std::filesystem::path& log)
{
    return acct_seconds(log, "Total analysis time");
}

}
