#include "tran/waveform.h"

#include <algorithm>
#include <cmath>

namespace windowfit::tran {

namespace {

struct Pulse {
    double low;
    double high;
    double delay;
    double rise;
    double fall;
    double width;
    double period;
};

Pulse pulse_of(const mna::Waveform& waveform, const PulseDefaults& defaults)
{
    const auto& values = waveform.parameters;
    auto given = [&](size_t index, double otherwise) {
        return values.size() > index && values[index] != 0.0 ? values[index] : otherwise;
    };
    return {values.at(0),
            values.at(1),
            values.size() > 2 ? values[2] : 0.0,
            given(3, defaults.step),
            given(4, defaults.step),
            given(5, defaults.stop),
            given(6, defaults.stop)};
}

double pulse_value(const Pulse& pulse, double time)
{
    time -= pulse.delay;
    if (time > pulse.period)
        time -= pulse.period * std::floor(time / pulse.period);
    if (time <= 0 || time >= pulse.rise + pulse.width + pulse.fall)
        return pulse.low;
    if (time >= pulse.rise && time <= pulse.rise + pulse.width)
        return pulse.high;
    if (time < pulse.rise)
        return pulse.low + (pulse.high - pulse.low) * time / pulse.rise;
    return pulse.high + (pulse.low - pulse.high) * (time - pulse.rise - pulse.width) / pulse.fall;
}

double pwl_value(const std::vector<double>& values, double time)
{
    size_t pairs = values.size() / 2;
    if (time <= values[0])
        return values[1];
    for (size_t index = 0; index + 1 < pairs; ++index) {
        double start = values[2 * index];
        double end = values[2 * index + 2];
        if (time <= end) {
            double share = (time - start) / (end - start);
            return values[2 * index + 1] + share * (values[2 * index + 3] - values[2 * index + 1]);
        }
    }
    return values[2 * pairs - 1];
}

}

double source_value(const mna::Waveform& waveform, double time, const PulseDefaults& defaults)
{
    if (waveform.shape == mna::Waveform::Shape::pwl)
        return pwl_value(waveform.parameters, time);
    return pulse_value(pulse_of(waveform, defaults), time);
}

std::vector<double> breakpoints(const mna::Waveform& waveform, const PulseDefaults& defaults)
{
    std::vector<double> times;
    if (waveform.shape == mna::Waveform::Shape::pwl) {
        for (size_t index = 0; index + 1 < waveform.parameters.size(); index += 2)
            times.push_back(waveform.parameters[index]);
    } else {
        Pulse pulse = pulse_of(waveform, defaults);
        double corners[] = {0, pulse.rise, pulse.rise + pulse.width, pulse.rise + pulse.width + pulse.fall};
        // each period from the delay by multiplication, so rounding does not pile up over periods
        for (long period = 0;; ++period) {
            double start = pulse.delay + static_cast<double>(period) * pulse.period;
            if (start >= defaults.stop)
                break;
            for (double corner : corners)
                times.push_back(start + corner);
        }
    }

    times.erase(std::remove_if(times.begin(), times.end(), [&](double time) { return time <= 0 || time > defaults.stop; }),
                times.end());
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());
    return times;
}

}
