library (bad_define) {
    time_unit : "1ns" ;
    define (clock_width, library) ;
}
