library ("buffer_case") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__buf_4") {
        pin ("A") {
            capacitance : 0.018;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.51");
                    index_2("0.01, 0.21");
                    values("0.12, 0.32", \
                        "0.12, 0.32");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.51");
                    index_2("0.01, 0.21");
                    values("0.10, 0.30", \
                        "0.10, 0.30");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 0.51");
                    index_2("0.01, 0.21");
                    values("0.05, 0.25", \
                        "0.05, 0.25");
                }
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.51");
                    index_2("0.01, 0.21");
                    values("0.06, 0.26", \
                        "0.06, 0.26");
                }
                timing_sense : "positive_unate";
            }
        }
    }
}
