`timescale 1ns / 1ps

module pontrim_sar_tb;

    localparam real PERIOD = 1000.0;
    localparam real STEP = 170e-6;
    localparam real SPAN = 128.0 * STEP;
    localparam real BESIDE = STEP / 100.0;
    localparam real TIE = STEP * 1e-6;
    localparam real GUARD = 1.0;
    localparam int  DONE_LIMIT = 100;
    localparam int  TRIALS = 8;
    localparam int  RELEASE_CYCLES = 8;
    localparam int  SHORTED_START_CYCLES = 9;
    localparam int  HOLD_CYCLES = 4;
    localparam int  SWEEP_POINTS = 201;
    localparam int  RESET_CASES = 96;
    localparam int  MAX_PULSES = 3;
    localparam int  CHOP_CASES = 64;
    localparam int  CHOP_CHANGES = 6;
    localparam int  REPORT_LIMIT = 30;
    localparam logic [31:0] SEED = 32'h5eed_2024;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp;
    logic       chop = 1'b0;
    logic [7:0] trim;
    logic       round;
    logic       cal;
    logic       short;
    logic       strobe;
    logic       done;
    logic       chop_phase;

    real         offset = 0.0;
    logic        decision = 1'bx;
    logic [31:0] random_state = SEED;

    int failures = 0;
    int sweep_cases = 0;
    int threshold_cases = 0;
    int reset_cases = 0;
    int reset_pulses = 0;
    int short_pulses = 0;
    int calibrating_pulses = 0;
    int searches = 0;
    int done_cycles = 0;
    int chop_cases = 0;
    int chop_changes = 0;
    int calibrating_chop_changes = 0;
    int chop_toggles = 0;
    int chop_clears = 0;
    int chop_high_pulses = 0;

    pontrim_sar dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .comp      (comp),
        .chop      (chop),
        .trim      (trim),
        .round     (round),
        .cal       (cal),
        .short     (short),
        .strobe    (strobe),
        .done      (done),
        .chop_phase(chop_phase)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL at %0.3f ns: %s (trim %0d, offset %0.3f uV)", $realtime, message, trim, offset * 1e6);
    endtask

    function automatic logic [31:0] draw();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * $itor(draw() % 32'd1000000) / 1.0e6;
    endfunction

    // comparator and trim dac, input-referred
    function automatic real residual(input real value, input int code, input logic half);
        return value + STEP * $itor(code - 128) - (half ? STEP / 2.0 : 0.0);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // $isunknown of a concatenation is unreliable in icarus 13, so the reduction is taken instead
    function automatic logic unknown(input logic [13:0] bits);
        return (^bits) === 1'bx;
    endfunction

    // codes within rounding error of the smallest residual, so both neighbours of a threshold pass
    function automatic logic accepted(input real value, input logic [7:0] code);
        real best;
        best = magnitude(residual(value, 0, 1'b0));
        for (int candidate = 1; candidate < 256; candidate++)
            if (magnitude(residual(value, candidate, 1'b0)) < best)
                best = magnitude(residual(value, candidate, 1'b0));
        if (unknown(code))
            return 1'b0;
        return magnitude(residual(value, int'(code), 1'b0)) <= best + TIE;
    endfunction

    // the latch resolves at the rise of strobe and reads as unknown at any other time, so a
    // decision taken outside the strobe leaves an unknown bit in the code. In the crossed
    // state the offset and the trim both reach the comparator with the opposite sign.
    always @(posedge strobe) begin
        #0.001;
        if (unknown({trim, round, short, cal, chop_phase}) || short || !cal)
            decision = 1'bx;
        else if (chop_phase)
            decision = residual(offset, int'(trim), round) < 0.0;
        else
            decision = residual(offset, int'(trim), round) > 0.0;
    end

    always @(negedge strobe) decision = 1'bx;

    assign comp = (strobe === 1'b1) ? decision : 1'bx;

    task automatic check_reset(input string where);
        if (trim !== 8'd128 || round !== 1'b0 || cal !== 1'b0 || short !== 1'b0 || strobe !== 1'b0 || done !== 1'b0
                || chop_phase !== 1'b0)
            fail({"outputs not at their reset values ", where});
    endtask

    // sequence monitor, sampled half a period after each rising edge
    int         edges = 0;
    int         released = 0;
    int         settled = 0;
    int         strobes = 0;
    logic       searching = 1'b0;
    logic [7:0] last_trim = 8'd128;
    logic       last_short = 1'b0;
    logic       last_strobe = 1'b0;
    logic       last_done = 1'b0;
    logic       last_cal = 1'b0;
    logic       last_round = 1'b0;
    logic       late = 1'b0;
    logic       last_chop_phase = 1'b0;

    // chop as the synchroniser's two flops hold it after each rising edge
    logic       chop_seen = 1'b0;
    logic       chop_synced = 1'b0;
    logic       last_chop_synced = 1'b0;

    always @(posedge clk) begin
        chop_synced <= chop_seen;
        chop_seen   <= chop;
    end

    always @(negedge rst_n) begin
        searching = 1'b0;
        released = 0;
        settled = 0;
        strobes = 0;
        late = 1'b0;
        last_trim = 8'd128;
        last_short = 1'b0;
        last_strobe = 1'b0;
        last_done = 1'b0;
        last_cal = 1'b0;
        last_round = 1'b0;
        last_chop_phase = 1'b0;
    end

    always @(posedge rst_n) edges = 0;

    always @(posedge clk) if (rst_n === 1'b1) edges++;

    always @(negedge clk) begin
        if (rst_n !== 1'b1) begin
            check_reset("at a clock edge in reset");
        end else if (unknown({trim, round, cal, short, strobe, done, chop_phase})) begin
            fail("unknown output");
        end else begin
            if (cal && !last_cal)
                searching = 1'b1;

            // idle and the settle keep the outputs shorted for nine periods ahead of the first release
            if (cal && short && strobes == 0)
                settled++;
            if (cal && !short && last_short && strobes == 0 && settled < SHORTED_START_CYCLES)
                fail($sformatf("first release after %0d periods of settle", settled));

            if (trim !== last_trim && !short && !(done && !last_done))
                fail("code changed while the outputs were released");

            if (strobe && !last_strobe) begin
                strobes++;
                if (released != RELEASE_CYCLES)
                    fail($sformatf("strobe after %0d periods of release", released));
                if (!round || !cal || short || done)
                    fail("strobe outside a trial");
                if (strobes > TRIALS)
                    fail("more than eight trials");
                else if (trim[8 - strobes] !== 1'b1 || (trim & ((8'd1 << (8 - strobes)) - 8'd1)) !== 8'd0)
                    fail($sformatf("trial %0d does not test its own bit", strobes));
            end
            if (strobe && last_strobe)
                fail("strobe wider than one period");

            if (short || !cal || strobe)
                released = 0;
            else
                released++;

            if (searching && !done && ((last_cal && !cal) || (last_round && !round)))
                fail("cal or round fell before done");

            if (done && !last_done) begin
                if (strobes != TRIALS)
                    fail($sformatf("done after %0d trials", strobes));
                if (edges > DONE_LIMIT)
                    fail($sformatf("done %0d cycles after the reset release", edges));
                if (edges > done_cycles)
                    done_cycles = edges;
            end
            if (last_done && !done)
                fail("done fell");
            if (done && (round || cal || short || strobe))
                fail("round, cal, short or strobe high after done");

            if (!done && !late && edges > DONE_LIMIT) begin
                late = 1'b1;
                fail("no done within the limit");
            end

            // chop phase, from done and the synchronised chop before this edge
            if (chop_phase && !last_done)
                fail("chop_phase high before done");
            if (chop_phase && !last_chop_synced)
                fail("chop_phase high with the synchronised chop low");
            if (last_done && last_chop_synced) begin
                if (chop_phase === last_chop_phase)
                    fail("chop_phase did not toggle");
                else
                    chop_toggles++;
            end
            if (last_done && last_chop_phase && !last_chop_synced && !chop_phase)
                chop_clears++;

            last_trim = trim;
            last_short = short;
            last_strobe = strobe;
            last_done = done;
            last_cal = cal;
            last_round = round;
            last_chop_phase = chop_phase;
        end
        last_chop_synced = chop_synced;
    end

    // a release or an assertion never lands within GUARD of a rising edge, since the order of the two is a race
    function automatic real clear_of_edge(input real at);
        real phase;
        phase = at - PERIOD * $floor(at / PERIOD) - PERIOD / 2.0;
        if (phase > -GUARD && phase < GUARD)
            return at + 2.0 * GUARD;
        return at;
    endfunction

    task automatic pulse_reset(input real width);
        real release_at;
        #(clear_of_edge($realtime) - $realtime);
        release_at = clear_of_edge($realtime + width);
        if (cal === 1'b1)
            calibrating_pulses++;
        if (chop_phase === 1'b1)
            chop_high_pulses++;
        rst_n = 1'b0;
        reset_pulses++;
        if (release_at - $realtime < PERIOD)
            short_pulses++;
        #0.001;
        check_reset("after assertion");
        #(release_at - $realtime - 0.001);
        check_reset("before release");
        rst_n = 1'b1;
    endtask

    task automatic set_chop(input logic level);
        #(clear_of_edge($realtime) - $realtime);
        if (chop !== level) begin
            chop_changes++;
            if (cal === 1'b1)
                calibrating_chop_changes++;
        end
        chop = level;
    endtask

    // chop moved at random cycles and phases, a change within a period of the last
    // one being missed or caught by the synchroniser as the edges fall
    task automatic wander_chop(input int changes, input int cycles);
        for (int change = 0; change < changes; change++) begin
            repeat (int'(draw() % cycles)) @(posedge clk);
            #(uniform(0.0, PERIOD));
            set_chop(!chop);
        end
    endtask

    task automatic finish_search(input real value, input string label);
        int waited;
        waited = 0;
        while (done !== 1'b1 && waited < DONE_LIMIT + 10) begin
            @(negedge clk);
            waited++;
        end
        repeat (HOLD_CYCLES) @(negedge clk);
        searches++;
        if (done !== 1'b1)
            fail({label, ": done not held"});
        else if (!accepted(value, trim))
            fail($sformatf("%s: final code %0d", label, trim));
    endtask

    task automatic clean_search(input real value, input string label);
        @(negedge clk);
        #(PERIOD / 4.0);
        offset = value;
        pulse_reset(PERIOD);
        finish_search(value, label);
    endtask

    initial begin
        real value;
        real first;
        int  pulses;

        // whole span and beyond its ends, chop high in every other case and from time zero
        for (int point = 0; point < SWEEP_POINTS; point++) begin
            value = -1.15 * SPAN + 2.3 * SPAN * $itor(point) / $itor(SWEEP_POINTS - 1);
            set_chop(point % 2 == 0);
            clean_search(value, "sweep");
            sweep_cases++;
        end
        set_chop(1'b0);
        for (int code = 0; code < 256; code++) begin
            clean_search(-STEP * $itor(code - 128), $sformatf("centre of code %0d", code));
            sweep_cases++;
        end

        // on and beside each rounding threshold, between codes code - 1 and code, chop held high
        set_chop(1'b1);
        for (int code = 1; code < 256; code++) begin
            value = STEP * (128.5 - $itor(code));
            clean_search(value, $sformatf("threshold below code %0d", code));
            clean_search(value - BESIDE, $sformatf("just below the threshold of code %0d", code));
            clean_search(value + BESIDE, $sformatf("just above the threshold of code %0d", code));
            threshold_cases += 3;
        end

        // reset pulses at random phases, short and long, anywhere in the search
        for (int index = 0; index < RESET_CASES; index++) begin
            first = uniform(-1.1 * SPAN, 1.1 * SPAN);
            value = uniform(-1.1 * SPAN, 1.1 * SPAN);
            offset = first;
            #(uniform(0.0, PERIOD));
            set_chop(draw() % 2 == 0);
            pulse_reset(uniform(0.1, 3.0 * PERIOD));
            pulses = 1 + int'(draw() % MAX_PULSES);
            for (int pulse = 0; pulse < pulses; pulse++) begin
                repeat (int'(draw() % (DONE_LIMIT + 4))) @(posedge clk);
                #(uniform(0.0, PERIOD));
                if (draw() % 2 == 0)
                    set_chop(draw() % 2 == 0);
                if (pulse == pulses - 1)
                    offset = value;
                if (draw() % 2 == 0)
                    pulse_reset(uniform(0.1, 0.95 * PERIOD));
                else
                    pulse_reset(uniform(PERIOD, 3.0 * PERIOD));
            end
            finish_search(value, $sformatf("reset case %0d", index));
            reset_cases++;
        end

        // chop moved during the search and after done, then a reset with chop high and a second search
        for (int index = 0; index < CHOP_CASES; index++) begin
            first = uniform(-1.1 * SPAN, 1.1 * SPAN);
            value = uniform(-1.1 * SPAN, 1.1 * SPAN);
            offset = first;
            set_chop(draw() % 2 == 0);
            #(uniform(0.0, PERIOD));
            pulse_reset(uniform(0.1, 3.0 * PERIOD));
            wander_chop(int'(draw() % 4), 40);
            finish_search(first, $sformatf("chop case %0d", index));
            wander_chop(CHOP_CHANGES, 6);

            set_chop(1'b1);
            repeat (int'(draw() % 8)) @(posedge clk);
            #(uniform(0.0, PERIOD));
            offset = value;
            pulse_reset(uniform(0.1, 3.0 * PERIOD));
            finish_search(value, $sformatf("chop case %0d after the reset", index));
            chop_cases++;
        end

        $display("sweep_cases = %0d", sweep_cases);
        $display("threshold_cases = %0d", threshold_cases);
        $display("reset_cases = %0d", reset_cases);
        $display("reset_pulses = %0d", reset_pulses);
        $display("short_pulses = %0d", short_pulses);
        $display("calibrating_pulses = %0d", calibrating_pulses);
        $display("searches = %0d", searches);
        $display("done_cycles = %0d", done_cycles);
        $display("chop_cases = %0d", chop_cases);
        $display("chop_changes = %0d", chop_changes);
        $display("calibrating_chop_changes = %0d", calibrating_chop_changes);
        $display("chop_toggles = %0d", chop_toggles);
        $display("chop_clears = %0d", chop_clears);
        $display("chop_high_pulses = %0d", chop_high_pulses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
