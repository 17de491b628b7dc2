cell (alone) {
    area : 1 ;
}
