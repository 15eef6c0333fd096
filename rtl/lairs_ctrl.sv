// ----------------------------------------------------------------------
// lairs_ctrl.sv    Conversion controller of the LAIRS converter
// ----------------------------------------------------------------------

module lairs_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [14:0] comp_n,
    output logic        sample,
    output logic        allow,
    output logic [15:0] rowsel,
    output logic [7:0]  data,
    output logic        eoc
);

    // ------------------------------------------------------------------
    // Start synchroniser and edge detect
    // ------------------------------------------------------------------

    logic start_meta, start_sync, start_last;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {start_meta, start_sync, start_last} <= '0;
        else        {start_meta, start_sync, start_last} <= {start, start_meta, start_sync};

    wire start_rise = start_sync && !start_last;

    // ------------------------------------------------------------------
    // Thermometer decoding
    // ------------------------------------------------------------------

    // A comparator output is low when the input is above its reference.
    wire [14:0] therm = ~comp_n;

    // Majority of each bit and its neighbours removes a lone bubble. The
    // ends see a one below and a zero above.
    function automatic logic [3:0] ones_count(input logic [14:0] word);
        logic [16:0] padded;
        logic [14:0] filtered;
        padded = {1'b0, word, 1'b1};
        for (int k = 0; k < 15; k++)
            filtered[k] = (padded[k] & padded[k+1]) | (padded[k+1] & padded[k+2])
                        | (padded[k] & padded[k+2]);
        return 4'($countones(filtered));
    endfunction

    // Odd rows of the ladder are drawn mirrored, so there comparator k
    // reads tap 16 - k. The fine word of an odd row is put back in tap
    // order before the filter.
    function automatic logic [14:0] reversed(input logic [14:0] word);
        logic [14:0] flipped;
        for (int k = 0; k < 15; k++)
            flipped[k] = word[14 - k];
        return flipped;
    endfunction

    // ------------------------------------------------------------------
    // Phase sequence
    // ------------------------------------------------------------------

    // Reset and idle hold the cycle 0 state, so the comparators stay in
    // auto-zero and every held node is charged before the first start.
    logic [1:0] cycle;
    logic       busy;
    logic [3:0] row;

    wire last_cycle = busy && cycle == 2'd3;

    logic [1:0] cycle_next;
    logic       busy_next;

    always_comb begin
        busy_next  = busy;
        cycle_next = cycle;
        if (!busy) begin
            busy_next = start_rise;
        end else if (last_cycle) begin
            cycle_next = 2'd0;
            busy_next  = start_sync;
        end else begin
            cycle_next = cycle + 2'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy  <= 1'b0;
            cycle <= 2'd0;
        end else begin
            busy  <= busy_next;
            cycle <= cycle_next;
        end

    // ------------------------------------------------------------------
    // Coarse and fine capture
    // ------------------------------------------------------------------

    // One filter serves both steps, so the word of an odd row is reversed
    // only in cycle 3.
    wire [14:0] counted = last_cycle && row[0] ? reversed(therm) : therm;
    wire [3:0]  count   = ones_count(counted);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            row  <= '0;
            data <= '0;
            eoc  <= 1'b0;
        end else begin
            if (busy && cycle == 2'd1) row <= count;
            if (last_cycle)            data <= {row, count};
            eoc <= last_cycle;
        end

    // ------------------------------------------------------------------
    // Switch drives
    // ------------------------------------------------------------------

    // Registered from the next state, so no drive glitches between edges.
    wire fine_next = busy_next && cycle_next[1];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sample <= 1'b1;
            allow  <= 1'b1;
            rowsel <= '0;
        end else begin
            sample <= cycle_next == 2'd0;
            allow  <= !fine_next;
            rowsel <= fine_next ? 16'(1) << (cycle == 2'd1 ? count : row) : '0;
        end

endmodule
