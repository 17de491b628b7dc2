/* groups, attributes and comments of every kind the reader takes,
   with { braces } and "quotes" inside this comment */
library ("nested") {
    define (clock_width, library, string) ;
    delay_model : table_lookup ;
    bus_naming_style : "%s[%d]" ;  // a comment after an attribute
    technology ("cmos") ;
    capacitive_load_unit (1.0, "pf") ;
    clock_width : "0.4" ;
    wire_load ("Small") {
        fanout_length (1, 23.5) ;
        fanout_length (2, 32.25) ;
    }
    input_voltage (cmos) {
        vil : 0.3 * VDD ;
    }
    cell ("first") {
        area : 3.5 ;
        function_note : "A & \
B" ;
        pin (d[3:0]) {
            direction : input ;
        }
        pin ("Y") {
            direction : output ;
            timing () {
                related_pin : "A" ;
                cell_rise ("delay_template") {
                    index_1 ("1, 2") ;
                    values ("1.5, 2.5", \
                            "3.5, 4.5") ;
                }
            }
        }
    }
    /* a closing brace } in a comment
       and one in a string: */ note : "}" ;
    revision : 2 ;
    max_fanout : \
        12 ;
}
