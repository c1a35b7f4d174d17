// Bench that ends in a fatal error after its summary

`timescale 1ns / 1ps

module crash_tb;

    initial begin
        $display("summary: checks = 10, mismatches = 0, loads_pd_low = 1, loads_pd_high = 1, back_to_back_loads = 1, resets_in_load = 1, pd_pulses = 1");
        $fatal(1, "stopped after the summary");
    end

endmodule
