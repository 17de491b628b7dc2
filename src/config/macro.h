#pragma once

#include "extract/classes.h"

#include <filesystem>
#include <string>
#include <vector>

namespace windowfit::config {

// a macro of the kit as windowfit cuts it: its files, power and clock pins,
// capture cell and corners, and the stimulus of its path decks in the time
// unit of its shipped Liberty
struct Macro {
    std::string file;
    std::string name;
    std::filesystem::path spice;
    std::filesystem::path lef;
    std::filesystem::path liberty;
    std::string supply;
    std::string ground;
    std::vector<extract::ClockPin> clocks;
    extract::CaptureCell capture;
    std::vector<std::string> corners;
    std::string output;
    double transition = 0;
    double period = 0;
    double step = 0;

    // classes whose cut ngspice runs again with every load at transistor
    // level, and with one more level of fanout
    std::vector<std::string> merge_checks;
    std::vector<std::string> depth_checks;
    int checks_line = 0;
};

// $NAME and ${NAME} in a path are taken from the environment; an unset
// variable is an error. Every problem names the file and the line.
Macro read_macro(const std::string& file);

}
