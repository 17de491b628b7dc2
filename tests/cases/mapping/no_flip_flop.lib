library ("mapping_no_flip_flop") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions (tt_025C_1v80) {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : tt_025C_1v80;
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0);

    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.0");
        index_2 ("0.001, 0.1");
    }
    lu_table_template (constraint_2x2) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 1.0");
        index_2 ("0.01, 1.0");
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : VPWR; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : VGND; }
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.07;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { values ("0.021, 0.520", "0.110, 0.640"); }
                cell_fall (delay_2x2) { values ("0.017, 0.310", "0.120, 0.480"); }
                rise_transition (delay_2x2) { values ("0.018, 0.990", "0.150, 1.020"); }
                fall_transition (delay_2x2) { values ("0.012, 0.560", "0.110, 0.610"); }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.26;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : VPWR; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : VGND; }
        pin ("A") {
            direction : input;
            capacitance : 0.0090;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.31;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { values ("0.016, 0.150", "0.095, 0.290"); }
                cell_fall (delay_2x2) { values ("0.013, 0.095", "0.105, 0.230"); }
                rise_transition (delay_2x2) { values ("0.012, 0.270", "0.140, 0.330"); }
                fall_transition (delay_2x2) { values ("0.009, 0.160", "0.100, 0.220"); }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.75;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : VPWR; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : VGND; }
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            max_capacitance : 0.07;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { values ("0.024, 0.560", "0.125, 0.690"); }
                cell_fall (delay_2x2) { values ("0.028, 0.470", "0.150, 0.640"); }
                rise_transition (delay_2x2) { values ("0.021, 1.050", "0.160, 1.090"); }
                fall_transition (delay_2x2) { values ("0.020, 0.820", "0.140, 0.880"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { values ("0.022, 0.540", "0.115, 0.670"); }
                cell_fall (delay_2x2) { values ("0.025, 0.450", "0.135, 0.610"); }
                rise_transition (delay_2x2) { values ("0.020, 1.040", "0.155, 1.080"); }
                fall_transition (delay_2x2) { values ("0.018, 0.800", "0.130, 0.860"); }
            }
        }
    }
}
