#include "tran/diode.h"

#include <cmath>

namespace windowfit::tran {

DiodeState diode_state(const mna::DiodeModel& model, double voltage)
{
    double emission_voltage = model.emission * thermal_voltage;
    double saturation = model.saturation_current;

    if (voltage >= -3 * emission_voltage) {
        double exponential = std::exp(voltage / emission_voltage);
        return {saturation * (exponential - 1) + junction_gmin * voltage,
                saturation * exponential / emission_voltage + junction_gmin};
    }

    double cube = 3 * emission_voltage / (voltage * M_E);
    cube = cube * cube * cube;
    return {-saturation * (1 + cube) + junction_gmin * voltage, saturation * 3 * cube / voltage + junction_gmin};
}

}
