library ("bennett_no_direction") {
    cell ("scrl_buf_1") {
        area : 5.8608;
        pin ("A") {
            capacitance : 0.0034;
        }
        pin ("Y") {
            direction : output;
            function : "A";
        }
    }
}
