// gcr_trimctl reset test with unknown inputs

`timescale 1ns / 1ps

module gcr_trimctl_reset_tb;

    localparam int RANDOM_CASES = 40;

    logic       clk;
    logic       rst_n;
    logic       trim_load;
    logic [3:0] trim_in;
    logic       pd;
    wire  [3:0] trim;

    int seed = 27103;
    int cases = 0;
    logic [3:0] unknown_bits = 4'b0000;

    gcr_trimctl dut (
        .CLK(clk),
        .RST_N(rst_n),
        .TRIM_LOAD(trim_load),
        .TRIM_IN(trim_in),
        .PD(pd),
        .TRIM(trim)
    );

    // Draw 0, 1 or X
    function automatic logic random_level();
        case ($unsigned($random(seed)) % 3)
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    // Draw every data input at random, X included
    task automatic scramble_inputs;
        trim_load = random_level();
        pd = random_level();
        for (int bit_index = 0; bit_index < 4; bit_index++)
            trim_in[bit_index] = random_level();
    endtask

    // Note which bits of TRIM are X or Z
    task automatic judge(input string name);
        cases++;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (trim[bit_index] !== 1'b0 && trim[bit_index] !== 1'b1)
                unknown_bits[bit_index] = 1'b1;
        $display("case %0d, %0s: TRIM = %b", cases, name, trim);
    endtask

    // Clock with random levels, X included, for some steps
    task automatic scramble_clock(input int steps);
        repeat (steps) begin
            #3 clk = random_level();
            scramble_inputs();
        end
    endtask

    // Clock cleanly while the data inputs are unknown
    task automatic clock_cleanly(input int cycles);
        repeat (cycles) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end
    endtask

    initial begin
        $display("gcr_trimctl_reset_tb: seed %0d, %0d random cases", seed, RANDOM_CASES);

        // Assert reset from power-up with every input X
        #5 rst_n = 1'b0;
        #1 judge("power-up, every input X");

        // Toggle the clock through X while reset is held
        clk = 1'b0;
        #2 clk = 1'bx;
        #2 clk = 1'b1;
        #2 clk = 1'bx;
        #1 judge("clock through X during reset");

        // Run a clean clock with X data while reset is held
        clk = 1'b0;
        clock_cleanly(4);
        #1 judge("clean clock, X data, during reset");

        // Load X while powered down, so that TRIM is X, then reset
        trim_load = 1'b1;
        trim_in = 4'bxxxx;
        pd = 1'b1;
        rst_n = 1'b1;
        clock_cleanly(4);
        $display("after a load of X: TRIM = %b", trim);
        trim_load = 1'bx;
        pd = 1'bx;
        #2 rst_n = 1'b0;
        #1 judge("reset of an X state");
        clock_cleanly(2);
        #1 judge("reset of an X state, clocked");

        // Reset with the clock stuck at X
        rst_n = 1'b1;
        clk = 1'bx;
        #3 rst_n = 1'b0;
        #1 judge("reset with the clock at X");

        // Reset random states under random inputs
        for (int round = 0; round < RANDOM_CASES; round++) begin
            rst_n = 1'b1;
            clk = 1'b0;
            scramble_inputs();
            clock_cleanly(1 + $unsigned($random(seed)) % 4);
            scramble_clock(1 + $unsigned($random(seed)) % 6);
            #($unsigned($random(seed)) % 5) rst_n = 1'b0;
            #1 judge("random state and inputs");
            scramble_clock(1 + $unsigned($random(seed)) % 6);
            #1 judge("random inputs during reset");
        end

        $display("gcr_trimctl_reset_tb: unknown TRIM bits after reset: %b", unknown_bits);
        $display("summary: cases = %0d, unknown_outputs = %0d", cases, $countones(unknown_bits));
        $finish;
    end

endmodule
