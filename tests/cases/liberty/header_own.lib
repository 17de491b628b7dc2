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
        voltage : 1600 ;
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
    cell (own_inverter) {
        area : 2 ;
        pin (A) {
            direction : input ;
            capacitance : 0.5 ;
        }
        pin (Y) {
            direction : output ;
            function : "!A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise (delay_2x3) {
                    index_1 ("5, 50") ;
                    index_2 ("1, 4, 16") ;
                    values ("11, 12, 13", \
                            "21, 22, 23") ;
                }
                cell_fall (delay_2x3) {
                    index_1 ("6, 60") ;
                    index_2 ("2, 8, 32") ;
                    values ("14, 15, 16", \
                            "24, 25, 26") ;
                }
                rise_transition (delay_2x3) {
                    index_1 ("7, 70") ;
                    index_2 ("3, 9, 27") ;
                    values ("17, 18, 19", \
                            "27, 28, 29") ;
                }
            }
        }
    }
    cell (own_mux) {
        pin (A) {
            direction : input ;
        }
        pin (S) {
            direction : input ;
        }
        pin (Z) {
            direction : output ;
            timing () {
                related_pin : "A" ;
                when : "S" ;
                cell_rise (delay_2x3) {
                    index_1 ("1, 2") ;
                    index_2 ("10, 20, 30") ;
                    values ("1, 1, 1", "1, 1, 1") ;
                }
            }
            timing () {
                related_pin : "A" ;
                when : "!S" ;
                cell_rise (delay_2x3) {
                    index_1 ("3, 4") ;
                    index_2 ("40, 50, 60") ;
                    values ("1, 1, 1", "1, 1, 1") ;
                }
            }
            timing () {
                related_pin : "A S" ;
                cell_rise (delay_2x3) {
                    index_1 ("5, 6") ;
                    index_2 ("70, 80, 90") ;
                    values ("1, 1, 1", "1, 1, 1") ;
                }
                cell_fall (delay_2x3) {
                    index_2 ("70, 80, 90") ;
                    values ("1, 1, 1", "1, 1, 1") ;
                }
            }
        }
    }
    cell (own_flaws) {
        /* skipped cells must pass over { in comments and "}" in strings */
        cell_footprint : "}" ;
        pin (A) {
            direction : input ;
        }
        pin (B) {
            direction : input ;
        }
        pin (Y) {
            direction : output ;
            timing () {
                related_pin : "A" ;
                cell_rise (delay_2x3) {
                    index_1 ("5, 5") ;
                    index_2 ("1, 2, 3") ;
                    values ("1, 1, 1", "1, 1, 1") ;
                }
                cell_fall (no_such_template) {
                    index_1 ("5, 6") ;
                    values ("1, 1") ;
                }
            }
            timing () {
                related_pin : "B" ;
                cell_rise (delay_2x3) {
                    index_1 ("7, 8") ;
                    index_2 ("1, 2, 3") ;
                    values ("1, 1, 1", "1, 1, 1") ;
                }
            }
            timing () {
                related_pin : "B" ;
                cell_rise (delay_2x3) {
                    index_1 ("9, 10") ;
                    index_2 ("1, 2, 3") ;
                    values ("1, 1, 1", "1, 1, 1") ;
                }
            }
            timing () {
                related_pin : "C" ;
                cell_rise (power_3) {
                    index_1 ("1, 2") ;
                    index_2 ("1, 2") ;
                    index_3 ("1, 2") ;
                    values ("1, 1", "1, 1", "1, 1", "1, 1") ;
                }
                cell_fall () {
                    index_1 ("1, 2") ;
                    values ("1, 1") ;
                }
            }
        }
    }
    lu_table_template (power_3) {
        variable_1 : input_transition_time ;
        variable_2 : total_output_net_capacitance ;
        variable_3 : related_out_total_output_net_capacitance ;
        index_1 ("1, 2") ;
        index_2 ("1, 2") ;
        index_3 ("1, 2") ;
    }
    revision : 3 ;
}
