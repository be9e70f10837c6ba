// ============================================================================
// tb_sequencer_reset.sv  asynchronous reset test of the sequencer
// ============================================================================

`timescale 1ps / 1ps

module tb_sequencer_reset;

    localparam int PERIOD = 10000;

    // Octant table, octants 0 to 7 from left to right
    localparam logic [0:7] TABLE_SEL_B = 8'b0011_0011;
    localparam logic [0:7] TABLE_INV_A = 8'b0001_1110;
    localparam logic [0:7] TABLE_INV_B = 8'b0111_1000;

    logic       clk;
    logic       rst_n;
    logic       test;
    logic       down;
    logic       inv_a;
    logic       inv_b;
    logic       sel_b;
    logic       test_en;
    logic [1:0] mux_sel;

    sequencer dut (.*);

    int checks;
    int failures;
    int unknown_outputs;

    // ========================================================================
    // Checks
    // ========================================================================

    // Every output bit is either unknown or compared with its reset value
    task automatic check_reset(string moment);
        logic [5:0] outputs;
        outputs = {inv_a, inv_b, sel_b, test_en, mux_sel};
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            checks++;
            if ($isunknown(outputs[bit_index])) begin
                unknown_outputs++;
                $display("unknown t=%0t ps %s: outputs %b", $time, moment, outputs);
            end else if (outputs[bit_index] !== 1'b0) begin
                failures++;
                $display("mismatch t=%0t ps %s: outputs %b expected 000000", $time, moment, outputs);
            end
        end
    endtask

    // The state to be reset must have been reached
    task automatic check_state(string moment, bit test_mode, int octant, int mux);
        logic [5:0] outputs;
        logic [5:0] expected;
        outputs = {inv_a, inv_b, sel_b, test_en, mux_sel};
        if (test_mode)
            expected = {3'b000, 1'b1, mux[1:0]};
        else
            expected = {TABLE_INV_A[octant], TABLE_INV_B[octant], TABLE_SEL_B[octant], 3'b000};
        checks++;
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            $display("unknown t=%0t ps %s: outputs %b", $time, moment, outputs);
        end else if (outputs !== expected) begin
            failures++;
            $display("mismatch t=%0t ps %s: outputs %b expected %b", $time, moment, outputs, expected);
        end
    endtask

    // ========================================================================
    // Clock
    // ========================================================================

    task automatic rise();
        #(PERIOD / 4) clk = 1'b1;
        #(PERIOD / 4);
    endtask

    task automatic fall();
        #(PERIOD / 4) clk = 1'b0;
        #(PERIOD / 4);
    endtask

    task automatic clocks(int count);
        repeat (count) begin
            rise();
            fall();
        end
    endtask

    // ========================================================================
    // Reset from one state
    // ========================================================================

    // Reset is asserted a quarter period after a rising edge (high_phase) or
    // after a falling edge, and held over two rising edges with the mode
    // inputs at their other value, so that only the reset can hold the outputs.
    task automatic reset_from(string moment, bit test_mode, bit count_down, int steps, bit high_phase);
        int octant;
        int mux;

        test = test_mode;
        down = count_down;
        rst_n = 1'b1;
        clocks(steps);
        octant = test_mode ? 0 : (count_down ? (8 - steps % 8) % 8 : steps % 8);
        mux    = test_mode ? (steps - 1) % 4 : 0;
        check_state({moment, ", before reset"}, test_mode, octant, mux);

        if (high_phase) begin
            rise();
            octant = test_mode ? 0 : (count_down ? (octant + 7) % 8 : (octant + 1) % 8);
            mux    = test_mode ? (mux + 1) % 4 : 0;
            check_state({moment, ", before reset"}, test_mode, octant, mux);
        end
        rst_n = 1'b0;
        #(PERIOD / 20);
        check_reset({moment, ", reset asserted"});
        if (high_phase)
            fall();
        else
            #(PERIOD / 2 - PERIOD / 20);

        test = !test_mode;
        down = !count_down;
        clocks(2);
        check_reset({moment, ", reset held over two clocks"});

        test = 1'b0;
        down = 1'b0;
        rst_n = 1'b1;
        #(PERIOD / 4);
        check_reset({moment, ", reset released"});
    endtask

    // ========================================================================
    // Stimulus
    // ========================================================================

    initial begin
        checks          = 0;
        failures        = 0;
        unknown_outputs = 0;

        // Power-up: rst_n goes from unknown to low with the clock stopped
        clk  = 1'b0;
        test = 1'b0;
        down = 1'b0;
        #(PERIOD / 10);
        rst_n = 1'b0;
        #(PERIOD / 10);
        check_reset("power-up, clock stopped");
        test = 1'b1;
        clocks(2);
        check_reset("power-up, two clocks in test mode");
        test = 1'b0;
        down = 1'b1;
        clocks(2);
        check_reset("power-up, two clocks counting down");
        #(PERIOD / 4);

        // Run mode from every octant, both directions
        for (int steps = 1; steps <= 8; steps++) begin
            reset_from($sformatf("up, %0d clocks", steps), 0, 0, steps, steps % 2);
            reset_from($sformatf("down, %0d clocks", steps), 0, 1, steps, !(steps % 2));
        end

        // Test mode at every mux state
        for (int steps = 1; steps <= 4; steps++) begin
            reset_from($sformatf("test, %0d clocks", steps), 1, 0, steps, 0);
            reset_from($sformatf("test with down, %0d clocks", steps), 1, 1, steps, 1);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
