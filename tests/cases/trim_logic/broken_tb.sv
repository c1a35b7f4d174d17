// Bench that does not compile

`timescale 1ns / 1ps

module broken_tb;

    initial begin
        $display("summary: cases = 1, unknown_outputs = 0")
    end

endmodule
