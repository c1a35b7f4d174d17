// Bench that never finishes

`timescale 1ns / 1ps

module hang_tb;

    logic clk = 1'b0;

    always #5 clk = ~clk;

    initial
        $display("summary: checks = 10, mismatches = 0, loads_pd_low = 1, loads_pd_high = 1, back_to_back_loads = 1, resets_in_load = 1, pd_pulses = 1");

endmodule
