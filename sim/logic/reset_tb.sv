// ----------------------------------------------------------------------
// reset_tb.sv    Unknown controller outputs through and after reset
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

    localparam int STEPS  = 400;
    localparam int PERIOD = 250;
    localparam int RUN    = 20;

    // Thermometer words of 9 and 4 ones, held through a whole run, so
    // every conversion gives 17 times the count. Row 9 is odd, so its fine
    // word is reversed, and nine ones at the top of the row still count 9.
    localparam logic [14:0] FIRST_WORD  = 15'h7e00;
    localparam logic [7:0]  FIRST_CODE  = 8'd153;
    localparam logic [14:0] SECOND_WORD = 15'h7ff0;
    localparam logic [7:0]  SECOND_CODE = 8'd68;

    // Start held high for these periods after the first release gives two
    // conversions back to back
    localparam int HELD = 6;

    // Every input starts unknown
    logic        clk;
    logic        rst_n;
    logic        start;
    logic [14:0] comp_n;
    logic        sample;
    logic        allow;
    logic [15:0] rowsel;
    logic [7:0]  data;
    logic        eoc;

    lairs_ctrl dut (.*);

    wire [26:0] outputs = {sample, allow, rowsel, data, eoc};

    logic [26:0] under_reset   = '0;
    logic [26:0] after_release = '0;
    int          conversions   = 0;
    int          wrong         = 0;
    integer      seed          = 7;

    function automatic logic level(input integer draw);
        case (draw & 3)
            0: level = 1'b0;
            1: level = 1'b1;
            2: level = 1'bx;
            default: level = 1'bz;
        endcase
    endfunction

    task automatic look();
        for (int bit_index = 0; bit_index < 27; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                if (rst_n === 1'b1) after_release[bit_index] = 1'b1;
                else                under_reset[bit_index]   = 1'b1;
            end
    endtask

    // One clock period from its rising edge. Inputs change at the falling
    // edge, and eoc and data are read just after the rising edge.
    task automatic period(input logic start_level, input logic [7:0] code);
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
        #1;
        look();
        #(PERIOD / 2 - 1);
    endtask

    initial begin
        #20;
        rst_n = 1'b0;
        #1;
        look();

        // Power-up reset with a stopped clock, then start already high
        clk    = 1'b0;
        start  = 1'b1;
        comp_n = FIRST_WORD;
        #1;
        look();
        #(PERIOD / 2);
        rst_n = 1'b1;
        #1;
        look();
        #(PERIOD / 2);
        for (int step = 0; step < RUN; step++)
            period(step < HELD, FIRST_CODE);

        // Reset between clock edges, then clock and inputs wander through
        // 0, 1, X and Z
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        look();
        for (int step = 0; step < STEPS; step++) begin
            clk   = level($random(seed));
            start = level($random(seed));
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
        comp_n = SECOND_WORD;
        #1;
        look();
        #(PERIOD / 2);
        rst_n = 1'b1;
        #1;
        look();
        #(PERIOD / 2);
        for (int step = 0; step < RUN; step++)
            period(step == 1 || step == 9, SECOND_CODE);

        $display("unknown output bits under reset: %0d of 27 (mask %b)", $countones(under_reset), under_reset);
        $display("unknown output bits after release: %0d of 27 (mask %b)", $countones(after_release), after_release);
        $display("conversions after release: %0d, %0d with wrong data", conversions, wrong);
        $finish;
    end

endmodule
