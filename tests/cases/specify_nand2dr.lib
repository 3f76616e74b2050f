library ("specify_nand2dr") {
    time_unit : "1ns";
    cell ("scrl_nand2dr_1") {
        pin ("A") {
            direction : input;
        }
        pin ("A_N") {
            direction : input;
        }
        pin ("B") {
            direction : input;
        }
        pin ("B_N") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "!(A & B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("t") {
                    index_1 ("0.1, 1");
                    index_2 ("0.01, 0.1");
                    values ("0.11, 0.61", "0.12, 0.62");
                }
                cell_fall ("t") {
                    index_1 ("0.1, 1");
                    index_2 ("0.01, 0.1");
                    values ("0.13, 0.63", "0.14, 0.64");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise ("t") {
                    index_1 ("0.1, 1");
                    index_2 ("0.01, 0.1");
                    values ("0.21, 0.71", "0.22, 0.72");
                }
                cell_fall ("t") {
                    index_1 ("0.1, 1");
                    index_2 ("0.01, 0.1");
                    values ("0.23, 0.73", "0.24, 0.74");
                }
            }
        }
        pin ("Y_N") {
            direction : output;
            function : "!(A_N | B_N)";
            timing () {
                related_pin : "A_N";
                timing_sense : negative_unate;
                cell_rise ("t") {
                    index_1 ("0.1, 1");
                    index_2 ("0.01, 0.1");
                    values ("0.31, 0.81", "0.32, 0.82");
                }
                cell_fall ("t") {
                    index_1 ("0.1, 1");
                    index_2 ("0.01, 0.1");
                    values ("0.33, 0.83", "0.34, 0.84");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : negative_unate;
                cell_rise ("t") {
                    index_1 ("0.1, 1");
                    index_2 ("0.01, 0.1");
                    values ("0.41, 0.91", "0.42, 0.92");
                }
                cell_fall ("t") {
                    index_1 ("0.1, 1");
                    index_2 ("0.01, 0.1");
                    values ("0.43, 0.93", "0.44, 0.94");
                }
            }
        }
    }
}
