library (open_cell) {
    time_unit : "1ns" ;
    cell (last) {
        area : 1 ;
