// ============================================================================
// sequencer.sv  octant counter and test mux stepper
// ============================================================================

// The ngspice co-simulation advances Icarus in whole time units, so the unit
// is kept at 1 ps to leave the clock edges where the testbench puts them.
`timescale 1ps / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       down,
    output logic       inv_a,
    output logic       inv_b,
    output logic       sel_b,
    output logic       test_en,
    output logic [1:0] mux_sel
);

    logic [2:0] octant;
    logic [2:0] octant_next;
    logic [1:0] mux_next;
    logic       sel_b_next;
    logic       inv_a_next;
    logic       inv_b_next;

    // Next octant
    // The first clock in run mode after test mode loads octant 0, as the
    // first clock in test mode loads mux state 0.
    always_comb begin
        if (test || test_en)
            octant_next = 3'd0;
        else if (down)
            octant_next = octant - 3'd1;
        else
            octant_next = octant + 3'd1;
    end

    // Next mux state
    always_comb begin
        if (test && test_en)
            mux_next = mux_sel + 2'd1;
        else
            mux_next = 2'd0;
    end

    // Switch states of the next octant
    always_comb begin
        case (octant_next)
            3'd0:    {sel_b_next, inv_a_next, inv_b_next} = 3'b000;
            3'd1:    {sel_b_next, inv_a_next, inv_b_next} = 3'b001;
            3'd2:    {sel_b_next, inv_a_next, inv_b_next} = 3'b101;
            3'd3:    {sel_b_next, inv_a_next, inv_b_next} = 3'b111;
            3'd4:    {sel_b_next, inv_a_next, inv_b_next} = 3'b011;
            3'd5:    {sel_b_next, inv_a_next, inv_b_next} = 3'b010;
            3'd6:    {sel_b_next, inv_a_next, inv_b_next} = 3'b110;
            default: {sel_b_next, inv_a_next, inv_b_next} = 3'b100;
        endcase
    end

    // Registers
    // The outputs are loaded from the next octant, so they change on the same
    // edge as the counter and leave the chip straight from flip-flops.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            octant  <= 3'd0;
            sel_b   <= 1'b0;
            inv_a   <= 1'b0;
            inv_b   <= 1'b0;
            test_en <= 1'b0;
            mux_sel <= 2'd0;
        end else begin
            octant  <= octant_next;
            test_en <= test;
            mux_sel <= mux_next;
            sel_b   <= sel_b_next & ~test;
            inv_a   <= inv_a_next & ~test;
            inv_b   <= inv_b_next & ~test;
        end
    end

endmodule
