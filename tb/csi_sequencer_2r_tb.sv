`timescale 1ns / 1ps

module csi_sequencer_2r_tb;

    localparam real HALF_PERIOD = 12.5;
    localparam int  REPORT_LIMIT = 20;
    localparam int  DECISION_DELAY_MAX = 10;
    localparam int  OPENING_ROTATIONS = 6;
    localparam logic [4 * OPENING_ROTATIONS - 1:0] OPENING_DECISIONS = 24'b0011_1100_0101_1010_0000_1111;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp_en = 1'b1;
    logic       decision = 1'bx;
    logic [3:0] ph_s, ph_r, ph_d, ph_p;
    logic       strobe, mux_c, mux_f, rng;

    csi_sequencer_2r dut (
        .clk(clk), .rst_n(rst_n), .comp_en(comp_en), .decision(decision),
        .ph_s(ph_s), .ph_r(ph_r), .ph_d(ph_d), .ph_p(ph_p),
        .strobe(strobe), .mux_c(mux_c), .mux_f(mux_f), .rng(rng)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // comparator
    // Its latch powers up unknown, and each rising strobe sets the next value
    // of the decision pattern after a decision time of 1 to 10 ns.
    bit decisions [$];
    int strobes = 0;
    int decision_seed = 5;

    always @(posedge strobe) begin
        bit next;
        next = (decisions.size() > 0) ? decisions.pop_front() : $unsigned($random(decision_seed)) % 2;
        strobes++;
        #(1 + $unsigned($random(decision_seed)) % DECISION_DELAY_MAX);
        decision = next;
    end

    // reference model
    // Edges are counted from the release of reset. Edge number n enters cycle
    // n - 1, whose slot is (n - 1) / 8 and whose ring state is that slot mod 4.
    int   edges = 0;
    logic slot_comp = 1'b0;
    logic model_rng = 1'b0;

    function automatic logic [15:0] model_phases(input int cycle);
        logic [3:0] s, r, d, p;
        int slot, count, role;
        bit armed;
        s = '0; r = '0; d = '1; p = '0;
        if (cycle >= 0) begin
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

    function automatic bit model_reading(input int cycle);
        logic [15:0] phases;
        phases = model_phases(cycle);
        return cycle >= 0 && phases[11:8] != 4'b0000;
    endfunction

    always @(negedge rst_n) begin
        edges = 0;
        model_rng = 1'b0;
    end

    always @(posedge clk) begin
        if (!rst_n) begin
            edges = 0;
            model_rng = 1'b0;
        end else begin
            if (edges % 8 == 0) slot_comp = comp_en;
            edges = edges + 1;
            if ((edges - 1) % 8 == 2 && model_reading(edges - 1)) model_rng = decision;
        end
    end

    function automatic logic [19:0] expected_outputs();
        int cycle, count;
        logic strobe_wanted, mux_c_wanted, mux_f_wanted;
        cycle = (rst_n && edges > 0) ? edges - 1 : -1;
        count = cycle % 8;
        strobe_wanted = model_reading(cycle) && count == 1;
        mux_c_wanted  = model_reading(cycle) && count >= 2 && model_rng;
        mux_f_wanted  = model_reading(cycle) && count >= 2 && !model_rng;
        return {model_phases(cycle), strobe_wanted, mux_c_wanted, mux_f_wanted, model_rng};
    endfunction

    // checks
    int   failures = 0;
    int   unknowns = 0;
    int   checks = 0;
    bit   reset_applied = 1'b0;
    logic [3:0] sampled = '0;

    // registered ranges seen in each ring slot, and changes of range between slots
    bit   seen_range [4][2];
    bit   seen_change [2];
    int   read_slots = 0;
    logic last_rng = 1'bx;

    always @(posedge clk) if (!rst_n) reset_applied = 1'b1;

    task automatic check_outputs(input string where);
        logic [19:0] actual, wanted;
        actual = {ph_s, ph_r, ph_d, ph_p, strobe, mux_c, mux_f, rng};
        wanted = expected_outputs();
        if (!reset_applied) return;
        checks++;
        if ($isunknown(actual)) begin
            unknowns += $countbits(actual, 1'bx, 1'bz);
            if (unknowns <= REPORT_LIMIT)
                $display("unknown at %0t ns (%s): s r d p = %b %b %b %b, strobe mux_c mux_f rng = %b %b %b %b",
                         $time, where, ph_s, ph_r, ph_d, ph_p, strobe, mux_c, mux_f, rng);
            return;
        end
        if (actual !== wanted) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display({"mismatch at %0t ns (%s): s r d p = %b %b %b %b, strobe mux_c mux_f rng = %b %b %b %b, ",
                          "expected %b %b %b %b, %b %b %b %b"},
                         $time, where, ph_s, ph_r, ph_d, ph_p, strobe, mux_c, mux_f, rng,
                         wanted[19:16], wanted[15:12], wanted[11:8], wanted[7:4],
                         wanted[3], wanted[2], wanted[1], wanted[0]);
        end
        sampled |= ph_s;
    endtask

    always @(negedge clk) check_outputs("mid-cycle");

    always @(negedge rst_n) begin
        #2;
        check_outputs("after reset");
    end

    // coverage of the registered range, taken at count 3 of every Read slot
    always @(negedge clk) begin
        int cycle;
        cycle = edges - 1;
        if (rst_n && edges > 0 && cycle % 8 == 3 && model_reading(cycle) && !$isunknown(model_rng)) begin
            read_slots++;
            seen_range[(cycle / 8) % 4][model_rng] = 1'b1;
            if (last_rng !== 1'bx && last_rng !== model_rng) seen_change[model_rng] = 1'b1;
            last_rng = model_rng;
        end
        if (!rst_n) last_rng = 1'bx;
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

    task automatic wait_count(input int count);
        forever begin
            @(posedge clk);
            #1;
            if (rst_n && (edges - 1) % 8 == count && model_reading(edges - 1)) break;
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

    task automatic expect_coverage();
        for (int slot = 0; slot < 4; slot++)
            for (int value = 0; value < 2; value++)
                if (!seen_range[slot][value]) begin
                    failures++;
                    $display("ring slot %0d never registered rng = %0d", slot, value);
                end
        for (int value = 0; value < 2; value++)
            if (!seen_change[value]) begin
                failures++;
                $display("no change of range to rng = %0d between two Read slots", value);
            end
        if (strobes == 0 || read_slots == 0) begin
            failures++;
            $display("no strobe or no Read slot was seen");
        end
    endtask

    initial begin
        int seed;
        seed = 17;

        // decisions of the first rotations: each value in every slot, held and changed
        for (int slot = 0; slot < 4 * OPENING_ROTATIONS; slot++) decisions.push_back(OPENING_DECISIONS[slot]);

        // comp_en high from reset
        comp_en = 1'b1;
        #100 release_reset();
        wait_cycles(6 * 32);
        expect_all_sampled("comp_en high");

        // reset in the middle of a Read slot, with the coarse range selected
        wait_count(3);
        #5 rst_n = 1'b0;
        wait_cycles(3);
        release_reset();
        wait_cycles(4 * 32);
        expect_all_sampled("after reset in Read");

        // reset while the strobe is high
        wait_count(1);
        #4 rst_n = 1'b0;
        wait_cycles(2);
        release_reset();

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
        expect_coverage();

        $display("strobes = %0d", strobes);
        $display("read_slots = %0d", read_slots);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        if (failures != 0 || unknowns != 0 || checks == 0)
            $fatal(1, "two-range sequencer bench failed");
        $finish(0);
    end

endmodule
