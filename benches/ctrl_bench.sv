// THEDRA controller bench
`timescale 1ns/1ps

module ctrl_bench;

    localparam time PERIOD       = 1000;
    localparam int  TRIAL_CYCLE  = 20;
    localparam int  READY_CYCLE  = 62;
    localparam int  READY_LIMIT  = 80;
    localparam int  RUN_CYCLES   = READY_LIMIT + 4;
    localparam int  STOP_CYCLE   = 36;
    localparam time STOP_TIME    = 40 * PERIOD;
    localparam int  SETTLE_CYCLES = 5;
    localparam real VREF         = 1.65;
    localparam real LSB          = 2.0e-3;

    logic       clk = 1'b0;
    logic       clock_run = 1'b1;
    logic       rst_n;
    logic [9:0] code = 10'd0;
    logic       ready;
    real        vout;

    thedra_model dut (.clk, .rst_n, .code, .ready, .vout);

    // The clock toggles on a fixed grid, so a stopped clock restarts in phase
    always #(PERIOD / 2) if (clock_run) clk = ~clk;

    // Outputs of the controller as one word
    wire [20:0] outputs = {dut.msb, dut.bits, dut.hs, dut.trim, dut.fs, dut.ci, dut.cmpclk, ready};
    wire        known   = (^outputs) !== 1'bx;

    int failures = 0;
    int checks   = 0;

    task automatic check(input bit ok, input string what, input string expected, input string seen);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: expected %s, saw %s (at %0d ns)", what, expected, seen, $time);
        end
    endtask

    function automatic string show(input logic [20:0] word);
        return $sformatf("code %0d trim %0d fs %b hs %b ci %b cmpclk %b ready %b",
                         word[20:11], word[9:4], word[3], word[10], word[2], word[1], word[0]);
    endfunction

    // Reset state: the untrimmed mode passes CODE straight to the switches
    function automatic bit in_reset_state();
        return known && dut.trim == 6'd32 && dut.fs && !dut.hs && !dut.ci && !dut.cmpclk && !ready
               && {dut.msb, dut.bits} == code;
    endfunction

    // Icarus 13 crashes on a conditional operator between two strings, so this goes through if
    function automatic string reset_seen();
        if (known)
            return show(outputs);
        return $sformatf("unknown bits in %b", outputs);
    endfunction

    // Record of one calibration, cycle by cycle
    int          cycle;
    int          ready_at, trial_at, unknown_at, switches_at, drop_at;
    logic [20:0] trace [1:RUN_CYCLES];
    logic [20:0] reference [1:RUN_CYCLES];
    logic [9:0]  switches_seen, switches_expected;
    logic [5:0]  reference_trim;

    // Step one clock and look 1 ns after the edge
    task automatic step();
        logic [9:0] loaded;

        loaded = code;
        @(posedge clk);
        #1;
        cycle++;
        if (cycle <= RUN_CYCLES)
            trace[cycle] = outputs;
        if (!known && unknown_at < 0)
            unknown_at = cycle;
        if (ready && ready_at < 0)
            ready_at = cycle;
        if (!ready && ready_at >= 0 && drop_at < 0)
            drop_at = cycle;
        if (dut.ci && trial_at < 0)
            trial_at = cycle;

        // The register loads code 512 in step with ci, else the code seen at the edge
        if ({dut.msb, dut.bits} !== (dut.ci ? 10'd512 : loaded) && switches_at < 0) begin
            switches_at       = cycle;
            switches_seen     = {dut.msb, dut.bits};
            switches_expected = dut.ci ? 10'd512 : loaded;
        end
    endtask

    // Hold reset for a few cycles, then release just after a falling edge
    task automatic restart();
        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n      = 1'b1;
        cycle      = 0;
        ready_at   = -1;
        trial_at   = -1;
        unknown_at = -1;
        switches_at = -1;
        drop_at    = -1;
    endtask

    task automatic run_to(input int last);
        while (cycle < last)
            step();
    endtask

    // Judge a finished calibration by its schedule
    task automatic judge(input string name);
        check(unknown_at < 0, {name, ", outputs known"}, "no unknown bit",
              $sformatf("unknown at cycle %0d", unknown_at));
        check(trial_at == TRIAL_CYCLE, {name, ", first trial"}, $sformatf("ci at cycle %0d", TRIAL_CYCLE),
              $sformatf("ci at cycle %0d", trial_at));
        check(ready_at > 0 && ready_at <= READY_LIMIT, {name, ", READY within the limit"},
              $sformatf("READY by cycle %0d", READY_LIMIT), $sformatf("READY at cycle %0d", ready_at));
        check(ready_at == READY_CYCLE, {name, ", READY cycle"}, $sformatf("cycle %0d", READY_CYCLE),
              $sformatf("cycle %0d", ready_at));
        check(drop_at < 0, {name, ", READY held"}, "READY high to the end",
              $sformatf("READY low again at cycle %0d", drop_at));
        check(switches_at < 0, {name, ", switch code"},
              $sformatf("code %0d at cycle %0d", switches_expected, switches_at),
              $sformatf("code %0d", switches_seen));
    endtask

    // Find the trim whose sink current best matches the out line at code 512
    function automatic real line_current();
        real total;

        total = dut.i_dummy;
        for (int b = 0; b < 9; b++)
            total += dut.i_bit[b];
        return total;
    endfunction

    function automatic int best_trim();
        real error, least;
        int  best;

        best  = 0;
        least = 1.0;
        for (int t = 0; t < 64; t++) begin
            error = dut.gain[t] * dut.i_segment - line_current();
            if (error < 0.0)
                error = -error;
            if (error < least) begin
                least = error;
                best  = t;
            end
        end
        return best;
    endfunction

    // Write a gain table whose best trim is centre: binary segments with fixed weight errors
    // of a few percent, so that the steps are unequal but the table stays monotonic
    real nominal_gain [0:63];

    task automatic write_gain(input int centre);
        real weight_error [0:5];
        real unit, base, strength;

        weight_error = '{0.04, -0.03, 0.02, -0.02, 0.01, -0.01};
        unit = line_current() / 512.0;
        base = 512.0 - 0.07;
        for (int k = 0; k < 6; k++)
            if (centre & (1 << k))
                base -= 0.25 * (1 << k) * (1.0 + weight_error[k]);
        for (int t = 0; t < 64; t++) begin
            strength = base;
            for (int k = 0; k < 6; k++)
                if (t & (1 << k))
                    strength += 0.25 * (1 << k) * (1.0 + weight_error[k]);
            dut.gain[t] = strength * unit / dut.i_segment;
        end
        if (best_trim() != centre)
            $fatal(1, "ctrl_bench: gain table for trim %0d has its best match at %0d", centre, best_trim());
    endtask

    // Calibrate and compare the trim with the table
    task automatic calibrate(input string name);
        int best;

        best = best_trim();
        restart();
        run_to(RUN_CYCLES);
        $display("ctrl_bench: %s, trim %0d (best match %0d), READY at cycle %0d", name, dut.trim, best, ready_at);
        judge(name);
        check(dut.trim >= best - 1 && dut.trim <= best + 1, {name, ", trim"},
              $sformatf("%0d to %0d", best - 1, best + 1), $sformatf("%0d", dut.trim));
    endtask

    // Compare a disturbed calibration with the undisturbed one, switch code aside
    task automatic compare_trace(input string name);
        int    first;
        string expected, seen;

        first = 0;
        for (int c = RUN_CYCLES; c >= 1; c--)
            if (trace[c][10:0] !== reference[c][10:0])
                first = c;
        if (first > 0) begin
            expected = $sformatf("%s at cycle %0d", show(reference[first]), first);
            seen     = show(trace[first]);
        end
        check(first == 0, {name, ", calibration outputs"}, expected, seen);
    endtask

    // Write codes in normal mode and check the register delay on the switches
    task automatic write_codes();
        int         codes [12];
        logic [9:0] previous;
        string      expected, seen;

        codes    = '{0, 1, 2, 85, 170, 341, 511, 512, 513, 682, 1022, 1023};
        expected = "";
        foreach (codes[i]) begin
            @(negedge clk);
            previous = {dut.msb, dut.bits};
            code = 10'(codes[i]);
            #1;
            if ({dut.msb, dut.bits} !== previous && expected == "") begin
                expected = $sformatf("code %0d until the edge that loads %0d", previous, code);
                seen     = $sformatf("code %0d before it", {dut.msb, dut.bits});
            end
            @(posedge clk);
            #1;
            if ({dut.msb, dut.bits} !== code && expected == "") begin
                expected = $sformatf("code %0d after its edge", code);
                seen     = $sformatf("code %0d", {dut.msb, dut.bits});
            end
        end
        check(expected == "", "normal mode, codes on the switches", expected, seen);
    endtask

    // Read the output the specification's settling time after the loading edge
    task automatic check_level(input int value);
        real expected;

        @(negedge clk);
        code = 10'(value);
        @(posedge clk);
        repeat (SETTLE_CYCLES) @(posedge clk);
        expected = VREF + (value - 512) * LSB;
        $display("ctrl_bench: code %0d, vout %.4f V against %.4f V", value, vout, expected);
        check(vout > expected - LSB && vout < expected + LSB, $sformatf("code %0d, output level", value),
              $sformatf("%.4f V within 1 LSB", expected), $sformatf("%.4f V", vout));
    endtask

    logic [20:0] held;
    logic [1:0]  held_state;
    logic [4:0]  held_timer;
    logic [5:0]  held_mask;
    string       moved_to;
    bit          ready_seen;

    initial begin
        static int centres[4] = '{5, 20, 45, 58};

        // Power up in reset, RST_N falling from an unknown level, and look before the first clock
        $display("ctrl_bench: power-up in reset");
        code  = 10'd700;
        rst_n = 1'b0;
        #1;
        check(in_reset_state(), "reset before the first clock", "untrimmed outputs with code 700", reset_seen());
        #200;
        code = 10'd300;
        #1;
        check(in_reset_state(), "reset, code change without a clock", "untrimmed outputs with code 300", reset_seen());
        repeat (4) @(posedge clk);
        #1;
        check(in_reset_state(), "reset after four clocks", "untrimmed outputs with code 300", reset_seen());

        // Calibrate the nominal mirror with code 0 held, as after power-up
        code = 10'd0;
        foreach (nominal_gain[t])
            nominal_gain[t] = dut.gain[t];
        $display("ctrl_bench: nominal calibration");
        calibrate("nominal gain");
        if (best_trim() != 32)
            $fatal(1, "ctrl_bench: nominal gain table has its best match at %0d, not 32", best_trim());
        foreach (trace[c])
            reference[c] = trace[c];
        reference_trim = dut.trim;

        // Write codes after READY
        $display("ctrl_bench: codes after READY");
        write_codes();
        check_level(0);
        check_level(1023);
        check_level(511);
        check_level(512);
        check(dut.trim == reference_trim && ready && dut.fs && !dut.ci && !dut.hs && !dut.cmpclk,
              "normal mode, trim and controls held",
              $sformatf("trim %0d fs 1 hs 0 ci 0 cmpclk 0 ready 1", reference_trim), show(outputs));

        // Move the sink gain across the trim range
        foreach (centres[i]) begin
            code = 10'd0;
            write_gain(centres[i]);
            $display("ctrl_bench: gain table with its best match at trim %0d", centres[i]);
            calibrate($sformatf("gain for trim %0d", centres[i]));
        end
        foreach (nominal_gain[t])
            dut.gain[t] = nominal_gain[t];

        // Reset in the middle of a bit while the clock is high
        $display("ctrl_bench: reset during calibration");
        code = 10'd0;
        restart();
        run_to(35);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check(in_reset_state(), "reset during calibration", "untrimmed outputs with code 0", reset_seen());
        repeat (3) @(posedge clk);
        #1;
        check(in_reset_state(), "reset during calibration, three clocks on", "untrimmed outputs with code 0",
              reset_seen());
        calibrate("calibration after reset");
        check(dut.trim == reference_trim, "calibration after reset, trim", $sformatf("%0d", reference_trim),
              $sformatf("%0d", dut.trim));
        compare_trace("calibration after reset");

        // Stop the clock low in the open phase of the third bit
        $display("ctrl_bench: clock stopped during calibration");
        restart();
        run_to(STOP_CYCLE);
        @(negedge clk);
        clock_run = 1'b0;
        #1;
        held       = outputs;
        held_state = dut.ctrl.state;
        held_timer = dut.ctrl.timer;
        held_mask  = dut.ctrl.mask;
        moved_to   = "";
        ready_seen = 1'b0;
        for (int waited = 0; waited < STOP_TIME / PERIOD; waited++) begin
            #(PERIOD);
            ready_seen |= ready;
            if (moved_to == "" && (outputs !== held || dut.ctrl.state !== held_state
                                   || dut.ctrl.timer !== held_timer || dut.ctrl.mask !== held_mask))
                moved_to = $sformatf("%s state %0d timer %0d mask %b", show(outputs), dut.ctrl.state,
                                     dut.ctrl.timer, dut.ctrl.mask);
        end
        check(moved_to == "", "clock stopped, state held",
              $sformatf("%s state %0d timer %0d mask %b", show(held), held_state, held_timer, held_mask), moved_to);
        check(!ready_seen, "clock stopped, no READY", "READY low", "READY high");
        clock_run = 1'b1;
        run_to(RUN_CYCLES);
        $display("ctrl_bench: clock restarted, trim %0d, READY at cycle %0d", dut.trim, ready_at);
        judge("clock stopped");
        check(dut.trim == reference_trim, "clock stopped, trim", $sformatf("%0d", reference_trim),
              $sformatf("%0d", dut.trim));
        compare_trace("clock stopped");

        // Change CODE every cycle, from a fixed sequence
        $display("ctrl_bench: code changing during calibration");
        restart();
        while (cycle < RUN_CYCLES) begin
            code = 10'((code * 629 + 311) % 1024);
            step();
            @(negedge clk);
        end
        $display("ctrl_bench: code changing, trim %0d, READY at cycle %0d", dut.trim, ready_at);
        judge("code changing");
        check(dut.trim == reference_trim, "code changing, trim", $sformatf("%0d", reference_trim),
              $sformatf("%0d", dut.trim));
        compare_trace("code changing");

        // Hold the comparator at either level
        $display("ctrl_bench: comparator stuck high");
        code = 10'd0;
        force dut.comp = 1'b1;
        restart();
        run_to(RUN_CYCLES);
        $display("ctrl_bench: comparator stuck high, trim %0d, READY at cycle %0d", dut.trim, ready_at);
        judge("comparator stuck high");
        check(dut.trim == 6'd0, "comparator stuck high, trim", "0", $sformatf("%0d", dut.trim));

        $display("ctrl_bench: comparator stuck low");
        force dut.comp = 1'b0;
        restart();
        run_to(RUN_CYCLES);
        $display("ctrl_bench: comparator stuck low, trim %0d, READY at cycle %0d", dut.trim, ready_at);
        judge("comparator stuck low");
        check(dut.trim == 6'd63, "comparator stuck low, trim", "63", $sformatf("%0d", dut.trim));
        release dut.comp;

        $display("ctrl_bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
