`timescale 1ps / 1ps

module csi_sequencer_edges;

    // stimulus times in ps, set by the sequencer bench to match its deck
    parameter int FIRST_EDGE_PS = 10500;
    parameter int PERIOD_PS = 25000;
    parameter int RELEASE_PS = 300500;
    parameter int COMP_EN_PS = 50000;
    parameter int EDGES = 64;
    localparam int SETTLE_PS = 1000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp_en = 1'b0;
    logic [3:0] ph_s, ph_r, ph_d, ph_p;
    logic [15:0] phases, previous;
    string      names [16];

    csi_sequencer dut (
        .clk(clk), .rst_n(rst_n), .comp_en(comp_en),
        .ph_s(ph_s), .ph_r(ph_r), .ph_d(ph_d), .ph_p(ph_p)
    );

    assign phases = {ph_p, ph_d, ph_r, ph_s};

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

    // one line for every phase level at the release, then every clock edge and the phases that it moves
    initial begin
        for (int i = 0; i < 4; i++) begin
            names[i]      = $sformatf("ph_s%0d", i);
            names[i + 4]  = $sformatf("ph_r%0d", i);
            names[i + 8]  = $sformatf("ph_d%0d", i);
            names[i + 12] = $sformatf("ph_p%0d", i);
        end

        @(posedge rst_n);
        #1;
        $display("release %0.3f", RELEASE_PS / 1000.0);
        for (int i = 0; i < 16; i++) $display("level %s %b", names[i], phases[i]);
        previous = phases;

        for (int edge_number = 1; edge_number <= EDGES; edge_number++) begin
            @(posedge clk);
            $display("clock %0d %0.3f", edge_number, $realtime / 1000.0);
            #(SETTLE_PS);
            // an unknown bit is printed as x, which the list reader refuses
            for (int i = 0; i < 16; i++) begin
                if (phases[i] !== previous[i]) begin
                    if (phases[i] === 1'b1 && previous[i] === 1'b0)
                        $display("rise %0d %s", edge_number, names[i]);
                    else if (phases[i] === 1'b0 && previous[i] === 1'b1)
                        $display("fall %0d %s", edge_number, names[i]);
                    else
                        $display("unknown %0d %s %b", edge_number, names[i], phases[i]);
                end
            end
            previous = phases;
        end

        $display("end %0d", EDGES);
        $finish(0);
    end

endmodule
