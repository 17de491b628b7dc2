#include "measure/tran_compare.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace windowfit::measure {

double bound_share(double value, double reference, const CrossingBound& bound)
{
    return std::abs(value - reference) / std::max(bound.share * std::abs(reference), bound.floor);
}

std::vector<CrossingError> compare_crossings(const std::vector<tran::MeasuredValue>& windowfit,
                                             const std::map<std::string, double>& ngspice, const std::string& label)
{
    std::vector<CrossingError> errors;
    for (const auto& measured : windowfit) {
        auto found = ngspice.find(measured.name);
        if (found == ngspice.end())
            throw std::runtime_error(label + ": ngspice printed no value for " + measured.name);
        errors.push_back({measured.name, measured.value, found->second,
                          bound_share(measured.value, found->second, crossing_gate),
                          bound_share(measured.value, found->second, crossing_target)});
    }
    return errors;
}

const CrossingError& worst_crossing(const std::vector<CrossingError>& errors)
{
    if (errors.empty())
        throw std::runtime_error("no crossing to compare");
    auto worst = errors.begin();
    for (auto row = errors.begin(); row != errors.end(); ++row)
        if (row->gate_share > worst->gate_share || std::isnan(row->gate_share))
            worst = row;
    return *worst;
}

PeakError compare_peak(const std::string& name, double windowfit, double ngspice, double rail,
                       const std::string& label)
{
    if (!std::isfinite(windowfit) || !std::isfinite(ngspice) || !std::isfinite(rail))
        throw std::runtime_error(label + ": " + name + " is not a finite voltage");
    double bound = std::max(peak_gate.share * std::abs(ngspice - rail), peak_gate.floor);
    return {name, windowfit, ngspice, rail, std::abs(windowfit - ngspice) / bound};
}

const PeakError& worst_peak(const std::vector<PeakError>& errors)
{
    if (errors.empty())
        throw std::runtime_error("no peak to compare");
    auto worst = errors.begin();
    for (auto row = errors.begin(); row != errors.end(); ++row)
        if (row->share > worst->share)
            worst = row;
    return *worst;
}

}
