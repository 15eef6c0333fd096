// ----------------------------------------------------------------------
// logic_tb.sv    Self-checking controller testbench against model vectors
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

    localparam int PERIOD  = 250;
    localparam int VECTORS = 8192;
    // Two synchroniser flops and the busy flop put cycle 0 three periods
    // after the period in which start rises. pd takes as long, from the
    // period in which it changes to the period with the new state.
    localparam int LATENCY = 3;
    // pd rises in each quarter period from cycle 0 of a conversion to the
    // period after its cycle 3
    localparam int QUARTERS = 20;
    // Age of a release long past
    localparam int AWAKE = 1 << 20;

    typedef enum int {OFF, WAKE, ON} mode_e;
    typedef enum int {NONE, RESET, POWER} release_e;

    logic        clk_phase = 1'b0;
    logic        clk_run   = 1'b1;
    logic        rst_n     = 1'b0;
    logic        start     = 1'b0;
    logic        pd        = 1'b0;
    logic [14:0] comp_n    = '1;
    logic        sample;
    logic        allow;
    logic [15:0] rowsel;
    logic [7:0]  data;
    logic        eoc;
    logic        rdy;
    logic        pd_a;

    // The clock stops low. It is started again only while its phase is
    // low, so it keeps its edges on the grid of the free-running phase.
    wire clk = clk_run && clk_phase;

    lairs_ctrl dut (.*);

    always #(PERIOD / 2) clk_phase = ~clk_phase;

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

    int          wake;
    int          pd_vectors;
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

    // Phase 0 is also the idle state. The wake shows the cycle 0 drives
    // with rdy low, and power-down and reset turn every drive off. Data is
    // compared with the model in the eoc period and must hold after it, so
    // a wrong code counts once.
    task automatic check_state(input string where, input mode_e mode, input int phase, input int selected,
                               input bit done, input int result);
        bit on;
        on = mode == ON;
        check(where, "sample", int'(sample), int'(mode == WAKE || (on && phase == 0)));
        check(where, "allow",  int'(allow),  int'(mode == WAKE || (on && phase < 2)));
        check(where, "rowsel", int'(rowsel), on && phase >= 2 ? 1 << selected : 0);
        check(where, "eoc",    int'(eoc),    int'(done));
        check(where, "rdy",    int'(rdy),    int'(on));
        check(where, "pd_a",   int'(pd_a),   int'(mode == OFF));
        if (done) begin
            check(where, "data at eoc", int'(data), result);
            held = int'(data);
        end else begin
            check(where, "data between eoc", int'(data), held);
        end
    endtask

    // State in a period counted from the one in which rst_n or pd was
    // released
    function automatic mode_e woken(input int age);
        if (age < LATENCY)
            return OFF;
        if (age < LATENCY + wake)
            return WAKE;
        return ON;
    endfunction

    // ------------------------------------------------------------------
    // Conversion stream
    // ------------------------------------------------------------------

    // Start is held high until the edge that ends cycle 1 of the last
    // conversion, or for the vector's pulse width when the stream holds
    // one conversion. Period 0 is the one in which start rises, or in which
    // the release is made with start already high. age is the age of the
    // last release in period 0, and the first conversion waits for rdy.
    // With quarter set, pd rises in that quarter period counted from cycle
    // 0 of the second conversion (the first of a single), and the clock
    // stops exactly three periods later.
    task automatic run_stream(input int first, input int number, input release_e release_kind, input int age,
                              input int quarter);
        int latency;
        int target;
        int act;
        int periods;
        int hold;

        latency = LATENCY + wake + 1 - age;
        if (latency < LATENCY)
            latency = LATENCY;
        target  = latency + (number > 1 ? 4 : 0);
        act     = quarter < 0 ? -1 : target + quarter / 4 + LATENCY;
        periods = quarter < 0 ? latency + 4 * number + 4 : act + 4;
        hold    = (number == 1 ? width[first] : 4 * number) + latency - LATENCY;

        for (int period = 0; period < periods; period++) begin
            int    step;
            int    index;
            int    phase;
            bit    done;
            mode_e mode;
            string where;

            @(negedge clk_phase);
            if (period == 0 && release_kind == RESET)
                rst_n = 1'b1;
            if (period == 0 && release_kind == POWER)
                pd = 1'b0;

            step  = period - latency;
            mode  = act >= 0 && period >= act ? OFF : step < 0 ? woken(age + period) : ON;
            index = first + (step >= 0 ? step / 4 : 0);
            phase = mode == ON && step >= 0 && step < 4 * number ? step % 4 : 0;
            done  = mode == ON && step >= 4 && step % 4 == 0 && step / 4 <= number;

            if (index > first + number - 1)
                index = first + number - 1;
            where = $sformatf("vector %0d period %0d", done ? first + step / 4 - 1 : index, period);
            if (quarter >= 0)
                where = $sformatf("%s, pd in quarter %0d", where, quarter);
            check_state(where, mode, phase, row[index], done, done ? code[first + step / 4 - 1] : 0);

            start  = period < hold;
            // Odd vectors show garbage in cycle 2, which pins the fine
            // capture to the edge that ends cycle 3.
            comp_n = phase == 1                   ? coarse_n[index]
                   : phase == 3                   ? fine_n[index]
                   : phase == 2 && index % 2 == 0 ? fine_n[index]
                   : garbage();

            if (quarter >= 0 && period == target - 1)
                fork
                    begin
                        repeat (2 * quarter + 5) #(PERIOD / 8.0);
                        pd = 1'b1;
                        #(3 * PERIOD);
                        clk_run = 1'b0;
                    end
                join_none
        end
    endtask

    // ------------------------------------------------------------------
    // Idle, wake and power-down
    // ------------------------------------------------------------------

    task automatic idle(input string label, input int periods);
        for (int period = 0; period < periods; period++) begin
            @(negedge clk_phase);
            check_state($sformatf("%s period %0d", label, period), ON, 0, 0, 1'b0, 0);
            start  = 1'b0;
            comp_n = garbage();
        end
    endtask

    // Period 0 is the one in which rst_n or pd was released, and it was
    // checked before the release. A start pulse in the wake must leave no
    // conversion behind. With again set, pd rises once more in that period.
    task automatic wake_up(input string label, input int periods, input int start_from, input int start_width,
                           input int again);
        for (int period = 1; period < periods; period++) begin
            mode_e mode;
            @(negedge clk_phase);
            mode = again >= 0 && period >= again + LATENCY ? OFF : woken(period);
            check_state($sformatf("%s period %0d", label, period), mode, 0, 0, 1'b0, 0);
            start  = period >= start_from && period < start_from + start_width;
            comp_n = garbage();
            if (period == again)
                pd = 1'b1;
        end
    endtask

    // From idle, pd rises in period 0
    task automatic power_down(input string label);
        pd = 1'b1;
        for (int period = 1; period < LATENCY + 2; period++) begin
            @(negedge clk_phase);
            check_state($sformatf("%s period %0d", label, period), period < LATENCY ? ON : OFF, 0, 0, 1'b0, 0);
            start  = 1'b0;
            comp_n = garbage();
        end
    endtask

    // Power-down with wandering start, which must be ignored. start takes
    // start_level for the last three periods, long enough to pass the
    // synchroniser.
    task automatic off(input string label, input int periods, input bit start_level);
        for (int period = 0; period < periods; period++) begin
            @(negedge clk_phase);
            check_state($sformatf("%s period %0d", label, period), OFF, 0, 0, 1'b0, 0);
            start  = period >= periods - 3 ? start_level : 1'(garbage());
            comp_n = garbage();
        end
    endtask

    // Reset with wandering inputs. pd starts at pd_first, wanders when
    // pd_last differs, and takes pd_last two periods before the release.
    task automatic hold_reset(input string label, input int periods, input bit start_level, input bit pd_first,
                              input bit pd_last);
        rst_n = 1'b0;
        held  = 0;
        for (int period = 0; period < periods; period++) begin
            @(negedge clk_phase);
            check_state($sformatf("%s period %0d", label, period), OFF, 0, 0, 1'b0, 0);
            start  = period == periods - 1 ? start_level : 1'(garbage());
            pd     = period == 0 ? pd_first : period >= periods - 2 || pd_first == pd_last ? pd_last
                   : 1'(garbage());
            comp_n = garbage();
        end
    endtask

    // After a stream that powered down with quarter set: the clock is
    // stopped, runs again with pd high, and pd is released with start
    // high or low.
    task automatic restart(input string label, input int first, input bit start_level);
        check(label, "clock stopped", int'(clk_run), 0);
        off($sformatf("%s, clock stopped", label), 4, 1'b0);
        clk_run = 1'b1;
        off($sformatf("%s, clock running", label), 6, start_level);
        if (start_level) begin
            run_stream(first, 2, POWER, 0, -1);
            idle($sformatf("%s, idle", label), 4);
        end else begin
            pd = 1'b0;
            wake_up($sformatf("%s, wake", label), LATENCY + wake + 8, 0, 0, -1);
        end
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    string path;
    int    file;
    int    first;
    int    ready;

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors= file given");
        if (!$value$plusargs("wake_cycles=%d", wake))
            $fatal(1, "no +wake_cycles= given");
        if (!$value$plusargs("pd_vectors=%d", pd_vectors))
            $fatal(1, "no +pd_vectors= given");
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
        if (count < pd_vectors + 3 * QUARTERS + 2)
            $fatal(1, "too few vectors in %s", path);
        $display("wake cycles: %0d", wake);
        // Period of a wake in which rdy is first high
        ready = LATENCY + wake;

        // Reset with pd low, the wake and idle
        hold_reset("reset", 8, 1'b0, 1'b0, 1'b0);
        rst_n = 1'b1;
        wake_up("wake after reset", ready + 16, 0, 0, -1);

        // Model vectors, streams in file order
        first = 0;
        for (int index = 1; index <= count; index++)
            if (index == count || stream[index] != stream[first]) begin
                run_stream(first, index - first, NONE, AWAKE, -1);
                first = index;
            end

        // Asynchronous reset in cycle 2, away from the clock edges, with pd
        // released during the reset
        @(negedge clk_phase);
        start = 1'b1;
        @(negedge clk_phase);
        start = 1'b0;
        repeat (LATENCY + 1) @(posedge clk);
        #(PERIOD / 5);
        check("reset in cycle 2", "allow before reset", int'(allow), 0);
        rst_n = 1'b0;
        held  = 0;
        #1;
        check_state("reset in cycle 2", OFF, 0, 0, 1'b0, 0);
        hold_reset("reset in cycle 2", 4, 1'b0, 1'b1, 1'b0);
        rst_n = 1'b1;
        wake_up("wake after reset in cycle 2", ready + 8, 0, 0, -1);

        // Start already high when reset is released
        hold_reset("reset with start high", 4, 1'b1, 1'b0, 1'b0);
        run_stream(0, 2, RESET, 0, -1);
        idle("idle after start at release", 8);

        // pd rising during reset and released last, with start low and
        // with start high
        hold_reset("reset with pd high", 6, 1'b0, 1'b0, 1'b1);
        rst_n = 1'b1;
        off("pd high after release", 10, 1'b0);
        pd = 1'b0;
        wake_up("wake after pd", ready + 8, 0, 0, -1);
        hold_reset("reset with pd and start high", 6, 1'b1, 1'b0, 1'b1);
        rst_n = 1'b1;
        off("pd and start high after release", 10, 1'b1);
        run_stream(pd_vectors, 2, POWER, 0, -1);
        idle("idle after pd and start", 8);

        // rst_n released with the clock stopped, pd high then pd low
        for (int level = 1; level >= 0; level--) begin
            string label;
            label = $sformatf("release with clock stopped, pd %0d", level);
            @(negedge clk_phase);
            clk_run = 1'b0;
            #(PERIOD / 4);
            rst_n = 1'b0;
            held  = 0;
            pd    = 1'(level);
            #(PERIOD / 8);
            rst_n = 1'b1;
            off(label, 6, 1'b0);
            clk_run = 1'b1;
            if (level != 0) begin
                off($sformatf("%s, clock running", label), 8, 1'b0);
                pd = 1'b0;
            end
            wake_up($sformatf("%s, wake", label), ready + 8, 0, 0, -1);
        end

        // Starts in the wake are ignored, up to a pulse whose synchronised
        // level falls at the edge that raises rdy
        for (int pulse = 0; pulse < 4; pulse++) begin
            int from;
            int span;
            from = pulse == 0 ? 1 : pulse == 1 ? 3 : pulse == 2 ? ready - 6 : ready - 3;
            span = pulse == 0 ? 1 : pulse == 1 ? 4 : pulse == 2 ? 4 : 1;
            power_down($sformatf("pd before start pulse %0d", pulse));
            off($sformatf("start pulse %0d, off", pulse), 4, 1'b0);
            pd = 1'b0;
            wake_up($sformatf("start pulse %0d from period %0d", pulse, from), ready + 12, from, span, -1);
        end

        // The first start pulse that is taken
        power_down("pd before the first start taken");
        off("first start taken, off", 4, 1'b0);
        pd = 1'b0;
        wake_up("first start taken, wake", ready - 2, 0, 0, -1);
        run_stream(pd_vectors, 1, NONE, ready - 2, -1);
        idle("idle after the first start taken", 4);

        // pd once more in every period of the wake and the two after rdy,
        // then a full count from the next release
        for (int again = 1; again <= ready + 2; again++) begin
            power_down($sformatf("pd before pd again in period %0d", again));
            off($sformatf("pd again in period %0d, off", again), 4, 1'b0);
            pd = 1'b0;
            wake_up($sformatf("pd again in period %0d", again), again + LATENCY + 2, 0, 0, again);
            pd = 1'b0;
            wake_up($sformatf("wake after pd again in period %0d", again), ready + 4, 0, 0, -1);
        end

        // Reset in the middle of a wake period, then a full count
        for (int again = LATENCY; again < ready; again += 4) begin
            power_down($sformatf("pd before reset in wake period %0d", again));
            off($sformatf("reset in wake period %0d, off", again), 4, 1'b0);
            pd = 1'b0;
            wake_up($sformatf("reset in wake period %0d", again), again + 1, 0, 0, -1);
            #(PERIOD / 4);
            rst_n = 1'b0;
            held  = 0;
            #1;
            check_state($sformatf("reset in wake period %0d", again), OFF, 0, 0, 1'b0, 0);
            hold_reset($sformatf("reset in wake period %0d", again), 3, 1'b0, 1'b0, 1'b0);
            rst_n = 1'b1;
            wake_up($sformatf("wake after reset in wake period %0d", again), ready + 4, 0, 0, -1);
        end

        // pd in every quarter period of a conversion, single and in a
        // stream of three. pd released with start high after an even
        // quarter and with start low after an odd one.
        for (int quarter = 0; quarter < QUARTERS; quarter++) begin
            int base;
            base = pd_vectors + 3 * quarter;
            run_stream(base, 1, NONE, AWAKE, quarter);
            restart($sformatf("single, pd in quarter %0d", quarter), base + 1, 1'(quarter % 2 == 0));
            run_stream(base, 3, NONE, AWAKE, quarter);
            restart($sformatf("stream, pd in quarter %0d", quarter), base + 1, 1'(quarter % 2 == 0));
        end

        $display("logic_tb: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
