#include "measure/recursion.h"

#include <algorithm>
#include <stdexcept>

namespace windowfit::measure {

double ladder_input(const Ladder& ladder, double time)
{
    return ladder.swing * std::clamp(time / ladder.ramp, 0.0, 1.0);
}

std::vector<std::vector<double>> ladder_recursion(const Ladder& ladder, mna::Integration method, double step,
                                                  int steps)
{
    if (ladder.sections < 1 || step <= 0 || steps < 1)
        throw std::invalid_argument("a ladder recursion needs a section, a positive step and a step count");

    // C dv/dt = -G v + b(t), with G tridiagonal
    size_t size = static_cast<size_t>(ladder.sections);
    double g = 1.0 / ladder.resistance;
    std::vector<double> diagonal(size, 2 * g);
    diagonal[size - 1] = g;
    double off = -g;

    // left side: c C/h + G with c = 1 (backward Euler) or 2 (trapezoidal)
    bool trapezoidal = method == mna::Integration::trapezoidal;
    double mass = (trapezoidal ? 2 : 1) * ladder.capacitance / step;

    std::vector<std::vector<double>> voltages(1, std::vector<double>(size, 0.0));
    std::vector<double> upper(size), right(size);
    for (int index = 1; index <= steps; ++index) {
        const std::vector<double>& last = voltages.back();
        double drive_now = ladder_input(ladder, index * step) * g;
        double drive_then = ladder_input(ladder, (index - 1) * step) * g;

        for (size_t node = 0; node < size; ++node) {
            double value = mass * last[node];
            if (trapezoidal) {
                double coupled = diagonal[node] * last[node];
                if (node > 0)
                    coupled += off * last[node - 1];
                if (node + 1 < size)
                    coupled += off * last[node + 1];
                value -= coupled;
            }
            right[node] = value;
        }
        right[0] += trapezoidal ? drive_now + drive_then : drive_now;

        // tridiagonal elimination
        std::vector<double> next(size);
        double pivot = mass + diagonal[0];
        upper[0] = off / pivot;
        right[0] /= pivot;
        for (size_t node = 1; node < size; ++node) {
            pivot = mass + diagonal[node] - off * upper[node - 1];
            upper[node] = off / pivot;
            right[node] = (right[node] - off * right[node - 1]) / pivot;
        }
        next[size - 1] = right[size - 1];
        for (size_t node = size - 1; node-- > 0;)
            next[node] = right[node] - upper[node] * next[node + 1];
        voltages.push_back(next);
    }
    return voltages;
}

}
