// ----------------------------------------------------------------------
// logic_tb.sv    Self-checking controller testbench against model vectors
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

    localparam int PERIOD  = 250;
    localparam int VECTORS = 8192;
    // Two synchroniser flops and the busy flop put cycle 0 three periods
    // after the period in which start rises.
    localparam int LATENCY = 3;

    logic        clk    = 1'b0;
    logic        rst_n  = 1'b0;
    logic        start  = 1'b0;
    logic [14:0] comp_n = '1;
    logic        sample;
    logic        allow;
    logic [15:0] rowsel;
    logic [7:0]  data;
    logic        eoc;

    lairs_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Vectors and scoreboard
    // ------------------------------------------------------------------

    int          count;
    int          stream   [VECTORS];
    int          width    [VECTORS];
    logic [14:0] coarse_n [VECTORS];
    logic [14:0] fine_n   [VECTORS];
    int          row      [VECTORS];
    int          code     [VECTORS];

    int          checks;
    int          failures;
    int          held;
    logic [31:0] noise = 32'h2545_f491;

    function automatic logic [14:0] garbage();
        noise ^= noise << 13;
        noise ^= noise >> 17;
        noise ^= noise << 5;
        return noise[14:0];
    endfunction

    task automatic check(input string where, input string what, input int got, input int want);
        checks++;
        if (got != want) begin
            failures++;
            $display("FAIL %s: %s is %0d, expected %0d", where, what, got, want);
        end
    endtask

    // Phase 0 is also the idle and reset state. Data is compared with the
    // model in the eoc period and must hold after it, so a wrong code
    // counts once.
    task automatic check_state(input string where, input int phase, input int selected, input bit done,
                               input int result);
        check(where, "sample", int'(sample), phase == 0 ? 1 : 0);
        check(where, "allow",  int'(allow),  phase < 2 ? 1 : 0);
        check(where, "rowsel", int'(rowsel), phase < 2 ? 0 : 1 << selected);
        check(where, "eoc",    int'(eoc),    int'(done));
        if (done) begin
            check(where, "data at eoc", int'(data), result);
            held = int'(data);
        end else begin
            check(where, "data between eoc", int'(data), held);
        end
    endtask

    // ------------------------------------------------------------------
    // Conversion stream
    // ------------------------------------------------------------------

    // Start is held high until the edge that ends cycle 1 of the last
    // conversion, or for the vector's pulse width when the stream holds
    // one conversion. Period 0 is the one in which start rises.
    task automatic run_stream(input int first, input int number, input bit release_reset);
        int periods;
        int hold;
        periods = LATENCY + 4 * number + 4;
        hold    = number == 1 ? width[first] : 4 * number;

        for (int period = 0; period < periods; period++) begin
            int    step;
            int    index;
            int    phase;
            bit    done;
            string where;

            @(negedge clk);
            if (release_reset && period == 0)
                rst_n = 1'b1;

            step  = period - LATENCY;
            index = first + (step >= 0 ? step / 4 : 0);
            phase = step >= 0 && step < 4 * number ? step % 4 : 0;
            done  = step >= 4 && step % 4 == 0 && step / 4 <= number;

            if (index > first + number - 1)
                index = first + number - 1;
            where = $sformatf("vector %0d period %0d", done ? first + step / 4 - 1 : index, period);
            check_state(where, phase, row[index], done, done ? code[first + step / 4 - 1] : 0);

            start  = period < hold;
            // Odd vectors show garbage in cycle 2, which pins the fine
            // capture to the edge that ends cycle 3.
            comp_n = phase == 1                   ? coarse_n[index]
                   : phase == 3                   ? fine_n[index]
                   : phase == 2 && index % 2 == 0 ? fine_n[index]
                   : garbage();
        end
    endtask

    task automatic idle(input string label, input int periods);
        for (int period = 0; period < periods; period++) begin
            @(negedge clk);
            check_state($sformatf("%s period %0d", label, period), 0, 0, 1'b0, 0);
            start  = 1'b0;
            comp_n = garbage();
        end
    endtask

    // Reset with wandering inputs
    task automatic hold_reset(input string label, input int periods, input bit start_level);
        rst_n = 1'b0;
        held  = 0;
        for (int period = 0; period < periods; period++) begin
            @(negedge clk);
            check_state($sformatf("%s period %0d", label, period), 0, 0, 1'b0, 0);
            start  = period == periods - 1 ? start_level : 1'(garbage());
            comp_n = garbage();
        end
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    string path;
    int    file;
    int    first;

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors= file given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        count = 0;
        while (count < VECTORS && $fscanf(file, "%d %d %h %h %d %d\n", stream[count], width[count],
                                          coarse_n[count], fine_n[count], row[count],
                                          code[count]) == 6)
            count++;
        $fclose(file);
        $display("vectors read: %0d", count);
        if (count < 2)
            $fatal(1, "too few vectors in %s", path);

        // Reset and idle
        hold_reset("reset", 8, 1'b0);
        rst_n = 1'b1;
        idle("idle", 16);

        // Model vectors, streams in file order
        first = 0;
        for (int index = 1; index <= count; index++)
            if (index == count || stream[index] != stream[first]) begin
                run_stream(first, index - first, 1'b0);
                first = index;
            end

        // Asynchronous reset in cycle 2, away from the clock edges
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (LATENCY + 1) @(posedge clk);
        #(PERIOD / 5);
        check("reset in cycle 2", "allow before reset", int'(allow), 0);
        rst_n = 1'b0;
        held  = 0;
        #1;
        check_state("reset in cycle 2", 0, 0, 1'b0, 0);
        hold_reset("reset in cycle 2", 4, 1'b0);
        rst_n = 1'b1;
        idle("idle after reset", 8);

        // Start already high when reset is released
        hold_reset("reset with start high", 4, 1'b1);
        run_stream(0, 2, 1'b1);
        idle("idle after start at release", 8);

        $display("logic_tb: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
