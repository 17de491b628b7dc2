library (open_parenthesis) {
    time_unit : "1ns" ;
    technology ("cmos" ;
}
