/* Liberty text for the tests of scrl.libtable, written by hand and cut off inside a table. */
library ("libtable_garbled") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("scrl_inv_1") {
        area : 5.8608;
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise ("slew_by_load") {
                    index_1 ("0.1, 1");
                    values ("0.1, 0.1",
