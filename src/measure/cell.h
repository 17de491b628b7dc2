#pragma once

#include "spice/reader.h"
#include "tran/engine.h"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace windowfit::measure {

// measurement points as fractions of the swing; a transition is the time
// between the slew thresholds divided by the derate
struct Levels {
    double input_rise = 0.5;
    double input_fall = 0.5;
    double output_rise = 0.5;
    double output_fall = 0.5;
    double lower_rise = 0.2;
    double upper_rise = 0.8;
    double lower_fall = 0.2;
    double upper_fall = 0.8;
    double derate = 1;
};

// the ramp of an input whose transition is given: the full swing in the
// transition times the derate over the distance between the slew thresholds
double full_swing_ramp(double transition, bool rise, const Levels& levels);

// one arc of a cell: the input that switches, the output, the level of
// every other input, and for a flip-flop the state its output starts from
struct ArcSetup {
    std::string input;
    std::string output;
    std::map<std::string, bool> side;
    bool clocked = false;
    std::string data;  // the flip-flop's data pin; its value is side[data]
};

struct PointResult {
    double delay = 0;
    double transition = 0;
    int points = 0;
    double stop = 0;  // end of the measuring run
};

class CellError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// a kit cell between ideal ramp sources and a load capacitor, run on the
// corner's device tables; ports follow the cell's .subckt line, VPWR and VPB
// on the supply, VGND and VNB on ground
class CellBench {
public:
    CellBench(const std::string& netlist, const std::string& cell, double supply, const Levels& levels,
              const std::vector<std::string>& inputs, const std::vector<std::string>& outputs);

    const spice::Deck& deck() const { return deck_; }
    const std::vector<std::string>& inputs() const { return inputs_; }
    const std::vector<std::string>& outputs() const { return outputs_; }

    // delay from the input's threshold to the output's and the output's
    // transition, for an input edge of the given transition (seconds) and a
    // load (farads); a flip-flop starts from the opposite of its data value,
    // held by .ic on its slave latch; a run with a point outside the tables,
    // or an output that does not switch, is an error
    PointResult point(const ArcSetup& arc, bool input_rise, double transition, double load,
                      const tran::DeviceTables& tables) const;

    // charge drawn from the input's source over its edge, divided by the
    // swing, with the other inputs at the given levels and the output unloaded
    double pin_capacitance(const std::string& input, bool rise, double transition, const std::map<std::string, bool>& side,
                           const tran::DeviceTables& tables) const;

    // state nodes of the flip-flop's slave latch, by the level they hold
    // when the output is high; empty for a cell without them
    std::map<std::string, bool> slave_nodes;

    // the first and second maximum step: the first finds how long the run
    // must be, the second measures
    double search_step = 20e-12;
    double measure_step = 1e-12;
    double edge_start = 20e-12;

    // the kit netlist the bench includes
    const std::string& netlist() const { return netlist_; }
    const std::vector<std::string>& ports() const { return ports_; }

private:
    struct Run {
        tran::Result result;
        double edge = 0;
        double ramp = 0;
    };
    Run simulate(const ArcSetup& arc, bool input_rise, double transition, double load, double stop, double step,
                 const tran::DeviceTables& tables) const;

    spice::Deck deck_;
    std::string netlist_;
    std::string cell_;
    double supply_;
    Levels levels_;
    std::vector<std::string> ports_;
    std::vector<std::string> inputs_;
    std::vector<std::string> outputs_;
    std::map<std::string, int> sources_;
    std::map<std::string, int> waveforms_;
    int load_ = -1;
};

}
