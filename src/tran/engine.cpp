#include "tran/engine.h"

#include "mna/solve.h"
#include "mna/topology.h"
#include "device/interpolate.h"
#include "tran/diode.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace windowfit::tran {

namespace {

// conductance that holds an .ic node during the operating point, as in ngspice
constexpr double hold_conductance = 1e10;

std::string seconds(double time)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g s", time);
    return text;
}

int order_of(mna::Integration method)
{
    return method == mna::Integration::backward_euler ? 1 : 2;
}

// divided difference of the last count + 1 points
double divided_difference(const std::vector<double>& times, const std::vector<double>& values, size_t count)
{
    size_t first = times.size() - count - 1;
    std::vector<double> table(values.begin() + static_cast<std::ptrdiff_t>(first), values.end());
    for (size_t level = 1; level <= count; ++level)
        for (size_t index = count; index >= level; --index)
            table[index] = (table[index] - table[index - 1]) /
                           (times[first + index] - times[first + index - level]);
    return table[count];
}

struct ErrorEstimate {
    double ratio = 0;
    int capacitor = -1;
    int difference_order = 0;
};

struct History {
    std::vector<double> times;
    std::vector<std::vector<double>> charges;
    std::vector<std::vector<double>> currents;

    void restart(double time, const std::vector<double>& charge, const std::vector<double>& current)
    {
        times.assign(1, time);
        charges.assign(1, charge);
        currents.assign(1, current);
    }

    void push(double time, const std::vector<double>& charge, const std::vector<double>& current, size_t keep)
    {
        times.push_back(time);
        charges.push_back(charge);
        currents.push_back(current);
        if (times.size() > keep) {
            times.erase(times.begin());
            charges.erase(charges.begin());
            currents.erase(currents.begin());
        }
    }
};

// local truncation error of the step that ends at point judged, from the
// divided difference of every capacitor charge over all the points given,
// against the tolerance of that capacitor over the step
ErrorEstimate judge(const std::vector<double>& times, const std::vector<const std::vector<double>*>& charges,
                    const std::vector<const std::vector<double>*>& currents, size_t judged, const Settings& settings)
{
    ErrorEstimate estimate;
    size_t count = times.size() - 1;
    estimate.difference_order = static_cast<int>(count);
    double step = times[judged] - times[judged - 1];

    std::vector<double> values(count + 1);
    for (size_t capacitor = 0; capacitor < charges.front()->size(); ++capacitor) {
        for (size_t index = 0; index <= count; ++index)
            values[index] = (*charges[index])[capacitor];
        double difference = std::abs(divided_difference(times, values, count));
        double error = count == 3 ? step * step * step * difference / 2 : step * step * difference;

        double charge_scale = std::max({std::abs(values[judged]), std::abs(values[judged - 1]), settings.chgtol});
        double current_scale = std::max(std::abs((*currents[judged])[capacitor]), std::abs((*currents[judged - 1])[capacitor]));
        double tolerance = settings.trtol * std::max(settings.reltol * charge_scale,
                                                     step * (settings.reltol * current_scale + settings.abstol));
        double ratio = error / tolerance;
        if (ratio > estimate.ratio) {
            estimate.ratio = ratio;
            estimate.capacitor = static_cast<int>(capacitor);
        }
    }
    return estimate;
}

// the attempt judged over the points since the last breakpoint: the third
// difference for the trapezoidal rule once three points precede it, else
// the second; the first step of a segment has no estimate of its own
ErrorEstimate estimate_error(const History& history, const Attempt& attempt, const Settings& settings)
{
    size_t available = history.times.size();
    if (available < 2)
        return {};
    size_t count = settings.method == mna::Integration::trapezoidal && available >= 3 ? 3 : 2;

    std::vector<double> times;
    std::vector<const std::vector<double>*> charges, currents;
    for (size_t index = available - count; index < available; ++index) {
        times.push_back(history.times[index]);
        charges.push_back(&history.charges[index]);
        currents.push_back(&history.currents[index]);
    }
    times.push_back(attempt.time);
    charges.push_back(&attempt.charges);
    currents.push_back(&attempt.currents);
    return judge(times, charges, currents, count, settings);
}

// the first step of a segment, judged by the second difference through the
// point after it
ErrorEstimate estimate_first_step(const History& history, const Attempt& attempt, const Settings& settings)
{
    std::vector<double> times{history.times[0], history.times[1], attempt.time};
    std::vector<const std::vector<double>*> charges{&history.charges[0], &history.charges[1], &attempt.charges};
    std::vector<const std::vector<double>*> currents{&history.currents[0], &history.currents[1], &attempt.currents};
    return judge(times, charges, currents, 1, settings);
}

double rescale(double step, const ErrorEstimate& estimate)
{
    if (estimate.ratio <= 0)
        return 2 * step;
    return std::min(2.0, std::pow(estimate.ratio, -1.0 / estimate.difference_order)) * step;
}

std::vector<double> all_breakpoints(const mna::Circuit& circuit, const PulseDefaults& defaults)
{
    std::vector<double> times{defaults.stop};
    for (const auto& element : circuit.elements()) {
        if (element.waveform < 0)
            continue;
        auto corners = breakpoints(circuit.waveforms[static_cast<size_t>(element.waveform)], defaults);
        times.insert(times.end(), corners.begin(), corners.end());
    }
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());
    return times;
}

}

ConvergenceError::ConvergenceError(double at, std::string name, const std::string& message)
    : std::runtime_error(message), time(at), node(std::move(name))
{
}

std::vector<double> Result::node_voltage(int node) const
{
    std::vector<double> voltages(times.size(), 0.0);
    if (node <= 0)
        return voltages;
    for (size_t point = 0; point < times.size(); ++point)
        voltages[point] = values[point][static_cast<size_t>(node - 1)];
    return voltages;
}

Transient::Transient(const mna::Circuit& circuit, const Settings& settings, const PulseDefaults& defaults,
                     const DeviceTables& tables)
    : circuit_(circuit), settings_(settings), defaults_(defaults), solver_(settings.solver), tables_(tables)
{
    const auto& elements = circuit.elements();
    nonlinear_nodes_.assign(static_cast<size_t>(circuit.node_count()), false);
    for (size_t index = 0; index < elements.size(); ++index) {
        values_.push_back(mna::to_scalar<double>(elements[index].value));
        if (elements[index].kind == mna::ElementKind::capacitor)
            capacitors_.push_back(static_cast<int>(index));
        if (elements[index].kind == mna::ElementKind::diode) {
            nonlinear_nodes_[static_cast<size_t>(elements[index].p)] = true;
            nonlinear_nodes_[static_cast<size_t>(elements[index].q)] = true;
        }
        if (elements[index].kind == mna::ElementKind::transistor) {
            const auto& element = elements[index];
            size_t model = static_cast<size_t>(element.model);
            if (model >= tables_.size() || tables_[model] == nullptr)
                throw mna::InputError(element.where, "transistor " + element.name + " (" +
                                                         circuit.transistors[model].geometry() +
                                                         ") has no device table; give the run a corner");
            transistors_.push_back(static_cast<int>(index));
            references_.push_back(element.d == element.c   ? Reference::source
                                  : element.d == element.p ? Reference::drain
                                                           : Reference::by_channel);
            for (int node : {element.p, element.q, element.c, element.d})
                nonlinear_nodes_[static_cast<size_t>(node)] = true;
        }
    }
}

namespace {

// the bias a table is read at, referred to the terminal the body is tied
// to, because that terminal is the channel's source in normal operation (the
// kit's netlists often name it the drain), the body axis then drops out, and
// a reversed channel would otherwise need the sum of three large partials,
// which cancels to noise of either sign; a device tied to neither terminal
// is referred to whichever side its channel runs from
struct Frame {
    bool reversed = false;
    double vgs = 0;
    double vds = 0;
    double vbs = 0;
};

Frame frame_of(Transient::Reference reference, int polarity, double vgs, double vds, double vbs)
{
    bool reversed = reference == Transient::Reference::drain ||
                    (reference == Transient::Reference::by_channel && polarity * vds < 0);
    if (!reversed)
        return {false, vgs, vds, vbs};
    return {true, vgs - vds, -vds, vbs - vds};
}

}

Transient::Terminals Transient::terminals(int transistor, const std::vector<double>& solution) const
{
    const mna::Element& element = circuit_.elements()[static_cast<size_t>(transistors_[static_cast<size_t>(transistor)])];
    const device::Table& table = *tables_[static_cast<size_t>(element.model)];
    double multiplier = circuit_.transistors[static_cast<size_t>(element.model)].multiplier;

    double source = node_value(solution, element.c);
    Terminals out;
    out.bias = {node_value(solution, element.q) - source, node_value(solution, element.p) - source,
                node_value(solution, element.d) - source};
    Reference reference = references_[static_cast<size_t>(transistor)];
    Frame frame = frame_of(reference, table.polarity, out.bias[0], out.bias[1], out.bias[2]);
    bool tied = reference != Reference::by_channel;

    // a device tied to neither side keeps its charges in the netlist's frame,
    // so the charge Jacobian stays continuous where vds changes sign
    device::Evaluation currents;
    device::Evaluation charges;
    Frame charge_frame = frame;
    if (tied) {
        currents = device::evaluate(table, frame.vgs, frame.vds, frame.vbs, true, device::drain_current,
                                    device::quantity_count, device::DrainCharge::of_terminal);
        charges = currents;
    } else {
        currents = device::evaluate(table, frame.vgs, frame.vds, frame.vbs, false, device::drain_current,
                                    device::gate_charge);
        charge_frame = frame_of(Reference::source, table.polarity, out.bias[0], out.bias[1], out.bias[2]);
        charges = device::evaluate(table, charge_frame.vgs, charge_frame.vds, charge_frame.vbs, false,
                                   device::gate_charge, device::quantity_count, device::DrainCharge::of_terminal);
    }

    // terminals in element order: drain, gate, source, body
    const size_t drain = 0, gate = 1, source_terminal = 2, body = 3;
    auto fill = [&](const device::Evaluation& lookup, bool reversed, std::array<double, 4>& values,
                    std::array<std::array<double, 3>, 4>& gradients, device::Quantity at_drain,
                    device::Quantity at_gate, device::Quantity at_body) {
        // the table's drain is the source of a reversed frame, and the
        // gradient against the frame's bias turns into one against (vgs, vds, vbs)
        size_t table_drain = reversed ? source_terminal : drain;
        size_t table_source = reversed ? drain : source_terminal;
        auto gradient = [&](device::Quantity quantity) {
            const auto& in_frame = lookup.gradient[quantity];
            std::array<double, 3> turned = in_frame;
            if (reversed)
                turned[1] = -(in_frame[0] + in_frame[1] + in_frame[2]);
            for (double& entry : turned)
                entry *= multiplier;
            return turned;
        };
        values[table_drain] = multiplier * lookup.value[at_drain];
        values[gate] = multiplier * lookup.value[at_gate];
        values[body] = multiplier * lookup.value[at_body];
        gradients[table_drain] = gradient(at_drain);
        gradients[gate] = gradient(at_gate);
        gradients[body] = gradient(at_body);
        values[table_source] = -(values[table_drain] + values[gate] + values[body]);
        for (size_t axis = 0; axis < 3; ++axis)
            gradients[table_source][axis] =
                -(gradients[table_drain][axis] + gradients[gate][axis] + gradients[body][axis]);
    };
    fill(currents, frame.reversed, out.current, out.current_gradient, device::drain_current, device::gate_current,
         device::body_current);
    fill(charges, charge_frame.reversed, out.charge, out.charge_gradient, device::drain_charge, device::gate_charge,
         device::body_charge);

    // junction charge sits on the body, its image on drain or source; each
    // junction is read at its own voltage, body-drain being vbs - vds
    double drain_voltage = out.bias[2] - out.bias[1];
    device::Hermite1 drain_junction = device::interpolate(table.junction, table.drain_junction_charge, drain_voltage);
    device::Hermite1 source_junction = device::interpolate(table.junction, table.source_junction_charge, out.bias[2]);
    double drain_charge = multiplier * drain_junction.value;
    double drain_capacitance = multiplier * drain_junction.slope;
    double source_charge = multiplier * source_junction.value;
    double source_capacitance = multiplier * source_junction.slope;
    out.charge[drain] -= drain_charge;
    out.charge[source_terminal] -= source_charge;
    out.charge[body] += drain_charge + source_charge;
    out.charge_gradient[drain][1] += drain_capacitance;
    out.charge_gradient[drain][2] -= drain_capacitance;
    out.charge_gradient[source_terminal][2] -= source_capacitance;
    out.charge_gradient[body][1] -= drain_capacitance;
    out.charge_gradient[body][2] += drain_capacitance + source_capacitance;

    // overlap charge sits on the gate, its image on source, drain or body;
    // each is read at its own gate voltage, whose gradient is given
    struct Overlap {
        const std::vector<float>* charges;
        size_t other;
        double voltage;
        std::array<double, 3> direction;
    };
    const Overlap overlaps[] = {
        {&table.gate_source_overlap, source_terminal, out.bias[0], {1, 0, 0}},
        {&table.gate_drain_overlap, drain, out.bias[0] - out.bias[1], {1, -1, 0}},
        {&table.gate_body_overlap, body, out.bias[0] - out.bias[2], {1, 0, -1}},
    };
    bool overlap_outside = false;
    for (const auto& overlap : overlaps) {
        device::Hermite1 read = device::interpolate(table.overlap, *overlap.charges, overlap.voltage);
        overlap_outside = overlap_outside || read.outside;
        out.charge[gate] += multiplier * read.value;
        out.charge[overlap.other] -= multiplier * read.value;
        for (size_t axis = 0; axis < 3; ++axis) {
            double entry = multiplier * read.slope * overlap.direction[axis];
            out.charge_gradient[gate][axis] += entry;
            out.charge_gradient[overlap.other][axis] -= entry;
        }
    }

    out.outside = currents.outside || charges.outside || drain_junction.outside || source_junction.outside ||
                  overlap_outside;
    return out;
}

int Transient::slot_count() const
{
    return static_cast<int>(capacitors_.size() + 4 * transistors_.size());
}

std::vector<double> Transient::charges() const
{
    std::vector<double> all;
    for (size_t slot = 0; slot < capacitors_.size(); ++slot)
        all.push_back(values_[static_cast<size_t>(capacitors_[slot])] * capacitor_voltages_[slot]);
    all.insert(all.end(), terminal_charges_.begin(), terminal_charges_.end());
    return all;
}

std::vector<double> Transient::charge_currents() const
{
    std::vector<double> all = capacitor_currents_;
    all.insert(all.end(), terminal_currents_.begin(), terminal_currents_.end());
    return all;
}

std::string Transient::slot_label(int slot) const
{
    if (slot < capacitor_count())
        return capacitor(slot).name;
    int index = slot - capacitor_count();
    const auto& element = circuit_.elements()[static_cast<size_t>(transistors_[static_cast<size_t>(index / 4)])];
    static const char* names[] = {"drain", "gate", "source", "body"};
    return element.name + " " + names[index % 4] + " charge";
}

std::string Transient::slot_node(int slot) const
{
    if (slot < capacitor_count()) {
        const auto& element = capacitor(slot);
        return circuit_.node_name(element.p != 0 ? element.p : element.q);
    }
    int index = slot - capacitor_count();
    const auto& element = circuit_.elements()[static_cast<size_t>(transistors_[static_cast<size_t>(index / 4)])];
    int nodes[] = {element.p, element.q, element.c, element.d};
    return circuit_.node_name(nodes[index % 4]);
}

const mna::Element& Transient::capacitor(int index) const
{
    return circuit_.elements()[static_cast<size_t>(capacitors_.at(static_cast<size_t>(index)))];
}

double Transient::node_value(const std::vector<double>& solution, int node) const
{
    return node == 0 ? 0.0 : solution[static_cast<size_t>(node - 1)];
}

mna::MnaSystem<double> Transient::assemble(const std::vector<double>& guess, double time, double step,
                                           mna::Integration method, bool operating_point,
                                           const std::vector<spice::InitialCondition>& held) const
{
    mna::MnaSystem<double> system(circuit_.unknown_count());
    const int nodes = circuit_.node_count() - 1;
    const auto& elements = circuit_.elements();
    int capacitor = 0;
    for (size_t index = 0; index < elements.size(); ++index) {
        const mna::Element& element = elements[index];
        int p = element.p - 1;
        int q = element.q - 1;
        double value = values_[index];
        if (element.waveform >= 0)
            value = source_value(circuit_.waveforms[static_cast<size_t>(element.waveform)], time, defaults_);

        switch (element.kind) {
        case mna::ElementKind::resistor:
            mna::stamp_conductance(system, p, q, 1.0 / value);
            break;
        case mna::ElementKind::capacitor: {
            // an open capacitor still stamps zeros, so the pattern stays that of the transient
            mna::Companion<double> companion{0.0, 0.0};
            if (!operating_point) {
                size_t slot = static_cast<size_t>(capacitor);
                companion = mna::capacitor_companion(method, value, step, capacitor_voltages_[slot],
                                                     capacitor_currents_[slot]);
            }
            mna::stamp_capacitor(system, p, q, companion);
            ++capacitor;
            break;
        }
        case mna::ElementKind::voltage_source:
            mna::stamp_voltage_source(system, p, q, nodes + circuit_.branch_index(static_cast<int>(index)), value);
            break;
        case mna::ElementKind::current_source:
            mna::stamp_current_source(system, p, q, value);
            break;
        case mna::ElementKind::vccs:
            mna::stamp_vccs(system, p, q, element.c - 1, element.d - 1, value);
            break;
        case mna::ElementKind::diode: {
            double voltage = node_value(guess, element.p) - node_value(guess, element.q);
            DiodeState state = diode_state(circuit_.diode_models[static_cast<size_t>(element.model)], voltage);
            mna::stamp_conductance(system, p, q, state.conductance);
            mna::stamp_current_source(system, p, q, state.current - state.conductance * voltage);
            break;
        }
        case mna::ElementKind::transistor:
            break;
        }
    }

    // each terminal's current leaving its node, static plus the companion of
    // its charge, linearised in vgs, vds and vbs around the guess
    double alpha = 0;
    double beta = 0;
    if (!operating_point) {
        alpha = method == mna::Integration::backward_euler ? 1.0 / step : 2.0 / step;
        beta = method == mna::Integration::backward_euler ? 0.0 : 1.0;
    }
    for (size_t index = 0; index < transistors_.size(); ++index) {
        const mna::Element& element = elements[static_cast<size_t>(transistors_[index])];
        Terminals device = terminals(static_cast<int>(index), guess);
        int rows[4] = {element.p - 1, element.q - 1, element.c - 1, element.d - 1};
        int controls[3] = {element.q - 1, element.p - 1, element.d - 1};
        for (int terminal = 0; terminal < 4; ++terminal) {
            size_t slot = 4 * index + static_cast<size_t>(terminal);
            double current = device.current[static_cast<size_t>(terminal)];
            std::array<double, 3> jacobian = device.current_gradient[static_cast<size_t>(terminal)];
            if (!operating_point) {
                current += alpha * (device.charge[static_cast<size_t>(terminal)] - terminal_charges_[slot]) -
                           beta * terminal_currents_[slot];
                for (int axis = 0; axis < 3; ++axis)
                    jacobian[static_cast<size_t>(axis)] +=
                        alpha * device.charge_gradient[static_cast<size_t>(terminal)][static_cast<size_t>(axis)];
            }

            int row = rows[terminal];
            double equivalent = current;
            double source_column = 0;
            for (int axis = 0; axis < 3; ++axis) {
                double entry = jacobian[static_cast<size_t>(axis)];
                system.add(row, controls[axis], entry);
                source_column -= entry;
                equivalent -= entry * device.bias[static_cast<size_t>(axis)];
            }
            system.add(row, rows[2], source_column);
            system.add_rhs(row, -equivalent);
        }
    }

    if (operating_point && shunt_ > 0)
        for (int node = 0; node < nodes; ++node)
            mna::stamp_conductance(system, node, -1, shunt_);

    for (const auto& condition : held) {
        mna::stamp_conductance(system, condition.node - 1, -1, hold_conductance);
        mna::stamp_current_source(system, -1, condition.node - 1, hold_conductance * condition.voltage);
    }
    return system;
}

Transient::Newton Transient::iterate(std::vector<double> guess, double time, double step, mna::Integration method,
                                     bool operating_point, int limit,
                                     const std::vector<spice::InitialCondition>& held)
{
    const size_t nodes = static_cast<size_t>(circuit_.node_count() - 1);
    const size_t size = static_cast<size_t>(circuit_.unknown_count());
    Newton newton;

    // a node held by .ic is judged by its voltage alone: the hold's 1e10 S
    // turns round-off of 1e-17 V into 1e-7 A, which no residual tolerance of
    // the node's other terms would pass, and the hold supplies whatever the
    // node's devices draw
    std::vector<bool> held_row(size, false);
    for (const auto& condition : held)
        held_row[static_cast<size_t>(condition.node - 1)] = true;

    for (int iteration = 1; iteration <= limit; ++iteration) {
        mna::MnaSystem<double> system = assemble(guess, time, step, method, operating_point, held);

        // residual of the equations at the guess, and the size of the terms in each row
        std::vector<double> residual(size, 0.0);
        std::vector<double> scale(size, 0.0);
        for (const auto& entry : system.entries()) {
            double term = entry.value * guess[static_cast<size_t>(entry.column)];
            residual[static_cast<size_t>(entry.row)] += term;
            scale[static_cast<size_t>(entry.row)] = std::max(scale[static_cast<size_t>(entry.row)], std::abs(term));
        }
        for (size_t row = 0; row < size; ++row) {
            residual[row] -= system.rhs()[row];
            scale[row] = std::max(scale[row], std::abs(system.rhs()[row]));
        }

        std::vector<double> next;
        try {
            next = solver_.solve(system);
        } catch (const mna::SingularMatrix& error) {
            std::string unknown = circuit_.unknown_name(error.column);
            throw ConvergenceError(time, unknown, "singular matrix at " + unknown + " at t = " + seconds(time) + " (" +
                                                      error.what() + ")");
        }

        bool converged = true;
        double worst = 0;
        size_t worst_unknown = 0;
        for (size_t unknown = 0; unknown < size; ++unknown) {
            if (!std::isfinite(next[unknown]))
                throw ConvergenceError(time, circuit_.unknown_name(static_cast<int>(unknown)),
                                       circuit_.unknown_name(static_cast<int>(unknown)) + " is not finite at t = " +
                                           seconds(time));
            bool node = unknown < nodes;
            double change = next[unknown] - guess[unknown];
            double change_tolerance = settings_.reltol * std::max(std::abs(next[unknown]), std::abs(guess[unknown])) +
                                      (node ? settings_.vntol : settings_.abstol);
            double residual_tolerance = settings_.reltol * scale[unknown] + (node ? settings_.abstol : settings_.vntol);
            double miss = std::abs(change) / change_tolerance;
            if (!held_row[unknown])
                miss = std::max(miss, std::abs(residual[unknown]) / residual_tolerance);
            if (miss > 1)
                converged = false;
            if (miss > worst) {
                worst = miss;
                worst_unknown = unknown;
            }

            // the operating point limits only the nodes of nonlinear elements, so
            // that a linear supply of any voltage is reached in one solve
            bool limited = node && (!operating_point || nonlinear_nodes_[unknown + 1]);
            if (limited && std::abs(change) > settings_.voltage_limit)
                change = std::copysign(settings_.voltage_limit, change);
            guess[unknown] += change;
        }

        newton.iterations = iteration;
        if (converged) {
            newton.converged = true;
            newton.solution = std::move(guess);
            return newton;
        }
        newton.failed_node = worst_unknown < nodes ? circuit_.node_name(static_cast<int>(worst_unknown) + 1)
                                                   : circuit_.unknown_name(static_cast<int>(worst_unknown));
    }
    newton.solution = std::move(guess);
    return newton;
}

void Transient::start(const std::vector<spice::InitialCondition>& initial_conditions)
{
    time_ = 0;
    shunt_ = 0;
    std::vector<double> guess(static_cast<size_t>(circuit_.unknown_count()), 0.0);
    Newton newton;
    bool direct = true;
    try {
        newton = iterate(guess, 0.0, 0.0, settings_.method, true, settings_.operating_point_iterations,
                         initial_conditions);
    } catch (const ConvergenceError&) {
        if (transistors_.empty())
            throw;
        direct = false;
    }

    // gmin stepping as ngspice does it: a conductance from every node to
    // ground, a decade smaller at each step, each step starting from the
    // last; weakly biased transistors alone leave the matrix too ill
    // conditioned for the first iterations
    if (!transistors_.empty() && (!direct || !newton.converged)) {
        double shunt = settings_.shunt_start;
        for (int step = 0; step <= settings_.shunt_steps; ++step) {
            shunt_ = step < settings_.shunt_steps ? shunt : 0.0;
            newton = iterate(guess, 0.0, 0.0, settings_.method, true, settings_.operating_point_iterations,
                             initial_conditions);
            if (!newton.converged)
                break;
            guess = newton.solution;
            shunt /= 10;
        }
        if (!newton.converged) {
            char text[40];
            std::snprintf(text, sizeof text, "%.3g S", shunt_);
            shunt_ = 0;
            throw ConvergenceError(0.0, newton.failed_node,
                                   "no operating point at t = 0: gmin stepping stopped at " + std::string(text) +
                                       " after " + std::to_string(newton.iterations) + " Newton iterations: node " +
                                       newton.failed_node + " did not converge");
        }
        shunt_ = 0;
    }
    if (!newton.converged)
        throw ConvergenceError(0.0, newton.failed_node,
                               "no operating point at t = 0 after " + std::to_string(newton.iterations) +
                                   " Newton iterations: node " + newton.failed_node + " did not converge");
    solution_ = std::move(newton.solution);

    capacitor_voltages_.clear();
    for (int index : capacitors_) {
        const auto& element = circuit_.elements()[static_cast<size_t>(index)];
        capacitor_voltages_.push_back(node_value(solution_, element.p) - node_value(solution_, element.q));
    }
    capacitor_currents_.assign(capacitors_.size(), 0.0);

    terminal_charges_.assign(4 * transistors_.size(), 0.0);
    terminal_currents_.assign(4 * transistors_.size(), 0.0);
    for (size_t index = 0; index < transistors_.size(); ++index) {
        Terminals device = terminals(static_cast<int>(index), solution_);
        for (size_t terminal = 0; terminal < 4; ++terminal)
            terminal_charges_[4 * index + terminal] = device.charge[terminal];
    }
}

Attempt Transient::attempt(double step)
{
    return attempt_at(time_ + step, step);
}

Attempt Transient::attempt_at(double time, double step)
{
    return attempt_at(time, step, settings_.method);
}

Attempt Transient::attempt_at(double time, double step, mna::Integration method)
{
    Attempt attempt;
    attempt.time = time;
    attempt.step = step;
    Newton newton = iterate(solution_, time, step, method, false, settings_.newton_iterations, {});
    attempt.converged = newton.converged;
    attempt.iterations = newton.iterations;
    attempt.failed_node = newton.failed_node;
    attempt.solution = std::move(newton.solution);
    if (!attempt.converged)
        return attempt;

    for (size_t slot = 0; slot < capacitors_.size(); ++slot) {
        const auto& element = circuit_.elements()[static_cast<size_t>(capacitors_[slot])];
        double capacitance = values_[static_cast<size_t>(capacitors_[slot])];
        double voltage = node_value(attempt.solution, element.p) - node_value(attempt.solution, element.q);
        auto companion = mna::capacitor_companion(method, capacitance, step, capacitor_voltages_[slot],
                                                  capacitor_currents_[slot]);
        attempt.charges.push_back(capacitance * voltage);
        attempt.currents.push_back(mna::capacitor_current(companion, voltage));
    }

    double alpha = method == mna::Integration::backward_euler ? 1.0 / step : 2.0 / step;
    double beta = method == mna::Integration::backward_euler ? 0.0 : 1.0;
    for (size_t index = 0; index < transistors_.size(); ++index) {
        Terminals device = terminals(static_cast<int>(index), attempt.solution);
        for (size_t terminal = 0; terminal < 4; ++terminal) {
            size_t slot = 4 * index + terminal;
            attempt.charges.push_back(device.charge[terminal]);
            attempt.outside = attempt.outside || device.outside;
            attempt.currents.push_back(alpha * (device.charge[terminal] - terminal_charges_[slot]) -
                                       beta * terminal_currents_[slot]);
        }
    }
    return attempt;
}

void Transient::accept(const Attempt& attempt)
{
    time_ = attempt.time;
    solution_ = attempt.solution;
    for (size_t slot = 0; slot < capacitors_.size(); ++slot) {
        const auto& element = circuit_.elements()[static_cast<size_t>(capacitors_[slot])];
        capacitor_voltages_[slot] = node_value(solution_, element.p) - node_value(solution_, element.q);
        capacitor_currents_[slot] = attempt.currents[slot];
    }
    size_t offset = capacitors_.size();
    for (size_t slot = 0; slot < terminal_charges_.size(); ++slot) {
        terminal_charges_[slot] = attempt.charges[offset + slot];
        terminal_currents_[slot] = attempt.currents[offset + slot];
    }
}

Transient::State Transient::state() const
{
    return {time_, solution_, capacitor_voltages_, capacitor_currents_, terminal_charges_, terminal_currents_};
}

void Transient::restore(const State& state)
{
    time_ = state.time;
    solution_ = state.solution;
    capacitor_voltages_ = state.capacitor_voltages;
    capacitor_currents_ = state.capacitor_currents;
    terminal_charges_ = state.terminal_charges;
    terminal_currents_ = state.terminal_currents;
}

Settings settings_for(const spice::Deck& deck, Settings settings)
{
    if (deck.options.reltol)
        settings.reltol = *deck.options.reltol;
    if (deck.options.abstol)
        settings.abstol = *deck.options.abstol;
    if (deck.options.vntol)
        settings.vntol = *deck.options.vntol;
    return settings;
}

Result run_transient(const spice::Deck& deck, const Settings& settings, const DeviceTables& tables)
{
    if (!deck.tran)
        throw mna::InputError({deck.file, 0}, "the deck has no .tran card");
    const spice::TranCard& tran = *deck.tran;
    const mna::Circuit& circuit = deck.circuit;
    auto findings = mna::check_topology(circuit);
    if (!findings.empty())
        throw mna::TopologyError(std::move(findings));

    PulseDefaults defaults{tran.step, tran.stop};
    double max_step = tran.max_step ? *tran.max_step : std::min(tran.step, (tran.stop - tran.start) / 50);
    double minimum_step = std::ldexp(max_step, -settings.minimum_step_halvings);

    Transient transient(circuit, settings, defaults, tables);
    transient.start(deck.initial_conditions);

    Result result;
    result.start = tran.start;
    for (int unknown = 0; unknown < circuit.unknown_count(); ++unknown)
        result.names.push_back(circuit.unknown_name(unknown));
    auto record = [&](const Attempt* attempt) {
        result.times.push_back(transient.time());
        result.values.push_back(transient.solution());
        if (attempt) {
            result.statistics.accepted++;
            result.statistics.iterations += attempt->iterations;
            result.statistics.smallest_step = std::min(result.statistics.smallest_step, attempt->step);
            if (attempt->outside)
                result.statistics.outside_points++;
        }
    };
    record(nullptr);

    // fixed step: no rejection, and a point that does not converge ends the run
    if (settings.fixed_step) {
        long steps = static_cast<long>(std::ceil(tran.stop / tran.step - 1e-9));
        for (long index = 1; index <= steps; ++index) {
            double time = std::min(tran.stop, static_cast<double>(index) * tran.step);
            Attempt attempt = transient.attempt_at(time, time - transient.time());
            if (!attempt.converged)
                throw ConvergenceError(time, attempt.failed_node,
                                       "no convergence in " + std::to_string(settings.newton_iterations) +
                                           " Newton iterations at t = " + seconds(time) + " (fixed step): node " +
                                           attempt.failed_node);
            transient.accept(attempt);
            record(&attempt);
        }
        return result;
    }

    std::vector<double> stops = all_breakpoints(circuit, defaults);
    size_t next_stop = 0;
    const size_t keep = static_cast<size_t>(order_of(settings.method)) + 1;

    // corners closer than ngspice's breakpoint spacing (5e-5 of the maximum
    // step, as built without XSPICE) are one stop, the earlier of them, so
    // that a near-vertical edge starts at a point and no restart step falls
    // below the minimum; the stop time absorbs a corner just before it
    double spacing = 5e-5 * max_step;
    std::vector<double> merged;
    for (double stop : stops) {
        if (stop <= spacing)
            continue;
        if (merged.empty() || stop - merged.back() > spacing)
            merged.push_back(stop);
    }
    if (merged.empty())
        merged.push_back(tran.stop);
    merged.back() = tran.stop;
    stops = merged;

    History history;
    history.restart(0.0, transient.charges(), transient.charge_currents());

    // a segment runs from one stop to the next; its first step goes by
    // backward Euler, as in ngspice, because the capacitor currents at a
    // corner or after .ic do not carry on into the step, and that step is
    // judged once the point after it exists
    Transient::State segment_start = transient.state();
    History segment_history = history;
    size_t segment_points = result.times.size();
    Statistics segment_statistics = result.statistics;
    double first_step = 0;
    bool first_step_unjudged = false;
    int first_step_halvings = 0;
    int first_step_retakes = 0;

    // ngspice's first step: a tenth of the smaller of the print step and a
    // hundredth of the run, within the maximum step and a tenth of the first
    // stop, and a tenth of that
    double step = std::min({std::min(tran.stop / 100, tran.step) / 10, max_step, 0.1 * stops.front()}) / 10;
    int halvings = 0;

    auto capacitor_node = [&](int slot) { return transient.slot_node(slot); };
    auto reject = [&](const std::string& node, const std::string& why, double proposal) {
        double time = transient.time() + step;
        if (halvings == settings.halvings)
            throw ConvergenceError(time, node,
                                   "step halved " + std::to_string(settings.halvings) + " times in a row at t = " +
                                       seconds(transient.time()) + ": " + why + " at node " + node);
        ++halvings;
        step = std::min(step / 2, proposal);
        if (step < minimum_step || transient.time() + step == transient.time())
            throw ConvergenceError(time, node,
                                   "step " + seconds(step) + " below the minimum " + seconds(minimum_step) +
                                       " at t = " + seconds(transient.time()) + ": " + why + " at node " + node);
    };

    while (next_stop < stops.size()) {
        double target = stops[next_stop];
        double gap = target - transient.time();
        bool landing = step >= gap;
        if (landing)
            step = gap;
        else if (2 * step > gap)
            step = gap / 2;

        double time = landing ? target : transient.time() + step;
        if (!(time > transient.time()))
            throw ConvergenceError(time, "", "time does not advance from t = " + seconds(transient.time()) +
                                                 " with a step of " + seconds(step));
        bool first = history.times.size() == 1;
        Attempt attempt = transient.attempt_at(time, step, first ? mna::Integration::backward_euler : settings.method);
        if (!attempt.converged) {
            result.statistics.newton_rejections++;
            result.statistics.iterations += attempt.iterations;
            reject(attempt.failed_node,
                   "no convergence in " + std::to_string(settings.newton_iterations) + " Newton iterations", step / 2);
            continue;
        }

        if (first_step_unjudged) {
            ErrorEstimate check = estimate_first_step(history, attempt, settings);

            // a charge that jumps with an ideal source edge gives the same error
            // at any first step, so after the last retake the step stands and
            // the point at the breakpoint leaves the differences
            if (check.ratio > 1 && first_step_retakes == settings.first_step_retakes) {
                history.times.erase(history.times.begin());
                history.charges.erase(history.charges.begin());
                history.currents.erase(history.currents.begin());
                first_step_unjudged = false;
                check.ratio = 0;
            }
            if (check.ratio > 1) {
                ++first_step_retakes;
                std::string node = capacitor_node(check.capacitor);
                std::string name = transient.slot_label(check.capacitor);
                transient.restore(segment_start);
                history = segment_history;
                result.times.resize(segment_points);
                result.values.resize(segment_points);
                result.statistics.accepted = segment_statistics.accepted;
                result.statistics.error_rejections++;
                result.statistics.iterations += attempt.iterations;
                step = first_step;
                halvings = first_step_halvings;
                reject(node, "truncation error of " + name + " over the first step after t = " +
                                 seconds(transient.time()), rescale(first_step, check));
                first_step_halvings = halvings;
                first_step_unjudged = false;
                continue;
            }
            first_step_halvings = 0;
        }

        ErrorEstimate estimate = estimate_error(history, attempt, settings);
        if (estimate.ratio > 1) {
            result.statistics.error_rejections++;
            result.statistics.iterations += attempt.iterations;
            reject(capacitor_node(estimate.capacitor),
                   "truncation error of " + transient.slot_label(estimate.capacitor), rescale(step, estimate));
            continue;
        }

        transient.accept(attempt);
        record(&attempt);
        halvings = 0;
        first_step_unjudged = first;
        if (first)
            first_step = step;
        history.push(attempt.time, attempt.charges, attempt.currents, keep);

        if (landing) {
            ++next_stop;
            history.restart(attempt.time, attempt.charges, attempt.currents);
            segment_start = transient.state();
            segment_history = history;
            segment_points = result.times.size();
            segment_statistics = result.statistics;
            first_step_unjudged = false;
            first_step_halvings = 0;
            first_step_retakes = 0;
            if (next_stop < stops.size()) {
                double next_gap = stops[next_stop] - transient.time();
                step = std::max(0.1 * std::min(step, next_gap), std::min(minimum_step, next_gap));
            }
        } else {
            step = std::min(rescale(step, estimate), max_step);
        }
    }
    return result;
}

}
