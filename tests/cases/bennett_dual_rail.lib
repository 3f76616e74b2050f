library ("bennett_dual_rail") {
    cell ("scrl_tie_1") {
        area : 7.8144;
        pin ("HI") {
            direction : output;
            function : "1";
        }
        pin ("LO") {
            direction : output;
            function : "0";
        }
    }
    cell ("scrl_inv_1") {
        area : 5.8608;
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
        }
    }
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
        }
        pin ("Y_N") {
            direction : output;
            function : "!(A_N | B_N)";
        }
    }
}
