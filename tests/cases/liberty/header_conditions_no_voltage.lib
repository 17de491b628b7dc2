library (own_header) {
    delay_model : table_lookup ;
    time_unit : "1ps" ;
    voltage_unit : "1mV" ;
    current_unit : "1uA" ;
    leakage_power_unit : "1pW" ;
    pulling_resistance_unit : "1ohm" ;
    capacitive_load_unit (10, ff) ;
    input_threshold_pct_rise : 45 ;
    input_threshold_pct_fall : 55 ;
    output_threshold_pct_rise : 48 ;
    output_threshold_pct_fall : 52 ;
    slew_lower_threshold_pct_rise : 10 ;
    slew_upper_threshold_pct_rise : 90 ;
    slew_lower_threshold_pct_fall : 30 ;
    slew_upper_threshold_pct_fall : 70 ;
    default_max_transition : 750 ;
    default_operating_conditions : slow_hot ;
    operating_conditions (fast_cold) {
        process : 0.9 ;
        voltage : 1950 ;
        temperature : -40 ;
    }
    operating_conditions (slow_hot) {
        process : 1.1 ;
        temperature : 100 ;
    }
    lu_table_template (delay_2x3) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1, 2") ;
        index_2 ("1, 2, 3") ;
    }
    lu_table_template (hold_2) {
        variable_1 : related_pin_transition ;
        index_1 ("1, 2") ;
    }
}
