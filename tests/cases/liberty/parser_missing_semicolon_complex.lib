library (no_semicolon) {
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf)
    current_unit : "1mA" ;
}
