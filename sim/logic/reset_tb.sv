// ----------------------------------------------------------------------
// reset_tb.sv    Unknown controller outputs under reset
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

    localparam int STEPS = 400;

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

    logic [26:0] unknown = '0;
    integer      seed    = 7;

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
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
    endtask

    initial begin
        #20;
        rst_n = 1'b0;
        #1;
        look();

        // Clock and inputs wander through 0, 1, X and Z under reset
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

        $display("unknown output bits under reset: %0d of 27 (mask %b)", $countones(unknown), unknown);
        $finish;
    end

endmodule
