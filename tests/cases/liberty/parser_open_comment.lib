library (open_comment) {
    time_unit : "1ns" ;
    current_unit : "1mA" ;
    /* voltage_unit : "1V" ;
}
