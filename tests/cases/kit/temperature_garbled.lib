library ("sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 2x5.00000000;
        tree_type : "balanced_tree";
    }
    /* Wire load tables */
    cell ("sky130_fd_sc_hd__inv_1") {
    }
}
