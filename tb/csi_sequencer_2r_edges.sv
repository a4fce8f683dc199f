`timescale 1ps / 1ps

module csi_sequencer_2r_edges;

    // stimulus times in ps, set by the two-range sequencer bench to match its deck
    parameter int FIRST_EDGE_PS = 10500;
    parameter int PERIOD_PS = 25000;
    parameter int RELEASE_PS = 300500;
    parameter int COMP_EN_PS = 50000;
    parameter int EDGES = 64;
    // vout_f is above vth from FINE_HIGH_PS to FINE_LOW_PS and again every FINE_PERIOD_PS
    parameter int FINE_HIGH_PS = 1100500;
    parameter int FINE_LOW_PS = 1900500;
    parameter int FINE_PERIOD_PS = 1600000;
    parameter int DECISION_DELAY_PS = 500;
    parameter bit DECISION_START = 1'b0;
    localparam int SETTLE_PS = 1000;
    localparam int SIGNALS = 21;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp_en = 1'b0;
    logic       decision = DECISION_START;
    logic [3:0] ph_s, ph_r, ph_d, ph_p;
    logic       strobe, mux_c, mux_f, rng;
    logic [SIGNALS - 1:0] levels, previous;
    string      names [SIGNALS];

    csi_sequencer_2r dut (
        .clk(clk), .rst_n(rst_n), .comp_en(comp_en), .decision(decision),
        .ph_s(ph_s), .ph_r(ph_r), .ph_d(ph_d), .ph_p(ph_p),
        .strobe(strobe), .mux_c(mux_c), .mux_f(mux_f), .rng(rng)
    );

    assign levels = {decision, rng, mux_f, mux_c, strobe, ph_p, ph_d, ph_r, ph_s};

    initial begin
        #(FIRST_EDGE_PS);
        forever begin
            clk = 1'b1;
            #(PERIOD_PS / 2);
            clk = 1'b0;
            #(PERIOD_PS - PERIOD_PS / 2);
        end
    end

    initial #(COMP_EN_PS) comp_en = 1'b1;
    initial #(RELEASE_PS) rst_n = 1'b1;

    // comparator
    // Each rising strobe latches whether vout_f is above vth, as the bench's fine-bus source gives it.
    function automatic bit fine_above(input longint instant);
        longint offset;
        if (instant < FINE_HIGH_PS) return 1'b0;
        offset = (instant - FINE_HIGH_PS) % FINE_PERIOD_PS;
        return offset < FINE_LOW_PS - FINE_HIGH_PS;
    endfunction

    always @(posedge strobe) begin
        bit next;
        next = fine_above(longint'($time));
        #(DECISION_DELAY_PS);
        decision = next;
    end

    // one line for every level at the release, then every clock edge and the outputs that it moves
    initial begin
        for (int i = 0; i < 4; i++) begin
            names[i]      = $sformatf("ph_s%0d", i);
            names[i + 4]  = $sformatf("ph_r%0d", i);
            names[i + 8]  = $sformatf("ph_d%0d", i);
            names[i + 12] = $sformatf("ph_p%0d", i);
        end
        names[16] = "strobe";
        names[17] = "mux_c";
        names[18] = "mux_f";
        names[19] = "rng";
        names[20] = "decision";

        @(posedge rst_n);
        #1;
        $display("release %0.3f", RELEASE_PS / 1000.0);
        for (int i = 0; i < SIGNALS; i++) $display("level %s %b", names[i], levels[i]);
        previous = levels;

        for (int edge_number = 1; edge_number <= EDGES; edge_number++) begin
            @(posedge clk);
            $display("clock %0d %0.3f", edge_number, $realtime / 1000.0);
            #(SETTLE_PS);
            // an unknown bit is printed as x, which the list reader refuses
            for (int i = 0; i < SIGNALS; i++) begin
                if (levels[i] !== previous[i]) begin
                    if (levels[i] === 1'b1 && previous[i] === 1'b0)
                        $display("rise %0d %s", edge_number, names[i]);
                    else if (levels[i] === 1'b0 && previous[i] === 1'b1)
                        $display("fall %0d %s", edge_number, names[i]);
                    else
                        $display("unknown %0d %s %b", edge_number, names[i], levels[i]);
                end
            end
            previous = levels;
        end

        $display("end %0d", EDGES);
        $finish(0);
    end

endmodule
