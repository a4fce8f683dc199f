module csi_sequencer_2r (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_en,
    input  logic       decision,
    output logic [3:0] ph_s,
    output logic [3:0] ph_r,
    output logic [3:0] ph_d,
    output logic [3:0] ph_p,
    output logic       strobe,
    output logic       mux_c,
    output logic       mux_f,
    output logic       rng
);

    localparam logic [2:0] LAST_COUNT = 3'd7;
    localparam logic [2:0] OPEN_COUNT = 3'd0;
    localparam logic [2:0] STROBE_COUNT = 3'd1;
    localparam logic [2:0] SELECT_COUNT = 3'd2;

    csi_sequencer phases (
        .clk(clk), .rst_n(rst_n), .comp_en(comp_en),
        .ph_s(ph_s), .ph_r(ph_r), .ph_d(ph_d), .ph_p(ph_p)
    );

    logic [2:0] count, count_next;
    logic       reading, select;
    logic       strobe_next, mux_c_next, mux_f_next, rng_next;

    // range control
    // The count resets to 7 like the sequencer's and steps with it. Strobe and
    // selects follow ph_r, which is high through every armed Read slot, to keep
    // the comparator idle and the mux open in the two slots after reset that
    // read nothing.
    assign count_next = count + 3'd1;
    assign reading    = |ph_r;
    assign select     = reading && (count_next == SELECT_COUNT);

    always_comb begin
        strobe_next = reading && (count_next == STROBE_COUNT);
        mux_c_next  = mux_c;
        mux_f_next  = mux_f;
        rng_next    = rng;
        if (count_next == OPEN_COUNT) begin
            mux_c_next = 1'b0;
            mux_f_next = 1'b0;
        end
        if (select) begin
            mux_c_next = decision;
            mux_f_next = !decision;
            rng_next   = decision;
        end
    end

    // range registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count  <= LAST_COUNT;
            strobe <= 1'b0;
            mux_c  <= 1'b0;
            mux_f  <= 1'b0;
            rng    <= 1'b0;
        end else begin
            count  <= count_next;
            strobe <= strobe_next;
            mux_c  <= mux_c_next;
            mux_f  <= mux_f_next;
            rng    <= rng_next;
        end
    end

endmodule
