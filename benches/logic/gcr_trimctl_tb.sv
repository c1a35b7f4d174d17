// gcr_trimctl self-checking testbench

`timescale 1ns / 1ps

module gcr_trimctl_tb;

    localparam time PERIOD = 20;
    localparam time DRIVE_AT = 5;
    localparam time RESET_AT = 10;
    localparam time RESET_PULSE = 4;
    localparam time SAMPLE_AT = 18;
    localparam int RANDOM_CYCLES = 20000;
    localparam int SHOWN_MISMATCHES = 20;

    typedef enum {RESET_OFF, RESET_HOLD, RESET_PULSED} reset_action_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       trim_load;
    logic [3:0] trim_in;
    logic       pd;
    wire  [3:0] trim;

    int seed = 15011;
    int checks = 0;
    int mismatches = 0;

    gcr_trimctl dut (
        .CLK(clk),
        .RST_N(rst_n),
        .TRIM_LOAD(trim_load),
        .TRIM_IN(trim_in),
        .PD(pd),
        .TRIM(trim)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model, stepped once a cycle
    int model_code;
    int model_pd_older;
    int model_pd_newer;
    int model_trim;
    bit reset_seen = 1'b0;

    task automatic model_reset;
        model_code = 8;
        model_pd_older = 1;
        model_pd_newer = 1;
        model_trim = 8;
    endtask

    // Update the output first, from the state before the edge
    task automatic model_clock(input bit load, input int code, input bit powered_down);
        if (model_pd_older == 1)
            model_trim = model_code;
        model_pd_older = model_pd_newer;
        model_pd_newer = powered_down;
        if (load)
            model_code = code;
    endtask

    // Compare TRIM with the model
    task automatic compare(input string when);
        checks++;
        if (trim !== model_trim[3:0]) begin
            mismatches++;
            if (mismatches <= SHOWN_MISMATCHES)
                $display("mismatch at %0t (%0s): TRIM = %b, model %b", $time, when, trim, model_trim[3:0]);
        end
    endtask

    // Reset the model as soon as RST_N falls
    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        #1 model_reset();
        compare("reset asserted");
    end

    // Step the model at each edge and compare late in the cycle
    initial begin
        model_reset();
        forever begin
            @(posedge clk);
            if (rst_n === 1'b1)
                model_clock(trim_load, trim_in, pd);
            else
                model_reset();
            #(SAMPLE_AT);
            if (reset_seen || rst_n !== 1'b1)
                model_reset();
            reset_seen = 1'b0;
            compare("end of cycle");
        end
    end

    // Count the cases that the stimulus reached
    int loads_pd_low = 0;
    int loads_pd_high = 0;
    int back_to_back_loads = 0;
    int resets_in_load = 0;
    int pd_pulses = 0;
    logic [2:0] pd_history = 3'b000;
    logic previous_load = 1'b0;

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            if (trim_load === 1'b1 && pd === 1'b0)
                loads_pd_low++;
            if (trim_load === 1'b1 && pd === 1'b1)
                loads_pd_high++;
            if (trim_load === 1'b1 && previous_load === 1'b1)
                back_to_back_loads++;
            pd_history = {pd_history[1:0], pd};
            if (pd_history == 3'b010 || pd_history == 3'b101)
                pd_pulses++;
        end
        previous_load = trim_load;
    end

    always @(negedge rst_n)
        if (trim_load === 1'b1)
            resets_in_load++;

    // Drive one cycle as a synchronous source would, after the edge
    task automatic drive(input bit load, input logic [3:0] code, input bit powered_down,
                         input reset_action_t reset_action = RESET_OFF);
        @(posedge clk);
        #(DRIVE_AT);
        trim_load = load;
        trim_in = code;
        pd = powered_down;
        #(RESET_AT - DRIVE_AT);
        case (reset_action)
            RESET_OFF: rst_n = 1'b1;
            RESET_HOLD: rst_n = 1'b0;
            RESET_PULSED: begin
                rst_n = 1'b0;
                #(RESET_PULSE) rst_n = 1'b1;
            end
        endcase
    endtask

    // Hold the inputs for some cycles
    task automatic idle(input int cycles, input bit powered_down);
        repeat (cycles) drive(1'b0, trim_in, powered_down);
    endtask

    // Choose how long PD keeps its level, often a single cycle
    function automatic int pd_run_length();
        int choice;
        choice = $unsigned($random(seed)) % 8;
        if (choice < 2)
            return 1;
        if (choice < 5)
            return 2 + $unsigned($random(seed)) % 3;
        return 5 + $unsigned($random(seed)) % 40;
    endfunction

    // Run random cycles with occasional resets
    task automatic random_cycles(input int cycles);
        bit powered_down = 1'b1;
        int pd_left = 0;
        bit load;
        logic [3:0] code;
        reset_action_t reset_action;
        int reset_draw;

        repeat (cycles) begin
            if (pd_left == 0) begin
                powered_down = !powered_down;
                pd_left = pd_run_length();
            end
            pd_left--;
            load = ($unsigned($random(seed)) % 4) == 0;
            code = $random(seed);
            reset_draw = $unsigned($random(seed)) % 300;
            if (reset_draw == 0)
                reset_action = RESET_PULSED;
            else if (reset_draw == 1)
                reset_action = RESET_HOLD;
            else
                reset_action = RESET_OFF;
            drive(load, code, powered_down, reset_action);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("gcr_trimctl_tb: seed %0d, %0d random cycles", seed, RANDOM_CYCLES);

        // Reset with the macro powered down
        #(DRIVE_AT);
        trim_load = 1'b0;
        trim_in = 4'd0;
        pd = 1'b1;
        rst_n = 1'b0;
        repeat (3) drive(1'b0, 4'd0, 1'b1, RESET_HOLD);
        idle(3, 1'b1);

        // Load while powered down
        $display("gcr_trimctl_tb: loads with PD high");
        drive(1'b1, 4'd3, 1'b1);
        idle(3, 1'b1);
        drive(1'b1, 4'd15, 1'b1);
        drive(1'b0, 4'd15, 1'b1);
        drive(1'b1, 4'd0, 1'b1);
        idle(3, 1'b1);

        // Load while running, applied at the next power-down
        $display("gcr_trimctl_tb: loads with PD low");
        idle(4, 1'b0);
        drive(1'b1, 4'd12, 1'b0);
        idle(6, 1'b0);
        idle(5, 1'b1);
        idle(4, 1'b0);

        // Write every code back to back, powered down and running
        $display("gcr_trimctl_tb: back-to-back loads");
        for (int code = 0; code < 16; code++)
            drive(1'b1, code, 1'b1);
        idle(3, 1'b1);
        for (int code = 15; code >= 0; code--)
            drive(1'b1, code, 1'b0);
        idle(3, 1'b0);
        idle(4, 1'b1);

        // Pulse PD for one cycle either way
        $display("gcr_trimctl_tb: one-cycle PD pulses");
        idle(4, 1'b0);
        drive(1'b1, 4'd9, 1'b0);
        drive(1'b0, 4'd9, 1'b1);
        idle(5, 1'b0);
        idle(4, 1'b1);
        drive(1'b0, 4'd9, 1'b0);
        drive(1'b1, 4'd6, 1'b1);
        idle(4, 1'b1);

        // Reset in the middle of a load, held across the edge and within a cycle
        $display("gcr_trimctl_tb: resets during loads");
        drive(1'b1, 4'd5, 1'b1, RESET_HOLD);
        drive(1'b1, 4'd5, 1'b1);
        idle(4, 1'b1);
        drive(1'b1, 4'd2, 1'b1, RESET_PULSED);
        idle(4, 1'b1);
        idle(4, 1'b0);
        drive(1'b1, 4'd13, 1'b0, RESET_PULSED);
        idle(4, 1'b0);
        idle(4, 1'b1);

        // Random loads, PD runs and resets
        $display("gcr_trimctl_tb: random cycles");
        random_cycles(RANDOM_CYCLES);
        idle(4, 1'b1);

        $display("gcr_trimctl_tb: cases reached: %0d loads with PD low, %0d with PD high, %0d back to back, %0d resets in a load, %0d one-cycle PD pulses",
                 loads_pd_low, loads_pd_high, back_to_back_loads, resets_in_load, pd_pulses);
        $display("summary: checks = %0d, mismatches = %0d, loads_pd_low = %0d, loads_pd_high = %0d, back_to_back_loads = %0d, resets_in_load = %0d, pd_pulses = %0d",
                 checks, mismatches, loads_pd_low, loads_pd_high, back_to_back_loads, resets_in_load, pd_pulses);
        $finish;
    end

endmodule
