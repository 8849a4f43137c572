// Wake-up sequencer testbench

`timescale 1ns / 1ps

module wake_sequencer_tb;

    localparam realtime PERIOD = 25.0;
    localparam realtime SETTLE = 0.001;
    localparam realtime SLEEP = 100.0;

    // Bounds in rising REFCLK edges, from the two-flop synchroniser, the
    // comparator evaluation on the falling edge and five samples of det
    localparam int SYNC_EDGES = 2;
    localparam int DET_EDGES = 5;
    localparam int WAKE_EDGES = 7;
    localparam int VALID_EDGES = 6;
    localparam int WAKE_LIMIT = 20;
    localparam int REPORT_LIMIT = 8;

    // Sequencer states that a run can be taken to
    localparam int WAIT_NO_BIAS = -2;
    localparam int WAIT_BIAS = -1;
    localparam int ON = 4;

    logic refclk = 1'b0;
    logic clock_running = 1'b1;
    logic en = 1'b0;
    logic iref = 1'b1;
    logic damp = 1'b0;

    wire bias_ok, lo_valid, det;
    wire bias_en, fast_charge, det_clk_en, ready;

    wake_sequencer dut (
        .refclk, .en, .bias_ok, .det,
        .bias_en, .fast_charge, .det_clk_en, .ready
    );

    analog_model analog (
        .refclk, .bias_en, .det_clk_en, .iref, .damp,
        .bias_ok, .lo_valid, .det
    );

    // Run REFCLK with rising edges at 12.5 ns plus whole periods
    // The time of a rising edge is stored before the edge, so that a process
    // woken by the edge already sees it.
    realtime last_rise = 0.0;

    always begin
        #(PERIOD / 2);
        if (clock_running) begin
            if (!refclk)
                last_rise = $realtime;
            refclk = !refclk;
        end
    end

    // Count checks and failures
    string case_name = "";
    string run_name = "";
    int checks = 0;
    int failures = 0;
    int case_checks = 0;
    int case_failures = 0;

    task automatic check(input bit pass, input string message);
        string place;
        checks++;
        case_checks++;
        if (!pass) begin
            failures++;
            case_failures++;
            place = case_name;
            if (run_name != "")
                place = {case_name, ", ", run_name};
            if (case_failures <= REPORT_LIMIT)
                $display("FAIL %t %s: %s", $realtime, place, message);
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        run_name = "";
        case_checks = 0;
        case_failures = 0;
        $display("case %s", name);
    endtask

    task automatic end_case;
        $display("case %s: %0d checks, %0d failed", case_name, case_checks, case_failures);
    endtask

    // Track the edges and times that the checks use
    realtime ready_rose_at = -1.0;
    realtime valid_at = -1.0;
    realtime ready_changed = 0.0;
    realtime fast_charge_changed = 0.0;
    realtime det_clk_en_changed = 0.0;
    realtime bias_en_changed = 0.0;
    logic [3:0] bias_history = '0;
    int det_run = 0;
    int edges_since_en = 0;
    int edges_since_bias = 0;
    int edges_since_valid = 0;
    int ready_rises = 0;
    bit ready_due_checked = 1'b0;

    always @(ready) ready_changed = $realtime;
    always @(fast_charge) fast_charge_changed = $realtime;
    always @(det_clk_en) det_clk_en_changed = $realtime;
    always @(bias_en) bias_en_changed = $realtime;

    always @(posedge refclk or negedge en) begin
        if (!en) begin
            bias_history <= '0;
            det_run <= 0;
            edges_since_en <= 0;
        end else begin
            bias_history <= {bias_history[2:0], bias_ok};
            det_run <= det ? det_run + 1 : 0;
            edges_since_en <= edges_since_en + 1;
        end
    end

    always @(posedge bias_ok or posedge en) edges_since_bias = 0;
    always @(negedge lo_valid or negedge en) ready_due_checked = 1'b0;

    always @(posedge lo_valid) begin
        edges_since_valid = 0;
        valid_at = $realtime;
    end

    always @(posedge refclk) begin
        edges_since_bias++;
        edges_since_valid++;
    end

    // Check the outputs 1 ps after every edge and every change
    realtime last_sample = -1.0;

    always @(en, refclk, bias_ok, lo_valid, det, bias_en, fast_charge, det_clk_en, ready)
        if ($realtime != last_sample) begin
            last_sample = $realtime;
            fork
                #(SETTLE) sample_checks();
            join_none
        end

    task automatic sample_checks;
        check((^{bias_en, fast_charge, det_clk_en, ready}) !== 1'bx,
              $sformatf("unknown output: bias_en %b, fast_charge %b, det_clk_en %b, ready %b",
                        bias_en, fast_charge, det_clk_en, ready));
        check(bias_en === en, "bias_en differs from en");
        if (!en)
            check({fast_charge, det_clk_en, ready} === 3'b000, "output high with EN low");
        else
            enabled_checks();
    endtask

    task automatic enabled_checks;
        // Hold READY only with BIAS_OK and the LO
        if (ready) begin
            check(bias_ok === 1'b1, "READY high without BIAS_OK");
            check(lo_valid === 1'b1, "READY high while the LO is not valid");
        end

        // Restart the fast charge as soon as BIAS_OK goes
        if (!bias_ok)
            check(fast_charge === 1'b1, "fast_charge low without BIAS_OK");

        // Clock the comparator outside ON once BIAS_OK is through the synchroniser
        if (det_clk_en) begin
            check(bias_history[1] === 1'b1, "det_clk_en high without the synchronised BIAS_OK");
            check(!ready, "det_clk_en high together with READY");
        end else if (bias_ok && edges_since_bias >= SYNC_EDGES) begin
            check(ready === 1'b1, "det_clk_en low with the synchronised BIAS_OK and no READY");
        end

        // End the fast charge four edges after BIAS_OK, and restart it when BIAS_OK goes
        if (bias_ok && edges_since_bias >= SYNC_EDGES + 2)
            check(fast_charge === 1'b0, "fast_charge high with BIAS_OK there for four edges");
        if (!bias_history[3])
            check(fast_charge === 1'b1, "fast_charge low without BIAS_OK four edges back");
    endtask

    // Check READY as it rises
    always @(posedge ready) begin
        ready_rises++;
        ready_rose_at = $realtime;
        #(SETTLE);
        check(bias_ok === 1'b1, "READY rose without BIAS_OK");
        check(lo_valid === 1'b1, "READY rose before the LO was valid");
        check(det_run >= DET_EDGES, $sformatf("READY rose after %0d edges of det", det_run));
        check(edges_since_en >= WAKE_EDGES, $sformatf("READY rose %0d edges after EN", edges_since_en));
    end

    // Check that READY is up once the LO has been valid long enough
    always @(posedge refclk) begin
        #(SETTLE);
        if (en && lo_valid && !ready_due_checked && edges_since_en >= WAKE_EDGES
                && edges_since_bias >= WAKE_EDGES && edges_since_valid >= VALID_EDGES) begin
            ready_due_checked = 1'b1;
            check(ready === 1'b1, $sformatf("READY low %0d edges after the LO became valid",
                                            edges_since_valid));
        end
    end

    // Check that EN moves the outputs in its own time step
    always @(negedge en) begin
        realtime fell;
        fell = $realtime;
        #(SETTLE);
        check(bias_en === 1'b0 && bias_en_changed == fell, "bias_en did not fall with EN");
        check(ready === 1'b0 && ready_changed <= fell, "READY did not fall with EN");
        check(det_clk_en === 1'b0 && det_clk_en_changed <= fell, "det_clk_en did not fall with EN");
        check(fast_charge === 1'b0 && fast_charge_changed <= fell, "fast_charge did not fall with EN");
    end

    always @(posedge en) begin
        realtime rose;
        rose = $realtime;
        #(SETTLE);
        check(bias_en === 1'b1 && bias_en_changed == rose, "bias_en did not rise with EN");
        check(fast_charge === 1'b1 && fast_charge_changed == rose, "fast_charge did not rise with EN");
    end

    // Step the bias and growth times through their ranges
    task automatic set_analog(input int index);
        case (index % 3)
            0: analog.bias_delay = 17.713;
            1: analog.bias_delay = 20.137;
            default: analog.bias_delay = 22.589;
        endcase
        case ((index / 3) % 3)
            0: analog.growth_delay = 45.071;
            1: analog.growth_delay = 54.983;
            default: analog.growth_delay = 64.957;
        endcase
    endtask

    // Wait until a time after the last rising edge
    task automatic after_rise(input realtime offset);
        #(last_rise + offset - $realtime);
    endtask

    task automatic enable_at(input realtime offset);
        @(posedge refclk);
        after_rise(offset);
        en = 1'b1;
    endtask

    task automatic power_down;
        @(posedge refclk);
        after_rise(3.0);
        en = 1'b0;
        #(SLEEP);
        iref = 1'b1;
        damp = 1'b0;
    endtask

    // Wait for an output, for at most a number of rising edges
    // Both return 1 ps after an edge, so no stimulus may follow at once.
    task automatic wait_ready(input int edges, output bit seen);
        seen = ready;
        for (int edge_count = 0; edge_count < edges && !seen; edge_count++) begin
            @(posedge refclk);
            #(SETTLE);
            seen = ready;
        end
    endtask

    task automatic wait_det_clock(input int edges, output bit seen);
        seen = det_clk_en;
        for (int edge_count = 0; edge_count < edges && !seen; edge_count++) begin
            @(posedge refclk);
            #(SETTLE);
            seen = det_clk_en;
        end
    endtask

    task automatic expect_wake;
        bit seen;
        wait_ready(WAKE_LIMIT, seen);
        check(seen, $sformatf("no READY within %0d edges", WAKE_LIMIT));
    endtask

    task automatic expect_ready_at(input realtime expected);
        bit seen;
        wait_ready(WAKE_LIMIT, seen);
        check(seen && ready_rose_at > expected - SETTLE && ready_rose_at < expected + SETTLE,
              $sformatf("READY rose at %.3f ns, expected %.3f ns", ready_rose_at, expected));
    endtask

    // Take the sequencer to a state, with EN rising 3 ns after an edge
    function automatic string state_name(input int state);
        case (state)
            WAIT_NO_BIAS: return "WAIT without bias";
            WAIT_BIAS: return "WAIT with bias";
            ON: return "ON";
            default: return $sformatf("COUNT %0d", state);
        endcase
    endfunction

    task automatic reach(input int state);
        bit seen;
        if (state == WAIT_NO_BIAS) begin
            iref = 1'b0;
            enable_at(3.0);
            repeat (3) @(posedge refclk);
            check(!bias_ok && !det_clk_en, "bias there in WAIT without IREF");
        end else if (state == ON) begin
            enable_at(3.0);
            expect_wake();
            @(posedge refclk);
        end else begin
            // Hold the amplitude down until the comparator is clocked
            damp = 1'b1;
            enable_at(3.0);
            wait_det_clock(WAKE_LIMIT, seen);
            check(seen, "comparator never clocked");
            @(posedge refclk);
            if (state == WAIT_BIAS) begin
                check(det_clk_en && !det, "not in WAIT with the bias there");
            end else begin
                // Release it, and count from the first edge that samples det high
                after_rise(1.0);
                damp = 1'b0;
                repeat (state + 1) @(posedge refclk);
                #(SETTLE);
                check(det_clk_en && det, $sformatf("not in COUNT %0d", state));
            end
        end
    endtask

    // Raise EN at every phase of REFCLK
    task automatic en_phase_case;
        realtime offset;
        realtime near;
        begin_case("en_phase");
        for (int run = 0; run < 50 + 4 * 3; run++) begin
            // Step by 0.5 ns, then come within 10, 50 and 100 ps of both edges
            near = (run - 50) / 4 == 0 ? 0.01 : ((run - 50) / 4 == 1 ? 0.05 : 0.1);
            if (run < 50)
                offset = 0.25 + 0.5 * run;
            else
                case ((run - 50) % 4)
                    0: offset = near;
                    1: offset = PERIOD - near;
                    2: offset = PERIOD / 2 - near;
                    default: offset = PERIOD / 2 + near;
                endcase
            run_name = $sformatf("EN %.3f ns after a rising edge", offset);
            set_analog(run);
            enable_at(offset);
            expect_wake();
            repeat (2) @(posedge refclk);
            power_down();
        end
        end_case();
    endtask

    // Drop EN in every state, after a rising edge, in the comparator decision and before the next edge
    task automatic en_fall_case;
        realtime phase;
        begin_case("en_fall");
        for (int state = WAIT_NO_BIAS; state <= ON; state++)
            for (int index = 0; index < 3; index++) begin
                phase = index == 0 ? 1.0 : (index == 1 ? PERIOD / 2 + 0.5 : PERIOD - 0.05);
                run_name = $sformatf("EN falling %.2f ns after an edge in %s", phase, state_name(state));
                set_analog(state + 2 + index);
                reach(state);
                after_rise(phase);
                en = 1'b0;
                #(SLEEP);
                iref = 1'b1;
                damp = 1'b0;
                enable_at(5.0);
                expect_wake();
                power_down();
            end
        end_case();
    endtask

    // Pulse EN low for less than a cycle: inside a cycle, for 1 ns, across an edge, and 200 ps across an edge
    function automatic realtime pulse_start(input int index);
        case (index)
            0: return 5.0;
            1: return 2.0;
            2: return 20.0;
            default: return 24.9;
        endcase
    endfunction

    function automatic realtime pulse_width(input int index);
        case (index)
            0: return 10.0;
            1: return 1.0;
            2: return 10.0;
            default: return 0.2;
        endcase
    endfunction

    task automatic short_low_case;
        int state;
        begin_case("short_low");
        for (int pass = 0; pass < 2; pass++)
            for (int index = 0; index < 4; index++) begin
                state = pass ? ON : 2;
                run_name = $sformatf("EN low for %.1f ns from %.1f ns after an edge in %s", pulse_width(index),
                                     pulse_start(index), state_name(state));
                set_analog(index);
                reach(state);
                after_rise(pulse_start(index));
                en = 1'b0;
                #(pulse_width(index));
                en = 1'b1;
                expect_wake();
                power_down();
            end
        end_case();
    endtask

    task automatic clock_stopped_case;
        begin_case("clock_stopped");

        // Stop REFCLK low and then high during the sleep
        for (int level = 0; level < 2; level++) begin
            run_name = $sformatf("REFCLK stopped %s in the sleep", level ? "high" : "low");
            set_analog(level);
            reach(ON);
            after_rise(3.0);
            en = 1'b0;
            if (level == 0)
                @(negedge refclk);
            else
                @(posedge refclk);
            clock_running = 1'b0;
            #(40 * PERIOD + 3.0);
            clock_running = 1'b1;
            enable_at(3.0);
            expect_wake();
            power_down();
        end

        // Stop REFCLK in ON, sleep and wake, and start it again
        run_name = "REFCLK stopped from ON to after the wake-up";
        set_analog(4);
        reach(ON);
        @(negedge refclk);
        clock_running = 1'b0;
        #(4 * PERIOD + 3.0);
        en = 1'b0;
        #(40 * PERIOD);
        en = 1'b1;
        #(8 * PERIOD);
        check(!ready, "READY with REFCLK stopped through the wake-up");
        clock_running = 1'b1;
        expect_wake();
        power_down();

        end_case();
    endtask

    // Bring IREF before and after the fast charge of a fixed count would end, and long after
    function automatic realtime iref_delay(input int index);
        case (index)
            0: return 40.0;
            1: return 110.0;
            2: return 130.0;
            3: return 300.0;
            default: return 1000.0;
        endcase
    endfunction

    task automatic iref_late_case;
        begin_case("iref_late");
        for (int index = 0; index < 5; index++) begin
            run_name = $sformatf("IREF %.0f ns after EN", iref_delay(index));
            set_analog(index);
            iref = 1'b0;
            enable_at(7.3);
            #(iref_delay(index));
            check(fast_charge && !ready, "fast_charge low or READY high before IREF");
            iref = 1'b1;
            expect_wake();
            power_down();
        end
        end_case();
    endtask

    task automatic iref_never_case;
        int rises;
        begin_case("iref_never");
        iref = 1'b0;
        rises = ready_rises;
        enable_at(11.0);
        repeat (80) @(posedge refclk);
        check(ready_rises == rises && !bias_ok && fast_charge, "wake-up went on without IREF");

        // Bring IREF at last
        after_rise(4.0);
        iref = 1'b1;
        expect_wake();
        power_down();
        end_case();
    endtask

    // Take IREF away early in the count, which leaves det latched high without bias
    task automatic det_without_bias_case;
        int rises;
        begin_case("det_without_bias");
        set_analog(1);
        reach(0);
        after_rise(1.0);
        iref = 1'b0;
        rises = ready_rises;
        repeat (40) @(posedge refclk);
        check(det === 1'b1 && !bias_ok, "det not left high without bias");
        check(ready_rises == rises, "READY rose with det high and no bias");

        after_rise(2.0);
        iref = 1'b1;
        expect_wake();
        power_down();
        end_case();
    endtask

    // Take IREF away for 200 ns and for 3 ns in COUNT and ON, at several phases
    task automatic bias_lost_case;
        realtime duration;
        realtime phase;
        begin_case("bias_lost");
        for (int pass = 0; pass < 2; pass++)
            for (int state = 0; state <= ON; state++)
                for (int index = 0; index < 3; index++) begin
                    duration = pass ? 3.0 : 200.0;
                    phase = index == 0 ? 1.0 : (index == 1 ? 10.0 : 18.0);
                    run_name = $sformatf("IREF off for %.0f ns from %.1f ns after an edge in %s",
                                         duration, phase, state_name(state));
                    set_analog(state + index);
                    reach(state);
                    after_rise(phase);
                    iref = 1'b0;
                    #(duration);
                    iref = 1'b1;
                    expect_wake();

                    // Let a late READY show before the next run
                    repeat (WAKE_LIMIT) @(posedge refclk);
                    power_down();
                end
        end_case();
    endtask

    task automatic det_never_case;
        int rises;
        int evaluations;
        bit seen;
        begin_case("det_never");
        damp = 1'b1;
        rises = ready_rises;
        enable_at(6.0);
        wait_det_clock(WAKE_LIMIT, seen);
        evaluations = analog.evaluations;
        repeat (80) @(posedge refclk);
        check(seen && analog.evaluations - evaluations == 80,
              $sformatf("comparator clocked %0d times in 80 cycles", analog.evaluations - evaluations));
        check(ready_rises == rises, "READY rose with no det");

        // Let the amplitude grow at last
        damp = 1'b0;
        expect_wake();
        power_down();
        end_case();
    endtask

    // Drop det on each sampling edge of the count, which must start it again
    task automatic det_dip_case;
        realtime first_det;
        begin_case("det_dip");
        for (int sample = 1; sample <= 4; sample++) begin
            run_name = $sformatf("det low on the edge after COUNT %0d", sample - 1);
            set_analog(sample);
            reach(0);
            first_det = last_rise;
            repeat (sample - 1) @(posedge refclk);
            after_rise(1.0);
            damp = 1'b1;
            after_rise(PERIOD / 2 + 2.0);
            damp = 1'b0;
            expect_ready_at(first_det + (sample + DET_EDGES) * PERIOD);
            power_down();
        end
        end_case();
    endtask

    // Let the LO become valid in each cycle after the synchronised BIAS_OK
    task automatic det_arrival_case;
        realtime synchronised;
        realtime evaluated;
        bit seen;
        begin_case("det_arrival");
        analog.bias_delay = 17.713;
        for (int run = 0; run < 11; run++) begin
            run_name = $sformatf("run %0d", run);
            if (run < 5) begin
                // Put the LO 3.4 ns before the synchronised BIAS_OK, and 6.5,
                // 16.5, 30.5 and 40.5 ns after it, by the EN phase and growth time
                case (run)
                    0: analog.growth_delay = 45.071;
                    1, 3: analog.growth_delay = 54.983;
                    default: analog.growth_delay = 64.957;
                endcase
                enable_at(run < 3 ? 7.787 : 6.787);
            end else begin
                // Hold the amplitude down into cycles 2 to 4, before and after the falling edge
                analog.growth_delay = 45.071;
                damp = 1'b1;
                enable_at(5.0);
            end

            wait_det_clock(WAKE_LIMIT, seen);
            synchronised = last_rise;
            if (run >= 5) begin
                after_rise((2 + (run - 5) / 2) * PERIOD + ((run % 2) ? 1.0 : PERIOD / 2 + 0.5));
                damp = 1'b0;
            end

            // Find the first evaluation that sees the LO
            evaluated = -1.0;
            for (int edge_count = 0; edge_count < WAKE_LIMIT && evaluated < 0.0; edge_count++) begin
                @(negedge refclk);
                if (det_clk_en && lo_valid)
                    evaluated = $realtime;
            end
            check(seen && evaluated >= 0.0, "comparator never saw the LO");
            $display("det_arrival: run %0d, LO valid %.1f ns and first seen %.1f ns after the synchronised BIAS_OK",
                     run, valid_at - synchronised, evaluated - synchronised);
            expect_ready_at(evaluated + PERIOD / 2 + (DET_EDGES - 1) * PERIOD);
            power_down();
        end
        end_case();
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        begin_case("power_off");
        #(4 * PERIOD);
        end_case();

        en_phase_case();
        en_fall_case();
        short_low_case();
        clock_stopped_case();
        iref_late_case();
        iref_never_case();
        det_without_bias_case();
        bias_lost_case();
        det_never_case();
        det_dip_case();
        det_arrival_case();

        $display("logic bench: %0d checks, %0d failed", checks, failures);
        $finish(0);
    end

    // Stop a run that hangs, after a fixed simulated time
    initial begin
        #2ms;
        $display("logic bench: stopped at the simulated time limit");
        $finish(0);
    end

endmodule
