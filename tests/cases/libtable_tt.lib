/* Small Liberty library for the tests of scrl.libtable, written by hand. */
library ("libtable_tt") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template ("slew_by_load") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    lu_table_template ("load_by_slew") {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
    }
    lu_table_template ("slew_by_length") {
        variable_1 : input_net_transition;
        variable_2 : output_net_length;
    }

    /* rise over slew (rows) and load (columns), fall twice the rise and written load first */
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
                timing_type : combinational;
                cell_rise ("slew_by_load") {
                    index_1 ("0.1, 0.3, 1");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.10, 0.40, 1.50", \
                            "0.20, 0.70, 2.00", \
                            "0.50, 1.00, 3.00");
                }
                cell_fall ("load_by_slew") {
                    index_1 ("0.001, 0.01, 0.05");
                    index_2 ("0.1, 0.3, 1");
                    values ("0.20, 0.40, 1.00", \
                            "0.80, 1.40, 2.00", \
                            "3.00, 4.00, 6.00");
                }
            }
        }
    }

    cell ("scrl_inv_2") {
        area : 7.3260;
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
                cell_fall ("slew_by_load") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.3, 0.3", "0.3, 0.3");
                }
            }
        }
    }

    /* A is the slower rise, B the slower fall */
    cell ("pick_ab") {
        area : 1;
        pin ("A") {
            direction : input;
        }
        pin ("B") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                cell_rise ("slew_by_load") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.5, 0.5", "0.5, 0.5");
                }
                cell_fall ("slew_by_load") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.2, 0.2", "0.2, 0.2");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                cell_rise ("slew_by_load") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.4, 0.4", "0.4, 0.4");
                }
                cell_fall ("slew_by_load") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.6, 0.6", "0.6, 0.6");
                }
            }
        }
    }

    /* the same arcs as pick_ab, B first */
    cell ("pick_ba") {
        area : 1;
        pin ("A") {
            direction : input;
        }
        pin ("B") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "B";
                when : "A";
                cell_rise ("slew_by_load") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.4, 0.4", "0.4, 0.4");
                }
                cell_fall ("slew_by_load") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.6, 0.6", "0.6, 0.6");
                }
            }
            timing () {
                related_pin : "A";
                cell_rise ("slew_by_load") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.5, 0.5", "0.5, 0.5");
                }
                cell_fall ("slew_by_load") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.2, 0.2", "0.2, 0.2");
                }
            }
        }
    }

    cell ("tie") {
        area : 2;
        pin ("HI") {
            direction : output;
            function : "1";
        }
        pin ("LO") {
            direction : output;
            function : "0";
        }
    }

    cell ("no_fall") {
        area : 1;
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

    cell ("no_arc") {
        area : 1;
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
        }
    }

    cell ("by_length") {
        area : 1;
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("slew_by_length") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                cell_fall ("slew_by_length") {
                    index_1 ("0.1, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
        }
    }
}
