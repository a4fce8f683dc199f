`timescale 1ns / 1ps

module csi_sequencer_tb;

    localparam real HALF_PERIOD = 12.5;
    localparam int  REPORT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp_en = 1'b1;
    logic [3:0] ph_s, ph_r, ph_d, ph_p;

    csi_sequencer dut (
        .clk(clk), .rst_n(rst_n), .comp_en(comp_en),
        .ph_s(ph_s), .ph_r(ph_r), .ph_d(ph_d), .ph_p(ph_p)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // reference model
    // Edges are counted from the release of reset. Edge number n enters cycle
    // n - 1, whose slot is (n - 1) / 8 and whose ring state is that slot mod 4.
    int   edges = 0;
    logic slot_comp = 1'b0;

    always @(negedge rst_n) edges = 0;

    always @(posedge clk) begin
        if (!rst_n) begin
            edges = 0;
        end else begin
            if (edges % 8 == 0) slot_comp = comp_en;
            edges = edges + 1;
        end
    end

    function automatic logic [15:0] expected_phases();
        logic [3:0] s, r, d, p;
        int cycle, slot, count, role;
        bit armed;
        s = '0; r = '0; d = '1; p = '0;
        if (rst_n && edges > 0) begin
            cycle = edges - 1;
            slot  = cycle / 8;
            count = cycle % 8;
            for (int i = 0; i < 4; i++) begin
                role  = (slot - i + 4) % 4;
                armed = slot > (i + 3) % 4;
                d[i] = 1'b0;
                case (role)
                    0: if (armed) s[i] = 1'b1; else d[i] = 1'b1;
                    1: if (armed) r[i] = 1'b1; else d[i] = 1'b1;
                    2: d[i] = 1'b1;
                    3: if (!slot_comp) d[i] = 1'b1; else if (count < 6) p[i] = 1'b1;
                endcase
            end
        end
        return {s, r, d, p};
    endfunction

    // checks
    int   failures = 0;
    int   unknowns = 0;
    int   checks = 0;
    bit   reset_applied = 1'b0;
    bit   judged = 1'b0;
    logic [3:0] sampled = '0;

    always @(posedge clk) begin
        if (reset_applied) judged = 1'b1;
        if (!rst_n) reset_applied = 1'b1;
    end

    task automatic check_outputs(input string where);
        logic [15:0] actual, wanted;
        actual = {ph_s, ph_r, ph_d, ph_p};
        wanted = expected_phases();
        if (!reset_applied) return;
        checks++;
        if ($isunknown(actual)) begin
            if (judged) unknowns += $countbits(actual, 1'bx, 1'bz);
            return;
        end
        if (actual !== wanted) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("mismatch at %0t ns (%s): s r d p = %b %b %b %b, expected %b %b %b %b",
                         $time, where, ph_s, ph_r, ph_d, ph_p,
                         wanted[15:12], wanted[11:8], wanted[7:4], wanted[3:0]);
        end
        sampled |= ph_s;
    endtask

    always @(negedge clk) check_outputs("mid-cycle");

    always @(negedge rst_n) begin
        #2;
        check_outputs("after reset");
    end

    // stimulus helpers
    task automatic wait_cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    task automatic wait_ring_step();
        forever begin
            @(posedge clk);
            #1;
            if (rst_n && (edges - 1) % 8 == 0) break;
        end
    endtask

    task automatic release_reset();
        @(negedge clk);
        #3 rst_n = 1'b1;
    endtask

    task automatic expect_all_sampled(input string name);
        if (sampled !== 4'b1111) begin
            failures++;
            $display("%s: integrators that never sampled: %b", name, ~sampled);
        end
        sampled = '0;
    endtask

    initial begin
        int seed;
        seed = 17;

        // comp_en high from reset
        comp_en = 1'b1;
        #100 release_reset();
        wait_cycles(6 * 32);
        expect_all_sampled("comp_en high");

        // comp_en low from reset, entered by a reset in mid-slot
        wait_cycles(3);
        #7 rst_n = 1'b0;
        comp_en = 1'b0;
        wait_cycles(3);
        release_reset();
        wait_cycles(6 * 32);
        expect_all_sampled("comp_en low");

        // comp_en changed just before and just after ring steps
        for (int n = 0; n < 8; n++) begin
            wait_ring_step();
            wait_cycles(7);
            @(negedge clk);
            #10 comp_en = ~comp_en;
        end
        for (int n = 0; n < 8; n++) begin
            wait_ring_step();
            #1 comp_en = ~comp_en;
        end

        // comp_en changed mid-slot at random times
        for (int n = 0; n < 200; n++) begin
            wait_cycles(1 + $unsigned($random(seed)) % 11);
            #($unsigned($random(seed)) % 20 + 2) comp_en = ~comp_en;
        end

        // reset in a Precharge gap, then a pulse between edges
        wait_ring_step();
        comp_en = 1'b1;
        wait_ring_step();
        wait_cycles(6);
        #5 rst_n = 1'b0;
        wait_cycles(2);
        release_reset();
        wait_cycles(45);
        @(negedge clk);
        #2 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        sampled = '0;
        wait_cycles(6 * 32);
        expect_all_sampled("after short reset");

        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        if (failures != 0 || unknowns != 0 || checks == 0)
            $fatal(1, "sequencer bench failed");
        $finish(0);
    end

endmodule
