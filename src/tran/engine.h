#pragma once

#include "device/table.h"
#include "mna/circuit.h"
#include "mna/lu.h"
#include "mna/stamps.h"
#include "spice/reader.h"
#include "tran/waveform.h"

#include <array>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace windowfit::tran {

struct Settings {
    mna::Integration method = mna::Integration::trapezoidal;
    bool fixed_step = false;

    double reltol = 1e-4;
    double vntol = 1e-6;
    double abstol = 1e-12;

    // truncation-error tolerance in ngspice's form: trtol times the larger of
    // reltol of the charge (at least chgtol) and the current tolerance.
    // trtol is 5, tighter than ngspice's 7, because with 7 the 20-stage
    // chain stepped at most 20 ps missed ngspice's 1 ps run at ss_100C_1v40
    // (a 19.5 ps last slew against 17.4 ps) once kit transistors read their
    // own drain charge
    double trtol = 5;
    double chgtol = 1e-14;

    double voltage_limit = 0.3;
    int newton_iterations = 20;
    int operating_point_iterations = 100;

    // gmin stepping of the operating point with transistors: from
    // shunt_start down a decade at a time, shunt_steps times, then none
    double shunt_start = 1e-2;
    int shunt_steps = 10;
    int halvings = 30;
    int minimum_step_halvings = 36;
    int first_step_retakes = 10;

    mna::LinearSolver solver = mna::LinearSolver::automatic;
};

// a point that did not converge, a step below the minimum or too many
// rejections in a row, with the simulated time and the node that failed
class ConvergenceError : public std::runtime_error {
public:
    ConvergenceError(double time, std::string node, const std::string& message);
    double time;
    std::string node;
};

struct Statistics {
    int accepted = 0;
    // accepted points at which a transistor's bias lies beyond its table
    int outside_points = 0;
    int newton_rejections = 0;
    int error_rejections = 0;
    long iterations = 0;
    double smallest_step = std::numeric_limits<double>::infinity();
};

struct Result {
    std::vector<std::string> names;
    std::vector<double> times;
    // values[point][unknown], unknowns as mna::Circuit::unknown_name
    std::vector<std::vector<double>> values;
    Statistics statistics;
    double start = 0;

    // voltage of a node at every accepted point; ground reads zero
    std::vector<double> node_voltage(int node) const;
};

// the table of each transistor, indexed as mna::Circuit::transistors
using DeviceTables = std::vector<const device::Table*>;

// one trial step from the last accepted point; nothing of the run's state
// changes until it is accepted
struct Attempt {
    double time = 0;
    double step = 0;
    bool converged = false;
    int iterations = 0;
    std::vector<double> solution;
    std::vector<double> charges;
    std::vector<double> currents;
    std::string failed_node;

    // a transistor's bias at the solution lies beyond its table
    bool outside = false;
};

class Transient {
public:
    // the terminal a transistor's table is read from: the source or the drain
    // when the body is tied to it, else whichever the channel runs from
    enum class Reference { source, drain, by_channel };

    Transient(const mna::Circuit& circuit, const Settings& settings, const PulseDefaults& defaults,
              const DeviceTables& tables = {});

    // operating point at time zero with the sources' values there, nodes of
    // .ic held by 1e10 S as ngspice holds them
    void start(const std::vector<spice::InitialCondition>& initial_conditions = {});

    Attempt attempt(double step);
    Attempt attempt_at(double time, double step);
    Attempt attempt_at(double time, double step, mna::Integration method);
    void accept(const Attempt& attempt);

    // the accepted state, to return to when a step already taken is undone
    struct State {
        double time;
        std::vector<double> solution;
        std::vector<double> capacitor_voltages;
        std::vector<double> capacitor_currents;
        std::vector<double> terminal_charges;
        std::vector<double> terminal_currents;
    };
    State state() const;
    void restore(const State& state);

    double time() const { return time_; }
    const std::vector<double>& solution() const { return solution_; }
    const std::vector<double>& capacitor_voltages() const { return capacitor_voltages_; }
    const std::vector<double>& capacitor_currents() const { return capacitor_currents_; }
    int capacitor_count() const { return static_cast<int>(capacitors_.size()); }
    const mna::Element& capacitor(int index) const;

    // charge slots of the truncation-error estimate: every capacitor, then
    // the four terminal charges (drain, gate, source, body) of each transistor
    int slot_count() const;
    std::vector<double> charges() const;
    std::vector<double> charge_currents() const;
    std::string slot_label(int slot) const;
    std::string slot_node(int slot) const;

private:
    struct Newton {
        bool converged = false;
        int iterations = 0;
        std::vector<double> solution;
        std::string failed_node;
    };

    mna::MnaSystem<double> assemble(const std::vector<double>& guess, double time, double step,
                                    mna::Integration method, bool operating_point,
                                    const std::vector<spice::InitialCondition>& held) const;
    Newton iterate(std::vector<double> guess, double time, double step, mna::Integration method,
                   bool operating_point, int limit, const std::vector<spice::InitialCondition>& held);
    double node_value(const std::vector<double>& solution, int node) const;

    // terminal currents and charges of one transistor, with their partial
    // derivatives against vgs, vds and vbs, for a multiplier already applied
    struct Terminals {
        std::array<double, 4> current{};
        std::array<double, 4> charge{};
        std::array<std::array<double, 3>, 4> current_gradient{};
        std::array<std::array<double, 3>, 4> charge_gradient{};
        std::array<double, 3> bias{};
        bool outside = false;
    };
    Terminals terminals(int transistor, const std::vector<double>& solution) const;

    const mna::Circuit& circuit_;
    Settings settings_;
    PulseDefaults defaults_;
    mna::RepeatedSolver solver_;
    std::vector<int> capacitors_;
    std::vector<int> transistors_;
    std::vector<Reference> references_;
    DeviceTables tables_;
    std::vector<double> values_;
    std::vector<bool> nonlinear_nodes_;

    double time_ = 0;
    double shunt_ = 0;
    std::vector<double> solution_;
    std::vector<double> capacitor_voltages_;
    std::vector<double> capacitor_currents_;
    std::vector<double> terminal_charges_;
    std::vector<double> terminal_currents_;
};

// the deck's .tran from time zero, with every accepted point; the stepping
// follows Settings, and every failure throws ConvergenceError
Result run_transient(const spice::Deck& deck, const Settings& settings, const DeviceTables& tables = {});

// the deck's own .option values over the defaults
Settings settings_for(const spice::Deck& deck, Settings settings = {});

}
