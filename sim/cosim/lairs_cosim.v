// ----------------------------------------------------------------------
// lairs_cosim.v    Controller with flat vectors for d_cosim
// ----------------------------------------------------------------------

// vlnggen reorders the ports of the top module, so the controller is
// reached through one input vector and one output vector.
module lairs_cosim (
    input  wire [18:0] ins,
    output wire [28:0] outs
);

    lairs_ctrl ctrl (
        .clk    (ins[0]),
        .rst_n  (ins[1]),
        .start  (ins[2]),
        .comp_n (ins[17:3]),
        .pd     (ins[18]),
        .sample (outs[0]),
        .allow  (outs[1]),
        .rowsel (outs[17:2]),
        .data   (outs[25:18]),
        .eoc    (outs[26]),
        .rdy    (outs[27]),
        .pd_a   (outs[28])
    );

endmodule
