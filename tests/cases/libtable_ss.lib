/* Small Liberty library for the tests of scrl.libtable, written by hand, with no scrl_inv_2. */
library ("libtable_ss") {
    time_unit : "1ps";
    capacitive_load_unit (1, ff);
    lu_table_template ("slew_by_load") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    cell ("scrl_inv_1") {
        area : 5.8608;
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("slew_by_load") {
                    index_1 ("100, 1000");
                    index_2 ("1, 50");
                    values ("250, 250", "250, 250");
                }
                cell_fall ("slew_by_load") {
                    index_1 ("100, 1000");
                    index_2 ("1, 50");
                    values ("350, 350", "350, 350");
                }
            }
        }
    }
}
