library (extra) {
    cell (first) {
        area : 1 ;
    }
    }
}
