time_unit : "1ns" ;
library (late) {
    voltage_unit : "1V" ;
}
