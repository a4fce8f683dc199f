`timescale 1ns / 1ps

module sequencer_2r_probe_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic decision = 1'b0;
    logic [3:0] ph_s, ph_r, ph_d, ph_p;
    logic strobe, mux_c, mux_f, rng;
    int failures = 0;
    int unknowns = 0;

    csi_sequencer_2r dut (
        .clk(clk), .rst_n(rst_n), .comp_en(1'b1), .decision(decision),
        .ph_s(ph_s), .ph_r(ph_r), .ph_d(ph_d), .ph_p(ph_p),
        .strobe(strobe), .mux_c(mux_c), .mux_f(mux_f), .rng(rng)
    );

    task automatic expect_range(input logic rng_wanted, input logic mux_f_wanted);
        logic [1:0] actual;
        #5;
        actual = {rng, mux_f};
        if ($isunknown(actual)) unknowns++;
        else if (actual !== {rng_wanted, mux_f_wanted}) failures++;
    endtask

    initial begin
        expect_range(1'b0, 1'b0);
        rst_n = 1'b1;
        decision = 1'b1;
        #5 clk = 1'b1;
        expect_range(1'b1, 1'b0);
        clk = 1'b0;
        decision = 1'b0;
        #5 clk = 1'b1;
        expect_range(1'b0, 1'b1);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
