#pragma once

#include "mna/circuit.h"

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace windowfit::kit {

// the installed sky130A kit: $PDK_ROOT (default /opt/pdk) and $PDK (default sky130A)
struct Pdk {
    std::filesystem::path root;

    std::filesystem::path model_library() const;  // libs.tech/combined/sky130.lib.spice
    std::filesystem::path cell_netlist() const;   // sky130_fd_sc_hd.spice
    std::filesystem::path cell_liberty(const std::string& corner) const;
};

// a process corner: the model section of the combined library, the supply in
// volts and the temperature in degrees Celsius
struct Corner {
    std::string name;
    std::string section;
    double supply = 0;
    double temperature = 0;

    // the kit ships a sky130_fd_sc_hd Liberty at this corner, read for the
    // supply and temperature; false for an explicit corner
    bool kit_tables = false;
    std::filesystem::path liberty;

    // outside -40 C to 125 C, the range the kit's models are given for
    bool extrapolated() const;
};

// where is set for a problem in a file (line 0 for a file that is missing
// or cannot be read) and is then the start of what()
class CornerError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
    CornerError(const mna::SourceLocation& where, const std::string& message);

    mna::SourceLocation where;
};

// the kit named kit under $PDK_ROOT; an absent kit is an error naming it
Pdk find_pdk(const std::string& kit = "");

// a corner named as the kit's sky130_fd_sc_hd Liberty files are
// (tt_025C_1v80, ss_n40C_1v28): section from the first field, supply and
// temperature from that file's operating_conditions, which must agree with
// the name
Corner kit_corner(const Pdk& pdk, const std::string& name);

// a corner the kit has no library for, named as the kit would name it; a
// supply or temperature finer than the kit's fields (10 mV, 1 C) keeps its
// extra digits in the name, with p for the temperature's decimal point
Corner explicit_corner(const Pdk& pdk, const std::string& section, double supply, double temperature);

// a kit corner name (tt_025C_1v80) or an explicit section:supply:temperature
// in volts and degrees Celsius (tt:1.2:25)
Corner parse_corner(const Pdk& pdk, const std::string& text);

// the sections of the combined model library (.lib NAME ... .endl NAME)
std::vector<std::string> model_sections(const Pdk& pdk);

// every file that the section loads, through .include and .lib, in the order
// ngspice reads them, the library file itself first, each file once
std::vector<std::filesystem::path> model_files(const Pdk& pdk, const std::string& section);

}
