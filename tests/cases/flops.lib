library ("flops_case") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") {
            capacitance : 0.0018;
        }
        pin ("Q") {
            direction : "output";
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.11");
                    index_2("0.01, 0.11");
                    values("9.0, 9.0", \
                        "9.0, 9.0");
                }
                related_pin : "CLK";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.01, 0.11");
                    values("7.0, 7.0", \
                        "7.0, 7.0");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.01, 0.11");
                    values("0.335, 0.635", \
                        "0.385, 0.685");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.01, 0.11");
                    values("0.26, 0.76", \
                        "0.36, 0.86");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.01, 0.11");
                    values("0.09, 0.49", \
                        "0.09, 0.49");
                }
                related_pin : "CLK";
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.01, 0.11");
                    values("0.18, 0.98", \
                        "0.18, 0.98");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfstp_1") {
        pin ("Q") {
            direction : "output";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.01, 0.11");
                    values("0.335, 0.635", \
                        "0.385, 0.685");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.01, 0.11");
                    values("0.36, 0.86", \
                        "0.46, 0.96");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.01, 0.11");
                    values("0.09, 0.49", \
                        "0.09, 0.49");
                }
                related_pin : "CLK";
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.01, 0.11");
                    values("0.18, 0.98", \
                        "0.18, 0.98");
                }
                timing_type : "rising_edge";
            }
        }
    }
}
