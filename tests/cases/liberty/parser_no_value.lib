library (no_value) {
    time_unit : ;
}
