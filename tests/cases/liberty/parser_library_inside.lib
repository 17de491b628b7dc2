library (outer) {
    time_unit : "1ns" ;
    library (inner) {
        voltage_unit : "1V" ;
    }
}
