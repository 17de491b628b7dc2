library (unclosed) {
    cell (first) {
        area : 1 ;
    }
    cell (second) {
        pin (A) {
            direction : input ;
        }
    cell (third) {
        area : 3 ;
    }
}
