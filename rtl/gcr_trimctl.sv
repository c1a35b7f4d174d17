// gcr_trimctl trim register

`timescale 1ns / 1ps

module gcr_trimctl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TRIM_LOAD,
    input  logic [3:0] TRIM_IN,
    input  logic       PD,
    output logic [3:0] TRIM
);

    localparam logic [3:0] UNTRIMMED = 4'd8;

    logic [3:0] held;
    logic [1:0] pd_sync;

    // Hold the code written with TRIM_LOAD
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            held <= UNTRIMMED;
        else if (TRIM_LOAD)
            held <= TRIM_IN;
    end

    // Synchronize PD, which resets to power-down
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            pd_sync <= 2'b11;
        else
            pd_sync <= {pd_sync[0], PD};
    end

    // Apply the held code only while the macro is powered down
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            TRIM <= UNTRIMMED;
        else if (pd_sync[1])
            TRIM <= held;
    end

endmodule
