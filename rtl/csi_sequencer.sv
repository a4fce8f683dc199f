module csi_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_en,
    output logic [3:0] ph_s,
    output logic [3:0] ph_r,
    output logic [3:0] ph_d,
    output logic [3:0] ph_p
);

    localparam logic [2:0] LAST_COUNT = 3'd7;
    localparam logic [2:0] PRECHARGE_END = 3'd6;

    logic [2:0] count, count_next;
    logic [3:0] ring, ring_next, ring_rotated;
    logic [3:0] armed, armed_next;
    logic       comp, comp_next;
    logic       step;

    logic [3:0] sample_slot, read_slot, precharge_slot;
    logic [3:0] ph_s_next, ph_r_next, ph_d_next, ph_p_next;

    assign ring_rotated = {ring[2:0], ring[3]};

    // next state
    // The ring resets to all zeros, an idle state that the first edge after
    // reset leaves for state 0. Nothing is armed by that edge, because no
    // integrator was precharging in the idle state.
    always_comb begin
        step       = (count == LAST_COUNT);
        count_next = count + 3'd1;
        ring_next  = ring;
        armed_next = armed;
        comp_next  = comp;
        if (step) begin
            ring_next  = (ring == 4'b0000) ? 4'b0001 : ring_rotated;
            armed_next = armed | ring_rotated;
            comp_next  = comp_en;
        end
    end

    // slot of each integrator in the next ring state
    always_comb begin
        for (int i = 0; i < 4; i++) begin
            sample_slot[i]    = ring_next[i];
            read_slot[i]      = ring_next[(i + 1) % 4];
            precharge_slot[i] = ring_next[(i + 3) % 4];
        end
    end

    // decoded phases
    // An integrator discharges whenever it is not sampling, reading or in a
    // compensated Precharge. Counts 6 and 7 of that Precharge leave all four
    // phases low while SW2 and SW3 settle the loop.
    always_comb begin
        ph_s_next = sample_slot & armed_next;
        ph_r_next = read_slot & armed_next;
        ph_p_next = (count_next < PRECHARGE_END) ? (precharge_slot & {4{comp_next}}) : 4'b0000;
        ph_d_next = ~(ph_s_next | ph_r_next | (precharge_slot & {4{comp_next}}));
    end

    // state and phase registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= LAST_COUNT;
            ring  <= 4'b0000;
            armed <= 4'b0000;
            comp  <= 1'b0;
            ph_s  <= 4'b0000;
            ph_r  <= 4'b0000;
            ph_d  <= 4'b1111;
            ph_p  <= 4'b0000;
        end else begin
            count <= count_next;
            ring  <= ring_next;
            armed <= armed_next;
            comp  <= comp_next;
            ph_s  <= ph_s_next;
            ph_r  <= ph_r_next;
            ph_d  <= ph_d_next;
            ph_p  <= ph_p_next;
        end
    end

endmodule
