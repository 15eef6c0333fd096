// ----------------------------------------------------------------------
// lairs_ctrl.sv    Conversion controller of the LAIRS converter
// ----------------------------------------------------------------------

// The wake count is 2 us at 6 MHz. The worst analog wake is 0.54 us at
// ss_hot (wake bench), and the recharge pulse of bias ends by 1.48 us.
module lairs_ctrl #(
    parameter int unsigned WAKE_CYCLES = 12
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        pd,
    input  logic [14:0] comp_n,
    output logic        sample,
    output logic        allow,
    output logic [15:0] rowsel,
    output logic [7:0]  data,
    output logic        eoc,
    output logic        rdy,
    output logic        pd_a
);

    localparam int unsigned COUNT_BITS = $clog2(WAKE_CYCLES + 2);

    // ------------------------------------------------------------------
    // Power-down synchroniser and wake count
    // ------------------------------------------------------------------

    // The kit's flops reset only to zero, and reset must read as
    // power-down. The synchroniser therefore carries the inverse of pd,
    // and pd_a is the inverse of the awake flop.
    logic                  wake_meta, wake_sync, awake;
    logic [COUNT_BITS-1:0] wake_count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {wake_meta, wake_sync, awake} <= '0;
        else        {wake_meta, wake_sync, awake} <= {!pd, wake_meta, wake_sync};

    // rdy follows the count by one edge, so the wake lasts exactly
    // WAKE_CYCLES periods from the edge at which awake rises.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            wake_count <= '0;
            rdy        <= 1'b0;
        end else if (!wake_sync) begin
            wake_count <= '0;
            rdy        <= 1'b0;
        end else begin
            if (wake_count != COUNT_BITS'(WAKE_CYCLES))
                wake_count <= wake_count + 1'b1;
            rdy <= wake_count == COUNT_BITS'(WAKE_CYCLES);
        end

    assign pd_a = !awake;

    // ------------------------------------------------------------------
    // Start synchroniser and edge detect
    // ------------------------------------------------------------------

    // start_last is held low until rdy, so a start held high through the
    // wake reads as a rising edge at the first edge with rdy high, and a
    // start pulse in the wake leaves nothing behind.
    logic start_meta, start_sync, start_last;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {start_meta, start_sync, start_last} <= '0;
        else        {start_meta, start_sync, start_last} <= {start, start_meta, start_sync && rdy};

    wire start_rise = rdy && start_sync && !start_last;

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

    // Idle and wake hold the cycle 0 state, so the comparators stay in
    // auto-zero and every held node is charged before the first start.
    // The synchronised pd abandons a conversion at the next edge.
    logic [1:0] cycle;
    logic       busy;
    logic [3:0] row;

    wire last_cycle = busy && cycle == 2'd3;

    logic [1:0] cycle_next;
    logic       busy_next;

    always_comb begin
        busy_next  = busy;
        cycle_next = cycle;
        if (!wake_sync) begin
            busy_next  = 1'b0;
            cycle_next = 2'd0;
        end else if (!busy) begin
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
    wire        done    = last_cycle && wake_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            row  <= '0;
            data <= '0;
            eoc  <= 1'b0;
        end else begin
            if (busy && cycle == 2'd1) row <= count;
            if (done)                  data <= {row, count};
            eoc <= done;
        end

    // ------------------------------------------------------------------
    // Switch drives
    // ------------------------------------------------------------------

    // Registered from the next state, so no drive glitches between edges.
    // Every drive is off in reset and power-down.
    wire fine_next = busy_next && cycle_next[1];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sample <= 1'b0;
            allow  <= 1'b0;
            rowsel <= '0;
        end else begin
            sample <= wake_sync && cycle_next == 2'd0;
            allow  <= wake_sync && !fine_next;
            rowsel <= fine_next ? 16'(1) << (cycle == 2'd1 ? count : row) : '0;
        end

endmodule
