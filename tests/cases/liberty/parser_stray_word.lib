library (stray) {
    time_unit : "1ns" ;
    /* the comment closes early */
 *
    voltage_unit : "1V" ;
}
