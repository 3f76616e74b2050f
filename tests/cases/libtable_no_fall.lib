/* Small Liberty library for the tests of scrl.libtable, written by hand, with no cell_fall on scrl_inv_1. */
library ("libtable_no_fall") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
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
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
        }
    }
}
