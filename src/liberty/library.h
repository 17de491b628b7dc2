#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace windowfit::liberty {

// units of a library as written ("1ns", capacitive_load_unit (1, "pf")) and
// their size in SI units
struct Units {
    std::string time = "1ns";
    double time_seconds = 1e-9;
    double capacitance_value = 1;
    std::string capacitance_name = "pf";
    double capacitance_farads = 1e-12;
    std::string voltage = "1V";
    std::string current = "1mA";
    std::string leakage_power = "1nW";
    double leakage_power_watts = 1e-9;
    std::string pulling_resistance = "1kohm";
};

// percentages of the swing; a library without slew_derate_from_library
// takes Liberty's default of 1.0, and derate_given says which it was
struct Thresholds {
    double input_rise = 50;
    double input_fall = 50;
    double output_rise = 50;
    double output_fall = 50;
    double slew_lower_rise = 20;
    double slew_upper_rise = 80;
    double slew_lower_fall = 20;
    double slew_upper_fall = 80;
    double slew_derate = 1;
    bool derate_given = false;
};

// lu_table_template: the order of its variables and its own (often
// placeholder) indices
struct Template {
    std::string name;
    std::vector<std::string> variables;
    std::vector<std::vector<double>> indices;
    int line = 0;
};

struct OperatingConditions {
    std::string name;
    double process = 1;
    double voltage = 0;
    double temperature = 0;
};

// what windowfit takes from a shipped library: never a table value
struct Header {
    std::string file;
    std::string name;
    Units units;
    Thresholds thresholds;
    std::map<std::string, Template> templates;
    OperatingConditions conditions;
    double default_max_transition = 0;
};

// a table in library units; values[i][j] belongs to index_1[i] and index_2[j]
struct Table {
    std::string template_name;
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;
};

struct TimingArc {
    std::string related_pin;
    std::string timing_sense;  // positive_unate, negative_unate, non_unate
    std::string timing_type;   // combinational, rising_edge
    std::string when;          // empty for none
    Table cell_rise;
    Table cell_fall;
    Table rise_transition;
    Table fall_transition;
};

struct Pin {
    std::string name;
    std::string direction;  // input, output
    bool clock = false;
    std::optional<double> capacitance;
    std::optional<double> rise_capacitance;
    std::optional<double> fall_capacitance;
    std::optional<double> max_transition;
    std::optional<double> max_capacitance;
    std::string function;
    std::string related_power_pin = "VPWR";
    std::string related_ground_pin = "VGND";
    std::vector<TimingArc> timing;
};

struct PgPin {
    std::string name;
    std::string pg_type;  // primary_power, primary_ground, nwell, pwell
    std::string voltage_name;
};

// ff (IQ, IQN) { next_state, clocked_on }
struct FlipFlop {
    std::string state = "IQ";
    std::string inverted_state = "IQN";
    std::string next_state;
    std::string clocked_on;
};

struct LeakageState {
    std::string when;
    double value = 0;
};

struct Cell {
    std::string name;
    double area = 0;
    std::vector<PgPin> pg_pins;
    std::optional<FlipFlop> flip_flop;
    std::vector<LeakageState> leakage;
    std::vector<Pin> pins;
    std::vector<std::string> comments;  // written as /* */ lines, for what is left out and why
};

struct Library {
    Header header;
    std::string name;
    std::vector<std::string> comments;
    std::vector<Cell> cells;
};

}
