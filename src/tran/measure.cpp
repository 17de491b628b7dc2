#include "tran/measure.h"

#include <algorithm>

#include <cstdio>
#include <stdexcept>

namespace windowfit::tran {

namespace {

// ngspice's rule: a sample is below the level or not, and the side changes
// when a sample reaches the level from the other side, so a sample exactly at
// the level ends a rise and can start a fall
struct Event {
    size_t index;
    bool rising;
};

std::vector<Event> events(const std::vector<double>& times, const std::vector<double>& values, double level,
                          double start)
{
    std::vector<Event> found;
    size_t first = 0;
    while (first < times.size() && times[first] < start)
        ++first;
    if (first >= times.size())
        return found;
    bool below = values[first] < level;
    for (size_t index = first + 1; index < times.size(); ++index) {
        if (below && values[index] >= level) {
            below = false;
            found.push_back({index, true});
        } else if (!below && values[index] <= level) {
            below = true;
            found.push_back({index, false});
        }
    }
    return found;
}

bool counts(const Event& event, spice::Edge edge)
{
    return edge == spice::Edge::cross || (edge == spice::Edge::rise) == event.rising;
}

const char* edge_name(spice::Edge edge)
{
    switch (edge) {
    case spice::Edge::rise: return "rise";
    case spice::Edge::fall: return "fall";
    case spice::Edge::cross: return "cross";
    }
    return "";
}

double find(const spice::Deck& deck, const Result& result, const spice::Measurement& measurement,
            const spice::Crossing& crossing)
{
    std::vector<double> voltage = result.node_voltage(crossing.node);
    std::string where = deck.file + ":" + std::to_string(measurement.line) + ": measurement " + measurement.name +
                        ": v(" + deck.circuit.node_name(crossing.node) + ")";
    std::optional<double> time;
    try {
        time = crossing_time(result.times, voltage, crossing.value, crossing.edge, crossing.count, result.start);
    } catch (const std::domain_error& error) {
        throw MeasurementError(measurement.name, where + " " + error.what());
    }
    if (time)
        return *time;

    char level[32];
    std::snprintf(level, sizeof level, "%g", crossing.value);
    int found = crossing_count(result.times, voltage, crossing.value, crossing.edge, result.start);
    throw MeasurementError(measurement.name, where + " does not reach " + level + " on " + edge_name(crossing.edge) +
                                                 " " + std::to_string(crossing.count) + " (" + std::to_string(found) +
                                                 " found)");
}

}

std::optional<double> crossing_time(const std::vector<double>& times, const std::vector<double>& values, double level,
                                    spice::Edge edge, int count, double start)
{
    int seen = 0;
    for (const Event& event : events(times, values, level, start)) {
        if (!counts(event, edge) || ++seen != count)
            continue;
        double before = values[event.index - 1];
        double after = values[event.index];
        if (before == after) {
            char text[120];
            std::snprintf(text, sizeof text, "sits at the level from %.6g s to %.6g s, so the crossing has no one time",
                          times[event.index - 1], times[event.index]);
            throw std::domain_error(text);
        }
        return times[event.index - 1] + (level - before) / (after - before) * (times[event.index] - times[event.index - 1]);
    }
    return std::nullopt;
}

int crossing_count(const std::vector<double>& times, const std::vector<double>& values, double level, spice::Edge edge,
                   double start)
{
    int seen = 0;
    for (const Event& event : events(times, values, level, start))
        if (counts(event, edge))
            ++seen;
    return seen;
}

MeasurementError::MeasurementError(std::string name, const std::string& message)
    : std::runtime_error(message), measurement(std::move(name))
{
}

std::vector<MeasuredValue> measure(const spice::Deck& deck, const Result& result)
{
    std::vector<MeasuredValue> values;
    for (const auto& measurement : deck.measurements) {
        if (measurement.extremum != spice::Extremum::none) {
            std::vector<double> voltages = result.node_voltage(measurement.trigger.node);
            bool highest = measurement.extremum == spice::Extremum::max;
            double extreme = highest ? *std::max_element(voltages.begin(), voltages.end())
                                     : *std::min_element(voltages.begin(), voltages.end());
            values.push_back({measurement.name, extreme});
            continue;
        }
        double trigger = find(deck, result, measurement, measurement.trigger);
        if (measurement.when) {
            values.push_back({measurement.name, trigger});
            continue;
        }
        double target = find(deck, result, measurement, measurement.target);
        values.push_back({measurement.name, target - trigger});
    }
    return values;
}

}
