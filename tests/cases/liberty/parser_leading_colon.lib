library (leading_colon) {
    time_unit : "1ns" ;
    : "1V" ;
}
