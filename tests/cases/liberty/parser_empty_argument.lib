library (empty_argument) {
    wire_load ("Small") {
        fanout_length (1, , 23.5) ;
    }
}
