// ============================================================================
// tb_sequencer.sv  self-checking testbench of the sequencer
// ============================================================================

`timescale 1ps / 1ps

module tb_sequencer;

    localparam int PERIOD = 10000;
    localparam int SEED   = 1;

    // Octant table, octants 0 to 7 from left to right
    localparam logic [0:7] TABLE_SEL_B = 8'b0011_0011;
    localparam logic [0:7] TABLE_INV_A = 8'b0001_1110;
    localparam logic [0:7] TABLE_INV_B = 8'b0111_1000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test;
    logic       down;
    logic       inv_a;
    logic       inv_b;
    logic       sel_b;
    logic       test_en;
    logic [1:0] mux_sel;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ========================================================================
    // Reference model
    // ========================================================================

    int unsigned model_octant;
    int unsigned model_mux;
    bit          model_test;
    int          checks;
    int          failures;
    int          cycle;

    function automatic void model_reset();
        model_octant = 0;
        model_mux    = 0;
        model_test   = 0;
    endfunction

    // Leaving test mode restarts the count at octant 0, and entering it
    // restarts the mux stepper at state 0.
    function automatic void model_clock(bit test_now, bit down_now);
        if (test_now) begin
            model_mux    = model_test ? (model_mux + 1) % 4 : 0;
            model_octant = 0;
        end else begin
            if (model_test)
                model_octant = 0;
            else if (down_now)
                model_octant = (model_octant + 7) % 8;
            else
                model_octant = (model_octant + 1) % 8;
            model_mux = 0;
        end
        model_test = test_now;
    endfunction

    // ========================================================================
    // Coverage
    // ========================================================================

    int steps_up [8];
    int steps_down [8];
    int mux_states [4];
    int test_entries;
    int test_exits;
    int reversals;
    bit last_down;

    // Called before the model's clock, so octant steps are counted from the
    // octant that they leave
    function automatic void record_coverage(bit test_now, bit down_now);
        if (test_now && !model_test)
            test_entries++;
        if (!test_now && model_test)
            test_exits++;
        if (!test_now && !model_test) begin
            if (down_now)
                steps_down[model_octant]++;
            else
                steps_up[model_octant]++;
            if (down_now != last_down)
                reversals++;
        end
        last_down = down_now;
    endfunction

    function automatic void hole(string name, int count);
        if (count == 0) begin
            failures++;
            $display("coverage hole: %s", name);
        end
    endfunction

    // ========================================================================
    // Output check
    // ========================================================================

    task automatic compare(string name, logic [1:0] seen, logic [1:0] expected);
        checks++;
        if (seen !== expected) begin
            failures++;
            $display("mismatch cycle %0d t=%0t ps %s: seen %b expected %b (test %b down %b octant %0d mux %0d)",
                     cycle, $time, name, seen, expected, test, down, model_octant, model_mux);
        end
    endtask

    task automatic check_outputs();
        bit switches_on;
        switches_on = !model_test;
        compare("sel_b",   {1'b0, sel_b},   {1'b0, TABLE_SEL_B[model_octant] & switches_on});
        compare("inv_a",   {1'b0, inv_a},   {1'b0, TABLE_INV_A[model_octant] & switches_on});
        compare("inv_b",   {1'b0, inv_b},   {1'b0, TABLE_INV_B[model_octant] & switches_on});
        compare("test_en", {1'b0, test_en}, {1'b0, model_test});
        compare("mux_sel", mux_sel,         model_mux[1:0]);
    endtask

    // One clock: the model takes the inputs that the edge samples, and the
    // outputs are read a quarter period later. Inputs change only after that.
    task automatic clocks(int count);
        repeat (count) begin
            @(posedge clk);
            cycle++;
            if (rst_n) begin
                record_coverage(test, down);
                model_clock(test, down);
                if (model_test)
                    mux_states[model_mux]++;
            end
            #(PERIOD / 4);
            check_outputs();
        end
    endtask

    task automatic set_inputs(bit test_next, bit down_next);
        test = test_next;
        down = down_next;
    endtask

    // Own generator, so the walk is the same on every simulator
    int unsigned state = SEED;

    function automatic int unsigned draw(int unsigned range);
        state = state * 1664525 + 1013904223;
        return (state >> 16) % range;
    endfunction

    // ========================================================================
    // Stimulus
    // ========================================================================

    initial begin
        bit test_next;
        bit down_next;

        checks   = 0;
        failures = 0;
        cycle    = 0;
        test     = 1'b0;
        down     = 1'b0;
        rst_n    = 1'b1;
        model_reset();

        // Reset and release between edges
        #(PERIOD / 8);
        rst_n = 1'b0;
        #(PERIOD / 8);
        check_outputs();
        clocks(2);
        rst_n = 1'b1;
        check_outputs();

        // Run mode, up and down
        clocks(20);
        set_inputs(0, 1);
        clocks(20);
        set_inputs(0, 0);
        clocks(3);
        set_inputs(0, 1);
        clocks(1);
        set_inputs(0, 0);
        clocks(1);
        set_inputs(0, 1);
        clocks(5);

        // Test mode entered while counting down, down ignored inside
        set_inputs(1, 1);
        clocks(4);
        set_inputs(1, 0);
        clocks(5);

        // Back to run mode, counting down then up
        set_inputs(0, 1);
        clocks(10);
        set_inputs(0, 0);
        clocks(5);

        // Single-clock and two-clock visits to test mode
        set_inputs(1, 0);
        clocks(1);
        set_inputs(0, 0);
        clocks(3);
        set_inputs(1, 1);
        clocks(2);
        set_inputs(0, 1);
        clocks(3);

        // Every octant into test mode, both directions
        for (int octant = 0; octant < 8; octant++) begin
            for (int direction = 0; direction < 2; direction++) begin
                set_inputs(0, direction);
                clocks(octant + 1);
                set_inputs(1, direction);
                clocks(1 + (octant % 4));
            end
        end

        // Fixed-seed walk with rare mode and direction changes
        test_next = 0;
        down_next = 0;
        repeat (2000) begin
            if (draw(16) == 0)
                test_next = !test_next;
            if (draw(8) == 0)
                down_next = !down_next;
            set_inputs(test_next, down_next);
            clocks(1);
        end

        for (int octant = 0; octant < 8; octant++) begin
            hole($sformatf("counting up from octant %0d", octant), steps_up[octant]);
            hole($sformatf("counting down from octant %0d", octant), steps_down[octant]);
        end
        for (int mux = 0; mux < 4; mux++)
            hole($sformatf("mux state %0d", mux), mux_states[mux]);
        hole("run to test", test_entries);
        hole("test to run", test_exits);
        hole("direction change in run mode", reversals);
        $display("coverage: %0d entries into test mode, %0d exits, %0d direction changes",
                 test_entries, test_exits, reversals);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
