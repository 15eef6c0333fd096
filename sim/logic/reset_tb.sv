// ----------------------------------------------------------------------
// reset_tb.sv    Unknown controller outputs through and after reset
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

    localparam int STEPS  = 400;
    localparam int PERIOD = 250;
    // Periods with pd high after a release, when the run holds pd high
    localparam int OFF    = 8;

    // Thermometer words of 9 and 4 ones, held through a whole run, so
    // every conversion gives 17 times the count. Row 9 is odd, so its fine
    // word is reversed, and nine ones at the top of the row still count 9.
    localparam logic [14:0] FIRST_WORD  = 15'h7e00;
    localparam logic [7:0]  FIRST_CODE  = 8'd153;
    localparam logic [14:0] SECOND_WORD = 15'h7ff0;
    localparam logic [7:0]  SECOND_CODE = 8'd68;

    // Every input starts unknown
    logic        clk;
    logic        rst_n;
    logic        start;
    logic        pd;
    logic [14:0] comp_n;
    logic        sample;
    logic        allow;
    logic [15:0] rowsel;
    logic [7:0]  data;
    logic        eoc;
    logic        rdy;
    logic        pd_a;

    lairs_ctrl dut (.*);

    wire [28:0] outputs = {sample, allow, rowsel, data, eoc, rdy, pd_a};

    // The power-down state clears these registers at the first edges
    // after a release, before any output depends on them, so a missing
    // reset on one of them shows only here.
    wire [63:0] state = 64'({dut.busy, dut.cycle, dut.row, dut.start_meta, dut.start_sync, dut.start_last,
                             dut.wake_meta, dut.wake_sync, dut.wake_count});

    logic [28:0] under_reset   = '0;
    logic [28:0] after_release = '0;
    logic [63:0] at_release    = '0;
    int          conversions   = 0;
    int          wrong         = 0;
    integer      seed          = 7;
    int          wake;
    int          pd_level;
    int          run;
    int          held;

    function automatic logic level(input integer draw);
        case (draw & 3)
            0: level = 1'b0;
            1: level = 1'b1;
            2: level = 1'bx;
            default: level = 1'bz;
        endcase
    endfunction

    task automatic look();
        for (int bit_index = 0; bit_index < 29; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                if (rst_n === 1'b1) after_release[bit_index] = 1'b1;
                else                under_reset[bit_index]   = 1'b1;
            end
    endtask

    // Registers read just after a release, before any clock edge
    task automatic look_state();
        for (int bit_index = 0; bit_index < 64; bit_index++)
            if (state[bit_index] !== 1'b0 && state[bit_index] !== 1'b1)
                at_release[bit_index] = 1'b1;
    endtask

    // One clock period from its rising edge. Inputs change at the falling
    // edge, and eoc and data are read just after the rising edge.
    task automatic period(input logic start_level, input logic pd_next, input logic [7:0] code);
        clk = 1'b1;
        #1;
        look();
        if (eoc === 1'b1) begin
            conversions++;
            if (data !== code) wrong++;
        end
        #(PERIOD / 2 - 1);
        clk   = 1'b0;
        start = start_level;
        pd    = pd_next;
        #1;
        look();
        #(PERIOD / 2 - 1);
    endtask

    // With pd high the converter stays powered down after the release
    // until pd falls in the last of these periods. The wake count then
    // starts as it does from a release with pd low.
    task automatic power_down(input logic start_level, input logic [7:0] code);
        if (pd_level)
            for (int step = 0; step < OFF; step++)
                period(start_level, step < OFF - 1, code);
    endtask

    initial begin
        if (!$value$plusargs("wake_cycles=%d", wake))
            $fatal(1, "no +wake_cycles= given");
        if (!$value$plusargs("pd_level=%d", pd_level))
            $fatal(1, "no +pd_level= given");
        $display("reset test with pd %0d", pd_level);
        // Periods after the later release. Start held high for wake + 7 of
        // them gives two conversions back to back, and a one-period pulse
        // is taken from period wake on.
        run  = wake + 21;
        held = wake + 7;

        #20;
        rst_n = 1'b0;
        #1;
        look();

        // Power-up reset with a stopped clock, then start already high.
        // The release is made with the clock stopped.
        clk    = 1'b0;
        start  = 1'b1;
        pd     = 1'(pd_level);
        comp_n = FIRST_WORD;
        #1;
        look();
        #(PERIOD / 2);
        rst_n = 1'b1;
        #1;
        look();
        look_state();
        #(PERIOD * 4);
        look();
        #(PERIOD / 2);
        power_down(1'b1, FIRST_CODE);
        for (int step = 0; step < run; step++)
            period(step < held, 1'b0, FIRST_CODE);

        // Reset between clock edges, then clock and inputs wander through
        // 0, 1, X and Z
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        look();
        for (int step = 0; step < STEPS; step++) begin
            clk   = level($random(seed));
            start = level($random(seed));
            pd    = level($random(seed));
            for (int bit_index = 0; bit_index < 15; bit_index++)
                comp_n[bit_index] = level($random(seed));
            #1;
            look();
            clk = ~clk;
            #1;
            look();
        end

        // Known clock and inputs, release, then two single start pulses
        clk    = 1'b0;
        start  = 1'b0;
        pd     = 1'(pd_level);
        comp_n = SECOND_WORD;
        #1;
        look();
        #(PERIOD / 2);
        rst_n = 1'b1;
        #1;
        look();
        look_state();
        #(PERIOD / 2);
        power_down(1'b0, SECOND_CODE);
        for (int step = 0; step < run; step++)
            period(step == wake + 1 || step == wake + 9, 1'b0, SECOND_CODE);

        $display("unknown output bits under reset: %0d of 29 (mask %b)", $countones(under_reset), under_reset);
        $display("unknown output bits after release: %0d of 29 (mask %b)", $countones(after_release), after_release);
        $display("unknown register bits at release: %0d of 64 (mask %b)", $countones(at_release), at_release);
        $display("conversions after release: %0d, %0d with wrong data", conversions, wrong);
        $finish;
    end

endmodule
