// Self-checking testbench of the channel logic against a behavioural model of the phase table

`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 5.0;
    localparam int SYNC_STAGES = 2;
    localparam int REFRESH = 3200;
    localparam int PHASES = 7;
    localparam int FEEDBACK_PHASE = 2;
    localparam int SETTLE_PHASE = 3;
    localparam int RELEASE_PHASE = 5;
    localparam int ARM_PHASE = 6;
    localparam int WORD_BITS = 59;
    localparam real TOLERANCE = 0.002;
    // q2 - q1 of a good hit, inside the reset value's window
    localparam real HIT = 12.0;
    localparam int PRINT_LIMIT = 100;

    // Settings after reset, as a configuration word
    // {code1, code2, rng, timeout, compensate, null, feedback, settle, open, release, arm,
    //  dead, tp}
    localparam logic [WORD_BITS-1:0] RESET_WORD =
        {8'd134, 8'd176, 1'b0, 5'd4, 4'd2, 4'd1, 4'd4, 4'd10, 4'd1, 4'd11, 4'd1, 8'd0, 1'b0};

    // Settings the model expects in the active register
    logic [WORD_BITS-1:0] model_word = RESET_WORD;

    // Phase table, compensate to arm, switches as {cc, nul, fb, shr, clamp, clr}
    // A count of 0 lasts one cycle.
    function automatic int phase_cycles(int phase);
        int cycles;
        cycles = model_word[36 - 4 * phase -: 4];
        return cycles == 0 ? 1 : cycles;
    endfunction

    function automatic int timeout_cycles();
        int cycles;
        cycles = model_word[41:37];
        return cycles == 0 ? 1 : cycles;
    endfunction

    // Dead time after a measurement, 8 cycles a step
    function automatic int dead_cycles();
        return 8 * model_word[8:1];
    endfunction

    function automatic int reset_cycles();
        int total;
        total = 0;
        for (int phase = 0; phase < PHASES; phase++)
            total += phase_cycles(phase);
        return total;
    endfunction

    function automatic logic [5:0] phase_switches(int phase);
        case (phase)
            0: return 6'b100000;
            1: return 6'b110111;
            2: return 6'b111111;
            3: return 6'b101011;
            4: return 6'b100011;
            5: return 6'b000011;
            default: return 6'b000000;
        endcase
    endfunction

    function automatic string phase_name(int phase);
        case (phase)
            0: return "compensate";
            1: return "null";
            2: return "feedback";
            3: return "settle";
            4: return "open";
            5: return "release";
            default: return "arm";
        endcase
    endfunction

    // Device and its cosimulation wrapper
    logic clk = 1'b0;
    logic rst_n, q1, q2;
    logic sclk = 1'b0;
    logic sdata = 1'b0;
    logic load = 1'b0;
    logic tp = 1'b0;
    wire timediff, ready, valid, cc, nul, fb, shr, clamp, clr, rng, strobe;
    wire [7:0] code1, code2;
    wire [5:0] switches = {cc, nul, fb, shr, clamp, clr};
    wire [16:0] pins = {code1, code2, rng};
    wire [26:0] cosim_out;

    always #(PERIOD / 2) clk = ~clk;

    channel_logic dut (
        .clk(clk), .rst_n(rst_n), .sclk(sclk), .sdata(sdata), .load(load), .q1(q1), .q2(q2),
        .tp(tp), .timediff(timediff), .ready(ready), .valid(valid),
        .cc(cc), .nul(nul), .fb(fb), .shr(shr), .clamp(clamp), .clr(clr), .strobe(strobe),
        .code1(code1), .code2(code2), .rng(rng)
    );

    sequencer_cosim cosim (.in({clk, rst_n, ~q1, ~q2, sclk, sdata, load, tp}), .out(cosim_out));

    // Bookkeeping
    int checks = 0;
    int failures = 0;
    int unknowns = 0;

    task automatic check(bit ok, string message);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= PRINT_LIMIT)
                $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    function automatic bit near(real value, real target);
        return value > target - TOLERANCE && value < target + TOLERANCE;
    endfunction

    task automatic wait_until(real moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    // First posedge strictly after a given time
    function automatic real next_edge(real moment);
        int cycles;
        cycles = $floor((moment - PERIOD / 2) / PERIOD) + 1;
        return PERIOD / 2 + cycles * PERIOD;
    endfunction

    // Comparator latches, set by a trip and cleared only by clr
    real t_q1, t_q2;
    bit latched1, latched2;

    initial begin
        q1 = 1'bx;
        q2 = 1'bx;
    end

    always @(posedge clr) begin
        q1 = 1'b0;
        q2 = 1'b0;
    end

    task automatic trip1();
        if (clr === 1'b0 && q1 === 1'b0) begin
            q1 = 1'b1;
            t_q1 = $realtime;
            latched1 = 1'b1;
        end
    endtask

    task automatic trip2();
        if (clr === 1'b0 && q2 === 1'b0) begin
            q2 = 1'b1;
            t_q2 = $realtime;
            latched2 = 1'b1;
        end
    endtask

    // Host side of the serial interface, 4 ns sclk, MSB first
    logic [WORD_BITS-1:0] host_word;

    task automatic shift_word(logic [WORD_BITS-1:0] word);
        for (int index = WORD_BITS - 1; index >= 0; index--) begin
            sdata = word[index];
            #1.0 sclk = 1'b1;
            #2.0 sclk = 1'b0;
            #1.0;
        end
        host_word = word;
    endtask

    // Behavioural model of the phase table
    logic [5:0] model_switches;
    logic model_ready, model_valid, model_strobe;
    logic [SYNC_STAGES-1:0] model_q1, model_q2, model_load, model_tp;
    logic model_load_last, model_tp_last;
    logic seen1, seen2, requested, quiet;
    bit model_clean;
    event model_restart, model_parked;

    task automatic model_hold_reset();
        model_switches = 6'b110111;
        model_ready = 1'b0;
        model_valid = 1'b0;
        model_strobe = 1'b0;
        model_q1 = '0;
        model_q2 = '0;
        model_load = '0;
        model_load_last = 1'b0;
        model_tp = '0;
        model_tp_last = 1'b0;
        model_word = RESET_WORD;
    endtask

    // A restart takes the host's word and hands over to the model's controller. This run then
    // parks, because whatever it would do next at this edge belongs to the run it was cut from.
    task automatic model_step();
        bit restart;
        @(posedge clk);
        seen1 = model_q1[SYNC_STAGES-1];
        seen2 = model_q2[SYNC_STAGES-1];
        requested = model_tp[SYNC_STAGES-1] && !model_tp_last;
        quiet = q1 === 1'b0 && q2 === 1'b0;
        restart = model_load[SYNC_STAGES-1] && !model_load_last
                  && host_word[50:43] > host_word[58:51];
        model_q1 = {model_q1[SYNC_STAGES-2:0], q1};
        model_q2 = {model_q2[SYNC_STAGES-2:0], q2};
        model_load_last = model_load[SYNC_STAGES-1];
        model_load = {model_load[SYNC_STAGES-2:0], load};
        model_tp_last = model_tp[SYNC_STAGES-1];
        model_tp = {model_tp[SYNC_STAGES-2:0], tp};
        if (restart) begin
            model_word = host_word;
            -> model_restart;
            @(model_parked);
        end
    endtask

    // Called at the edge that enters compensate, returns at the edge that enters armed
    // The dead time runs between feedback and settle with the switches of settle.
    task automatic model_reset_sequence(bit hold_clr, int dead);
        for (int phase = 0; phase < PHASES; phase++) begin
            if (phase == SETTLE_PHASE)
                for (int cycle = 0; cycle < dead; cycle++) begin
                    model_step();
                    model_switches = phase_switches(SETTLE_PHASE) | {5'b0, hold_clr};
                end
            for (int cycle = 0; cycle < phase_cycles(phase); cycle++) begin
                if (phase != 0 || cycle != 0)
                    model_step();
                model_switches = phase_switches(phase) | {5'b0, hold_clr};
                model_ready = 1'b0;
                if (phase == FEEDBACK_PHASE)
                    model_strobe = 1'b0;
                if (phase == ARM_PHASE)
                    model_valid = 1'b0;
            end
        end
        model_step();
        model_switches = 6'b000000;
        model_ready = 1'b1;
    endtask

    // Called at rst_n release, or at the edge of a restart
    task automatic model_run(bit power_on);
        int idle, elapsed;
        bit hit, lone, done;

        // reset release synchroniser, then the power-on state
        if (power_on) begin
            @(posedge clk);
            @(posedge clk);
            model_step();
        end
        model_reset_sequence(1'b1, 0);

        forever begin
            // armed until a hit, a lone q2 or the refresh, with a test pulse raised only while
            // it stays armed and no comparator has tripped
            idle = 0;
            hit = 1'b0;
            lone = 1'b0;
            done = 1'b0;
            while (!done) begin
                model_step();
                if (seen1) begin
                    hit = 1'b1;
                    model_clean = idle >= SYNC_STAGES;
                    done = 1'b1;
                end else if (seen2 || idle == REFRESH - 1) begin
                    lone = seen2;
                    done = 1'b1;
                end else begin
                    idle++;
                    if (requested && quiet && model_word[0])
                        model_strobe = 1'b1;
                end
            end

            // measure until q2 or the timeout
            elapsed = 0;
            done = !hit;
            while (!done) begin
                model_step();
                if (seen2) begin
                    model_valid = model_clean;
                    done = 1'b1;
                end else if (elapsed == timeout_cycles() - 1)
                    done = 1'b1;
                else
                    elapsed++;
            end

            model_reset_sequence(1'b0, hit || lone ? dead_cycles() : 0);
        end
    endtask

    bit started = 1'b0;
    bit released = 1'b0;
    bit first_run;

    initial begin
        model_hold_reset();
        forever begin
            wait (rst_n === 1'b0);
            started = 1'b1;
            model_hold_reset();
            wait (rst_n === 1'b1);
            released = 1'b1;
            first_run = 1'b1;
            while (rst_n === 1'b1) begin
                fork
                    model_run(first_run);
                    @(negedge rst_n);
                    @(model_restart);
                join_any
                disable fork;
                first_run = 1'b0;
            end
        end
    end

    // Cycle comparison with the model
    always @(negedge clk)
        if (started) begin
            check(switches === model_switches,
                  $sformatf("switches %b, model %b", switches, model_switches));
            check(ready === model_ready, $sformatf("ready %b, model %b", ready, model_ready));
            check(valid === model_valid, $sformatf("valid %b, model %b", valid, model_valid));
            check(strobe === model_strobe,
                  $sformatf("strobe %b, model %b", strobe, model_strobe));
            check(timediff === (q1 && !q2 && model_ready),
                  $sformatf("timediff %b with q1 %b q2 %b", timediff, q1, q2));
            check(pins === model_word[58:42],
                  $sformatf("code1 %0d code2 %0d rng %b, model %0d %0d %b", code1, code2, rng,
                            model_word[58:51], model_word[50:43], model_word[42]));
            check(cosim_out === {timediff, ready, valid, switches, pins, strobe},
                  $sformatf("cosim wrapper %b, core %b", cosim_out,
                            {timediff, ready, valid, switches, pins, strobe}));
        end

    // Reset test: no unknown output once rst_n has been released
    // The reduction stands in for $isunknown, which Icarus 13 gets wrong on a concatenation.
    wire [53:0] observed = {timediff, ready, valid, switches, pins, strobe, cosim_out};

    always @(observed, clk)
        if (released && (^observed) === 1'bx) begin
            unknowns++;
            if (unknowns <= PRINT_LIMIT)
                $display("UNKNOWN at %0.3f ns: %b", $realtime, observed);
        end

    // Phase runs from ready falling (or rst_n rising) to ready rising
    logic [5:0] run_value [0:31];
    int run_length [0:31];
    int runs = 0;
    bit recording = 1'b0;

    always @(negedge ready, posedge rst_n) begin
        runs = 0;
        recording = 1'b1;
    end

    always @(posedge ready)
        recording = 1'b0;

    always @(negedge clk)
        if (recording) begin
            if (runs > 0 && run_value[runs-1] === switches)
                run_length[runs-1]++;
            else if (runs < 32) begin
                run_value[runs] = switches;
                run_length[runs] = 1;
                runs++;
            end
        end

    // A load held across the release of rst_n lengthens the power-on compensate by the
    // load's synchroniser, given as extra cycles. The dead time has the switches of settle, so
    // it shows as a longer settle run.
    task automatic check_runs(string name, bit hold_clr, bit after_power_on, int extra, int dead);
        int base, cycles;
        logic [5:0] expected;
        base = after_power_on ? 1 : 0;
        check(runs == PHASES + base, $sformatf("%s: %0d phases, expected %0d", name, runs,
                                               PHASES + base));
        if (after_power_on)
            check(run_value[0] === 6'b110111 && run_length[0] >= SYNC_STAGES
                  && run_length[0] <= SYNC_STAGES + 1,
                  $sformatf("%s: reset position %b for %0d cycles", name, run_value[0],
                            run_length[0]));
        for (int phase = 0; phase < PHASES && base + phase < runs; phase++) begin
            expected = phase_switches(phase) | {5'b0, hold_clr};
            check(run_value[base+phase] === expected,
                  $sformatf("%s: %s switches %b, expected %b", name, phase_name(phase),
                            run_value[base+phase], expected));
            cycles = phase_cycles(phase) + (phase == 0 ? extra : 0)
                     + (phase == SETTLE_PHASE ? dead : 0);
            check(run_length[base+phase] == cycles,
                  $sformatf("%s: %s lasted %0d cycles, expected %0d", name, phase_name(phase),
                            run_length[base+phase], cycles));
        end
    endtask

    // Pulse and event records
    int pulses;
    real pulse_rise, pulse_width;
    bit valid_seen;
    real t_ready_fall, t_ready_rise, t_release, t_arm, t_valid_fall, t_rst_release;
    int releases = 0;
    real window_start;
    int window_releases;

    always @(posedge timediff) begin
        pulses++;
        pulse_rise = $realtime;
    end

    always @(negedge timediff)
        pulse_width = $realtime - pulse_rise;

    always @(posedge valid)
        valid_seen = 1'b1;

    always @(negedge valid)
        t_valid_fall = $realtime;

    always @(negedge ready)
        t_ready_fall = $realtime;

    always @(posedge ready)
        t_ready_rise = $realtime;

    // cc falls only where release starts, clamp only where arm starts
    always @(negedge cc)
        if (released) begin
            releases++;
            t_release = $realtime;
        end

    always @(negedge clamp)
        if (released)
            t_arm = $realtime;

    // Strobe records, with its level just after compensate and null start
    int strobes = 0;
    real t_strobe_rise, t_strobe_fall, t_feedback;
    logic strobe_at_compensate, strobe_at_null;

    always @(posedge strobe) begin
        strobes++;
        t_strobe_rise = $realtime;
    end

    always @(negedge strobe)
        t_strobe_fall = $realtime;

    always @(posedge fb)
        t_feedback = $realtime;

    always @(posedge cc)
        #0.1 strobe_at_compensate = strobe;

    always @(posedge nul)
        #0.1 strobe_at_null = strobe;

    // clr must stay high from rst_n release or a restart to the next ready
    bit holding_clr = 1'b0;

    always @(posedge rst_n, model_restart)
        holding_clr = 1'b1;

    always @(posedge ready)
        holding_clr = 1'b0;

    always @(negedge clk)
        if (holding_clr && rst_n === 1'b1 && ready !== 1'b1)
            check(clr === 1'b1, "clr low before the first ready");

    // Scenario steps
    task automatic open_window();
        pulses = 0;
        pulse_width = 0.0;
        valid_seen = 1'b0;
        latched1 = 1'b0;
        latched2 = 1'b0;
        window_start = $realtime;
        window_releases = releases;
    endtask

    // A negative time leaves that comparator quiet
    task automatic hit_at(real moment1, real moment2);
        fork
            if (moment1 >= 0.0) begin
                wait_until(moment1);
                trip1();
            end
            if (moment2 >= 0.0) begin
                wait_until(moment2);
                trip2();
            end
        join
    endtask

    // Returns where the next reset reaches release. A reset that never comes is left to the
    // watchdog, because Icarus 12 aborts on join_any inside an automatic task.
    task automatic finish_window();
        wait (releases > window_releases);
    endtask

    task automatic wait_ready();
        if (ready !== 1'b1)
            @(posedge ready);
    endtask

    // valid must flag exactly the whole pulses, except where q2 comes within the synchroniser's
    // delay of the timeout
    function automatic bit whole();
        return latched1 && latched2 && pulses == 1 && near(pulse_width, t_q2 - t_q1);
    endfunction

    task automatic judge(string name);
        check(valid_seen == whole(),
              $sformatf("%s: valid %b, pulses %0d, width %0.3f ns, q2 - q1 %0.3f ns", name,
                        valid_seen, pulses, pulse_width,
                        latched1 && latched2 ? t_q2 - t_q1 : -1.0));
    endtask

    // Tests
    real moment, expected, offset, t_load;
    int whole_count, cut_count, quiet_count, same_count;
    logic [WORD_BITS-1:0] word;
    bit expected_valid, raised, strobe_high;

    // Hit whose q1 comes a given phase after a clock edge, and whether valid must flag it.
    // A timed-out hit drops ready SYNC_STAGES + timeout edges after q1 is sampled.
    task automatic window_hit(real phase, real span, bit passes, string name);
        real start, fall, width;
        wait_ready();
        wait_until(t_ready_rise + 30.0);
        start = next_edge($realtime) + phase;
        open_window();
        hit_at(start, start + span);
        finish_window();
        if (passes)
            fall = next_edge(start + span) + SYNC_STAGES * PERIOD;
        else
            fall = next_edge(start) + (SYNC_STAGES + timeout_cycles()) * PERIOD;
        width = span < fall - start ? span : fall - start;
        check(valid_seen == passes && pulses == 1 && near(pulse_width, width)
              && near(t_ready_fall, fall),
              $sformatf({"%s, %0.1f ns with q1 %0.2f ns after an edge: valid %b, %0d pulses, ",
                         "width %0.3f ns, ready fell %0.3f ns after q1"}, name, span, phase,
                        valid_seen, pulses, pulse_width, t_ready_fall - start));
        wait_ready();
    endtask

    // Waits for ready, then for a time after the next clock edge, so that no event of the
    // test lands on an edge
    task automatic wait_armed(real delay);
        wait_ready();
        wait_until(next_edge($realtime) + delay);
    endtask

    // Test-pulse request, three cycles long
    task automatic request();
        tp = 1'b1;
        #15.0 tp = 1'b0;
    endtask

    // Shifts a word in while armed and loads it, returning once ready is back
    task automatic load_word(logic [WORD_BITS-1:0] value);
        wait_ready();
        wait_until(t_ready_rise + 20.3);
        shift_word(value);
        #3.1 load = 1'b1;
        t_load = $realtime;
        @(negedge ready);
        wait_ready();
        load = 1'b0;
    endtask

    initial begin
        rst_n = 1'bx;
        #1.0 rst_n = 1'b0;

        // power-on
        #3.3 check(switches === 6'b110111 && ready === 1'b0 && valid === 1'b0
                   && pins === RESET_WORD[58:42],
                   "outputs not in the reset position while rst_n is low");
        #17.0 rst_n = 1'b1;
        t_rst_release = $realtime;
        wait_ready();
        check_runs("power-on", 1'b1, 1'b1, 0, 0);
        check(code1 === 8'd134 && code2 === 8'd176 && rng === 1'b0,
              $sformatf("power-on: code1 %0d, code2 %0d, rng %b", code1, code2, rng));
        expected = next_edge(t_rst_release) + (SYNC_STAGES + reset_cycles()) * PERIOD
                   - t_rst_release;
        check(near(t_ready_rise - t_rst_release, expected),
              $sformatf("power-on: ready after %0.3f ns, expected %0.3f ns",
                        t_ready_rise - t_rst_release, expected));
        $display("info: ready %0.3f ns after rst_n release", t_ready_rise - t_rst_release);

        // good hit, 12 ns, with no dead time after it
        wait_until(t_ready_rise + 50.3);
        open_window();
        moment = $realtime;
        hit_at(moment, moment + HIT);
        finish_window();
        check(pulses == 1 && near(pulse_width, HIT),
              $sformatf("hit 12 ns: %0d pulses, width %0.3f ns", pulses, pulse_width));
        check(valid_seen && valid === 1'b1, "hit 12 ns: valid low");
        judge("hit 12 ns");
        wait_ready();
        check(near(t_valid_fall, t_arm), "hit 12 ns: valid did not drop at arm");
        check_runs("hit 12 ns", 1'b0, 1'b0, 0, 0);
        expected = next_edge(t_q2) + (SYNC_STAGES + reset_cycles()) * PERIOD - t_q2;
        check(near(t_ready_rise - t_q2, expected),
              $sformatf("hit 12 ns: ready %0.3f ns after q2, expected %0.3f ns",
                        t_ready_rise - t_q2, expected));
        $display("info: timediff %0.3f ns for q2 - q1 = 12 ns, ready %0.3f ns after q2",
                 pulse_width, t_ready_rise - t_q2);

        // timeout
        wait_until(t_ready_rise + 50.7);
        open_window();
        moment = $realtime;
        hit_at(moment, -1.0);
        finish_window();
        expected = next_edge(moment) + (SYNC_STAGES + timeout_cycles()) * PERIOD - moment;
        check(pulses == 1 && near(pulse_width, expected),
              $sformatf("timeout: %0d pulses, width %0.3f ns, expected %0.3f ns", pulses,
                        pulse_width, expected));
        check(!valid_seen, "timeout: valid high");
        wait_ready();
        check_runs("timeout", 1'b0, 1'b0, 0, 0);
        $display("info: timeout pulse %0.3f ns", pulse_width);

        // both comparators within one cycle
        wait_until(t_ready_rise + 41.1);
        open_window();
        moment = $realtime;
        hit_at(moment, moment + 1.0);
        finish_window();
        check(pulses == 1 && near(pulse_width, 1.0) && valid_seen,
              $sformatf("hit 1 ns: %0d pulses, width %0.3f ns, valid %b", pulses, pulse_width,
                        valid_seen));
        judge("hit 1 ns");
        wait_ready();

        // valid window of the reset value, 4 cycles
        // q2 must be sampled no more than 4 edges after q1, so a hit whose q1 comes a time
        // phase after an edge passes up to 25 ns - phase. 11.8 ns and 19.9 ns pass at every
        // phase, 25.1 ns never does.
        for (int step = 0; step < 10; step++) begin
            offset = 0.25 + 0.5 * step;
            window_hit(offset, 11.8, 1'b1, "window 11.8 ns");
            window_hit(offset, 19.9, 1'b1, "window 19.9 ns");
            window_hit(offset, 25.1, 1'b0, "window 25.1 ns");
        end
        window_hit(0.3, 24.4, 1'b1, "window edge, q1 late in the cycle");
        window_hit(0.3, 25.0, 1'b0, "window edge, q1 late in the cycle");
        window_hit(4.7, 20.0, 1'b1, "window edge, q1 early in the cycle");
        window_hit(4.7, 20.6, 1'b0, "window edge, q1 early in the cycle");
        window_hit(2.3, 40.0, 1'b0, "slow ramp");

        // a test-pulse request with the tp bit clear raises no strobe
        wait_armed(40.2);
        strobes = 0;
        request();
        #40.0 check(strobes == 0 && strobe === 1'b0, "tp bit clear: strobe raised");


        // lone q2 starts the reset at once
        wait_until(t_ready_rise + 40.3);
        open_window();
        moment = $realtime;
        hit_at(-1.0, moment);
        finish_window();
        check(pulses == 0 && !valid_seen, "lone q2: pulse or valid");
        wait_ready();
        check_runs("lone q2", 1'b0, 1'b0, 0, 0);
        expected = next_edge(moment) + (SYNC_STAGES + reset_cycles()) * PERIOD - moment;
        check(near(t_ready_rise - moment, expected),
              $sformatf("lone q2: ready %0.3f ns after q2, expected %0.3f ns",
                        t_ready_rise - moment, expected));

        // refresh after REFRESH idle cycles
        moment = t_ready_rise;
        open_window();
        finish_window();
        check(near(t_ready_fall - moment, REFRESH * PERIOD),
              $sformatf("refresh: ready high for %0.3f ns, expected %0.3f ns",
                        t_ready_fall - moment, REFRESH * PERIOD));
        check(pulses == 0 && !valid_seen, "refresh: pulse or valid");
        wait_ready();
        check_runs("refresh", 1'b0, 1'b0, 0, 0);

        // q1 latched in the arm cycle, before ready
        open_window();
        moment = $realtime;
        hit_at(moment + 25.3, -1.0);
        finish_window();
        open_window();
        moment = t_release + phase_cycles(RELEASE_PHASE) * PERIOD + 2.3;
        hit_at(moment, moment + HIT);
        finish_window();
        check(latched1 && pulses == 1 && near(pulse_width, t_q2 - (t_arm + PERIOD)),
              $sformatf("arm cycle: %0d pulses, width %0.3f ns", pulses, pulse_width));
        check(!valid_seen, "arm cycle: valid high");
        judge("arm cycle");

        // sweep q1 across arm and ready rising
        whole_count = 0;
        cut_count = 0;
        quiet_count = 0;
        for (int step = 0; step < 26; step++) begin
            offset = -12.3 + step;
            open_window();
            moment = t_release + (phase_cycles(RELEASE_PHASE) + phase_cycles(ARM_PHASE)) * PERIOD
                     + offset;
            hit_at(moment, moment + HIT);
            finish_window();
            judge($sformatf("ready sweep %0.1f ns", offset));
            if (offset < -PERIOD)
                check(!latched1 && pulses == 0 && !valid_seen,
                      $sformatf("ready sweep %0.1f ns: q1 latched while clr high", offset));
            else if (offset < 0.0)
                check(pulses == 1 && !valid_seen && pulse_width < HIT - TOLERANCE,
                      $sformatf("ready sweep %0.1f ns: pulse not cut or valid high", offset));
            else
                check(pulses == 1 && valid_seen && near(pulse_width, HIT),
                      $sformatf("ready sweep %0.1f ns: pulse cut or valid low", offset));
            if (whole())
                whole_count++;
            else if (pulses > 0)
                cut_count++;
            else
                quiet_count++;
        end
        check(whole_count > 0 && cut_count > 0 && quiet_count > 0,
              $sformatf("ready sweep: %0d whole, %0d cut, %0d quiet", whole_count, cut_count,
                        quiet_count));
        $display("info: ready sweep %0d whole, %0d cut, %0d quiet", whole_count, cut_count,
                 quiet_count);

        // q1 a few ns before a refresh starts
        wait_ready();
        moment = t_ready_rise + REFRESH * PERIOD - 3.3;
        wait_until(moment - 30.0);
        open_window();
        hit_at(moment, moment + HIT);
        finish_window();
        check(pulses == 1 && pulse_width < 5.0 && !valid_seen,
              $sformatf("refresh cut: %0d pulses, width %0.3f ns, valid %b", pulses,
                        pulse_width, valid_seen));
        judge("refresh cut");

        // sweep q1 across the refresh start
        whole_count = 0;
        cut_count = 0;
        quiet_count = 0;
        for (int step = 0; step < 29; step++) begin
            offset = -20.3 + step;
            wait_ready();
            moment = t_ready_rise + REFRESH * PERIOD + offset;
            wait_until(moment - 30.0);
            open_window();
            hit_at(moment, moment + HIT);
            finish_window();
            judge($sformatf("refresh sweep %0.1f ns", offset));
            if (offset < -SYNC_STAGES * PERIOD)
                check(pulses == 1 && valid_seen && near(pulse_width, HIT),
                      $sformatf("refresh sweep %0.1f ns: pulse cut or valid low", offset));
            else if (offset < 0.0)
                check(pulses == 1 && !valid_seen && near(pulse_width, -offset),
                      $sformatf("refresh sweep %0.1f ns: width %0.3f ns, valid %b", offset,
                                pulse_width, valid_seen));
            else
                check(pulses == 0 && !valid_seen,
                      $sformatf("refresh sweep %0.1f ns: pulse after ready fell", offset));
            if (whole())
                whole_count++;
            else if (pulses > 0)
                cut_count++;
            else
                quiet_count++;
        end
        check(whole_count > 0 && cut_count > 0 && quiet_count > 0,
              $sformatf("refresh sweep: %0d whole, %0d cut, %0d quiet", whole_count, cut_count,
                        quiet_count));
        $display("info: refresh sweep %0d whole, %0d cut, %0d quiet", whole_count, cut_count,
                 quiet_count);

        // rst_n asserted during a measurement
        wait_ready();
        wait_until(t_ready_rise + 20.6);
        open_window();
        moment = $realtime;
        hit_at(moment, -1.0);
        #15.3 rst_n = 1'b0;
        #0.1 check(switches === 6'b110111 && ready === 1'b0 && valid === 1'b0
                   && timediff === 1'b0 && q1 === 1'b0,
                   "reset in measure: outputs not in the reset position");
        #12.3 rst_n = 1'b1;
        t_rst_release = $realtime;
        wait_ready();
        check_runs("reset in measure", 1'b1, 1'b1, 0, 0);
        expected = next_edge(t_rst_release) + (SYNC_STAGES + reset_cycles()) * PERIOD
                   - t_rst_release;
        check(near(t_ready_rise - t_rst_release, expected),
              $sformatf("reset in measure: ready after %0.3f ns, expected %0.3f ns",
                        t_ready_rise - t_rst_release, expected));

        // a good hit after the second power-on
        wait_until(t_ready_rise + 27.9);
        open_window();
        moment = $realtime;
        hit_at(moment, moment + HIT);
        finish_window();
        check(pulses == 1 && near(pulse_width, HIT) && valid_seen,
              "hit after reset: pulse cut or valid low");
        wait_ready();

        // every setting changed, shifted in and loaded while armed
        word = {8'd97, 8'd201, 1'b1, 5'd9, 4'd3, 4'd2, 4'd5, 4'd7, 4'd2, 4'd6, 4'd3, 8'd3, 1'b1};
        wait_until(t_ready_rise + 21.4);
        shift_word(word);
        check(pins === RESET_WORD[58:42] && ready === 1'b1, "shift: outputs changed before load");
        #7.7 load = 1'b1;
        t_load = $realtime;
        @(negedge ready);
        wait_ready();
        load = 1'b0;
        check(near(t_ready_fall, next_edge(t_load) + SYNC_STAGES * PERIOD),
              $sformatf("load: ready fell %0.3f ns after load", t_ready_fall - t_load));
        check_runs("load", 1'b1, 1'b0, 0, 0);
        expected = next_edge(t_load) + (SYNC_STAGES + reset_cycles()) * PERIOD - t_load;
        check(near(t_ready_rise - t_load, expected),
              $sformatf("load: ready %0.3f ns after load, expected %0.3f ns", t_ready_rise - t_load,
                        expected));
        check(code1 === 8'd97 && code2 === 8'd201 && rng === 1'b1,
              $sformatf("load: code1 %0d, code2 %0d, rng %b", code1, code2, rng));

        // good hit with the loaded phase counts
        wait_until(t_ready_rise + 44.1);
        open_window();
        moment = $realtime;
        hit_at(moment, moment + 30.0);
        finish_window();
        check(pulses == 1 && near(pulse_width, 30.0) && valid_seen,
              "hit after load: pulse cut or valid low");
        wait_ready();
        check_runs("hit after load", 1'b0, 1'b0, 0, 24);
        expected = next_edge(t_q2) + (SYNC_STAGES + reset_cycles() + 24) * PERIOD - t_q2;
        check(near(t_ready_rise - t_q2, expected),
              $sformatf("hit after load: ready %0.3f ns after q2, expected %0.3f ns",
                        t_ready_rise - t_q2, expected));

        // loaded timeout
        wait_until(t_ready_rise + 36.2);
        open_window();
        moment = $realtime;
        hit_at(moment, -1.0);
        finish_window();
        expected = next_edge(moment) + (SYNC_STAGES + 9) * PERIOD - moment;
        check(pulses == 1 && near(pulse_width, expected) && !valid_seen,
              $sformatf("timeout after load: %0d pulses, width %0.3f ns, expected %0.3f ns",
                        pulses, pulse_width, expected));
        wait_ready();
        check_runs("timeout after load", 1'b0, 1'b0, 0, 24);

        // load swept across q2 of a 30 ns hit
        // A restart seen no later than q2 cuts the measurement, so valid must stay low.
        whole_count = 0;
        same_count = 0;
        cut_count = 0;
        for (int step = 0; step < 36; step++) begin
            offset = -24.3 + step;
            wait_ready();
            wait_until(t_ready_rise + 30.6);
            open_window();
            moment = $realtime;
            t_load = moment + 30.0 + offset;
            fork
                hit_at(moment, moment + 30.0);
                begin
                    wait_until(t_load);
                    load = 1'b1;
                end
            join
            finish_window();
            wait_ready();
            load = 1'b0;
            expected_valid = latched2 && next_edge(t_q2) < next_edge(t_load);
            check(latched1 && valid_seen == expected_valid,
                  $sformatf("load sweep %0.1f ns: valid %b, q2 %b", offset, valid_seen, latched2));
            if (!latched2)
                check(pulses == 1 && pulse_width < 30.0 - TOLERANCE,
                      $sformatf("load sweep %0.1f ns: pulse not cut", offset));
            if (expected_valid)
                whole_count++;
            else if (latched2)
                same_count++;
            else
                cut_count++;
        end
        check(whole_count > 0 && same_count > 0 && cut_count > 0,
              $sformatf("load sweep: %0d valid, %0d with q2 and no valid, %0d cut", whole_count,
                        same_count, cut_count));
        $display("info: load sweep %0d valid, %0d with q2 and no valid, %0d cut", whole_count,
                 same_count, cut_count);

        // counts and timeout of 0 last one cycle
        word = {8'd0, 8'd255, 1'b1, 5'd0, 4'd0, 4'd0, 4'd0, 4'd0, 4'd0, 4'd0, 4'd0, 8'd0, 1'b0};
        wait_ready();
        wait_until(t_ready_rise + 13.2);
        shift_word(word);
        #2.9 load = 1'b1;
        t_load = $realtime;
        @(negedge ready);
        wait_ready();
        load = 1'b0;
        check_runs("zero counts", 1'b1, 1'b0, 0, 0);
        expected = next_edge(t_load) + (SYNC_STAGES + PHASES) * PERIOD - t_load;
        check(near(t_ready_rise - t_load, expected),
              $sformatf("zero counts: ready %0.3f ns after load, expected %0.3f ns",
                        t_ready_rise - t_load, expected));
        check(code1 === 8'd0 && code2 === 8'd255 && rng === 1'b1,
              $sformatf("zero counts: code1 %0d, code2 %0d, rng %b", code1, code2, rng));

        wait_until(t_ready_rise + 27.4);
        open_window();
        moment = $realtime;
        hit_at(moment, -1.0);
        finish_window();
        expected = next_edge(moment) + (SYNC_STAGES + 1) * PERIOD - moment;
        check(pulses == 1 && near(pulse_width, expected) && !valid_seen,
              $sformatf("zero timeout: %0d pulses, width %0.3f ns, expected %0.3f ns", pulses,
                        pulse_width, expected));
        wait_ready();
        check_runs("zero timeout", 1'b0, 1'b0, 0, 0);

        wait_until(t_ready_rise + 31.1);
        open_window();
        moment = $realtime;
        hit_at(moment, moment + 1.0);
        finish_window();
        check(pulses == 1 && near(pulse_width, 1.0) && valid_seen,
              $sformatf("zero counts, hit 1 ns: %0d pulses, width %0.3f ns, valid %b", pulses,
                        pulse_width, valid_seen));
        judge("zero counts, hit 1 ns");
        wait_ready();

        // a word with THR2 not above THR1 is refused
        wait_until(t_ready_rise + 31.6);
        shift_word({8'd150, 8'd150, 1'b1, 5'd9, 4'd3, 4'd2, 4'd5, 4'd7, 4'd2, 4'd6, 4'd3, 8'd7,
                    1'b1});
        #3.1 load = 1'b1;
        repeat (8) @(negedge clk);
        check(ready === 1'b1 && code1 === 8'd0 && code2 === 8'd255 && rng === 1'b1,
              $sformatf("unordered codes: ready %b, code1 %0d, code2 %0d", ready, code1, code2));
        load = 1'b0;
        repeat (2) @(negedge clk);

        // settings shifted in during reset, load held across the release of rst_n
        wait_until(t_ready_rise + 17.3);
        rst_n = 1'b0;
        word = {8'd12, 8'd250, 1'b0, 5'd20, 4'd1, 4'd3, 4'd2, 4'd12, 4'd3, 4'd9, 4'd2, 8'd2, 1'b0};
        #10.0 shift_word(word);
        load = 1'b1;
        #23.3 check(switches === 6'b110111 && ready === 1'b0 && valid === 1'b0
                    && pins === RESET_WORD[58:42],
                    "load in reset: outputs not in the reset position");
        rst_n = 1'b1;
        t_rst_release = $realtime;
        wait_ready();
        load = 1'b0;
        check_runs("load across reset", 1'b1, 1'b1, SYNC_STAGES, 0);
        expected = next_edge(t_rst_release) + (2 * SYNC_STAGES + reset_cycles()) * PERIOD
                   - t_rst_release;
        check(near(t_ready_rise - t_rst_release, expected),
              $sformatf("load across reset: ready after %0.3f ns, expected %0.3f ns",
                        t_ready_rise - t_rst_release, expected));
        check(code1 === 8'd12 && code2 === 8'd250 && rng === 1'b0,
              $sformatf("load across reset: code1 %0d, code2 %0d, rng %b", code1, code2, rng));

        wait_until(t_ready_rise + 24.8);
        open_window();
        moment = $realtime;
        hit_at(moment, moment + 30.0);
        finish_window();
        check(pulses == 1 && near(pulse_width, 30.0) && valid_seen,
              "hit after load across reset: pulse cut or valid low");
        wait_ready();
        check_runs("hit after load across reset", 1'b0, 1'b0, 0, 16);
        repeat (4) @(negedge clk);

        // dead time of one step: 8 cycles after a measurement, none after a restart or refresh
        word = RESET_WORD;
        word[8:1] = 8'd1;
        load_word(word);
        check_runs("dead 1, load", 1'b1, 1'b0, 0, 0);
        expected = next_edge(t_load) + (SYNC_STAGES + reset_cycles()) * PERIOD - t_load;
        check(near(t_ready_rise - t_load, expected),
              $sformatf("dead 1, load: ready %0.3f ns after load, expected %0.3f ns",
                        t_ready_rise - t_load, expected));

        wait_armed(31.7);
        open_window();
        moment = $realtime;
        hit_at(moment, moment + HIT);
        finish_window();
        check(pulses == 1 && valid_seen, "dead 1, hit: pulse cut or valid low");
        wait_ready();
        check_runs("dead 1, hit", 1'b0, 1'b0, 0, 8);
        expected = next_edge(t_q2) + (SYNC_STAGES + reset_cycles() + 8) * PERIOD - t_q2;
        check(near(t_ready_rise - t_q2, expected),
              $sformatf("dead 1, hit: ready %0.3f ns after q2, expected %0.3f ns",
                        t_ready_rise - t_q2, expected));

        wait_armed(36.6);
        open_window();
        moment = $realtime;
        hit_at(moment, -1.0);
        finish_window();
        check(pulses == 1 && !valid_seen, "dead 1, timeout: valid high");
        wait_ready();
        check_runs("dead 1, timeout", 1'b0, 1'b0, 0, 8);

        wait_armed(42.3);
        open_window();
        moment = $realtime;
        hit_at(-1.0, moment);
        finish_window();
        wait_ready();
        check_runs("dead 1, lone q2", 1'b0, 1'b0, 0, 8);
        expected = next_edge(moment) + (SYNC_STAGES + reset_cycles() + 8) * PERIOD - moment;
        check(near(t_ready_rise - moment, expected),
              $sformatf("dead 1, lone q2: ready %0.3f ns after q2, expected %0.3f ns",
                        t_ready_rise - moment, expected));

        moment = t_ready_rise;
        open_window();
        finish_window();
        wait_ready();
        check(near(t_ready_fall - moment, REFRESH * PERIOD),
              $sformatf("dead 1, refresh: ready high for %0.3f ns", t_ready_fall - moment));
        check_runs("dead 1, refresh", 1'b0, 1'b0, 0, 0);
        check(near(t_ready_rise - t_ready_fall, reset_cycles() * PERIOD),
              $sformatf("dead 1, refresh: ready low for %0.3f ns", t_ready_rise - t_ready_fall));

        // longest dead time, 255 steps of 8 cycles (10.2 us)
        word[8:1] = 8'd255;
        load_word(word);
        check_runs("dead 255, load", 1'b1, 1'b0, 0, 0);

        wait_armed(33.1);
        open_window();
        moment = $realtime;
        hit_at(moment, moment + HIT);
        finish_window();
        check(pulses == 1 && valid_seen, "dead 255, hit: pulse cut or valid low");
        wait_ready();
        check_runs("dead 255, hit", 1'b0, 1'b0, 0, 2040);
        check(near(t_ready_fall, next_edge(t_q2) + SYNC_STAGES * PERIOD)
              && near(t_ready_rise - t_ready_fall, (reset_cycles() + 2040) * PERIOD),
              $sformatf("dead 255, hit: ready fell %0.3f ns after q2 and stayed low %0.3f ns",
                        t_ready_fall - t_q2, t_ready_rise - t_ready_fall));
        $display("info: ready %0.3f ns after q2 with the longest dead time", t_ready_rise - t_q2);

        moment = t_ready_rise;
        open_window();
        finish_window();
        wait_ready();
        check_runs("dead 255, refresh", 1'b0, 1'b0, 0, 0);
        check(near(t_ready_fall - moment, REFRESH * PERIOD)
              && near(t_ready_rise - t_ready_fall, reset_cycles() * PERIOD),
              $sformatf("dead 255, refresh: ready high %0.3f ns, then low %0.3f ns",
                        t_ready_fall - moment, t_ready_rise - t_ready_fall));

        // a load in the middle of the dead time restarts the reset without it
        wait_armed(29.4);
        open_window();
        moment = $realtime;
        hit_at(moment, moment + HIT);
        wait_until(t_q2 + 1000.0);
        check(ready === 1'b0 && switches === 6'b101011, "dead 255: not in the dead time");
        shift_word(word);
        #2.3 load = 1'b1;
        t_load = $realtime;
        wait_ready();
        load = 1'b0;
        expected = next_edge(t_load) + (SYNC_STAGES + reset_cycles()) * PERIOD - t_load;
        check(near(t_ready_rise - t_load, expected),
              $sformatf({"dead 255, load in the dead time: ready %0.3f ns after load, ",
                         "expected %0.3f ns"}, t_ready_rise - t_load, expected));

        // test pulses enabled, dead time 0
        word = RESET_WORD;
        word[0] = 1'b1;
        load_word(word);
        check(strobe === 1'b0, "tp load: strobe high");

        // a request in armed raises strobe SYNC_STAGES edges after it is sampled. With no hit
        // it stays high until the refresh reset enters feedback.
        wait_armed(40.3);
        strobes = 0;
        moment = $realtime;
        request();
        wait_until(moment + 30.0);
        check(strobes == 1 && strobe === 1'b1
              && near(t_strobe_rise, next_edge(moment) + SYNC_STAGES * PERIOD),
              $sformatf("request in armed: %0d strobes, rise %0.3f ns after the request",
                        strobes, t_strobe_rise - moment));
        moment = t_ready_rise;
        open_window();
        finish_window();
        check(near(t_ready_fall - moment, REFRESH * PERIOD) && strobes == 1
              && strobe_at_compensate === 1'b1 && strobe_at_null === 1'b1
              && near(t_strobe_fall, t_feedback) && t_strobe_fall > t_ready_fall,
              $sformatf({"request, no hit: %0d strobes, %b in compensate, %b in null, fell ",
                         "%0.3f ns after feedback closed"}, strobes, strobe_at_compensate,
                        strobe_at_null, t_strobe_fall - t_feedback));
        wait_ready();

        // a request followed by the hit of its pulse
        wait_armed(35.6);
        strobes = 0;
        request();
        #12.0 check(strobe === 1'b1, "request, then hit: strobe low before the hit");
        open_window();
        moment = $realtime;
        hit_at(moment, moment + HIT);
        finish_window();
        check(valid_seen && strobes == 1 && strobe_at_compensate === 1'b1
              && strobe_at_null === 1'b1 && near(t_strobe_fall, t_feedback)
              && t_strobe_fall > t_ready_fall,
              $sformatf({"request, then hit: valid %b, %0d strobes, %b in compensate, %b in ",
                         "null, fell %0.3f ns after feedback closed"}, valid_seen, strobes,
                        strobe_at_compensate, strobe_at_null, t_strobe_fall - t_feedback));
        wait_ready();

        // a request while measuring is dropped, even if held until the channel is armed again
        wait_armed(30.9);
        strobes = 0;
        open_window();
        moment = $realtime;
        fork
            hit_at(moment, moment + HIT);
            begin
                wait_until(moment + 6.0);
                tp = 1'b1;
            end
        join
        finish_window();
        wait_ready();
        #40.0 tp = 1'b0;
        #40.0 check(valid_seen && strobes == 0 && strobe === 1'b0,
                    $sformatf("request while measuring: valid %b, %0d strobes", valid_seen,
                              strobes));

        // requests through the reset are dropped
        for (int step = 0; step < 12; step++) begin
            offset = 0.7 + 11.5 * step;
            wait_armed(28.8);
            strobes = 0;
            open_window();
            moment = $realtime;
            hit_at(moment, moment + HIT);
            wait (ready === 1'b0);
            wait_until($realtime + offset);
            request();
            finish_window();
            wait_ready();
            #40.0 check(strobes == 0 && strobe === 1'b0,
                        $sformatf("request %0.1f ns into the reset: %0d strobes", offset,
                                  strobes));
        end

        // request swept across ready rising after a lone q2: it counts only when the edge
        // that raises strobe comes after the one that enters armed
        for (int step = 0; step < 20; step++) begin
            offset = -17.3 + step;
            wait_armed(30.4);
            strobe_high = strobe;
            strobes = 0;
            open_window();
            moment = $realtime;
            hit_at(-1.0, moment);
            finish_window();
            if (strobe_high)
                check(near(t_strobe_fall, t_feedback) && t_strobe_fall > moment,
                      $sformatf("ready sweep %0.1f ns: strobe fell %0.3f ns from feedback",
                                offset, t_strobe_fall - t_feedback));
            expected = next_edge(moment) + (SYNC_STAGES + reset_cycles()) * PERIOD;
            wait_until(expected + offset);
            request();
            wait_until(expected + 30.0);
            raised = offset > -SYNC_STAGES * PERIOD;
            check(near(t_ready_rise, expected) && strobe === raised && strobes == int'(raised),
                  $sformatf({"request %0.1f ns from ready rising: strobe %b, %0d strobes, ",
                             "ready %0.3f ns late"}, offset, strobe, strobes,
                            t_ready_rise - expected));
            if (raised)
                check(near(t_strobe_rise, next_edge(expected + offset) + SYNC_STAGES * PERIOD),
                      $sformatf("request %0.1f ns from ready rising: strobe rose %0.3f ns late",
                                offset, t_strobe_rise - expected - offset));
        end

        // a hit in flight holds strobe back: q1 raw only, in the first flop, synchronised,
        // or a lone raw q2, each before the edge that would raise strobe. q1 just after that
        // edge comes too late.
        for (int kind = 0; kind < 5; kind++) begin
            if (strobe === 1'b1) begin
                wait_armed(20.3);
                open_window();
                hit_at(-1.0, $realtime);
                finish_window();
            end
            wait_armed(40.6);
            strobes = 0;
            open_window();
            moment = $realtime;
            expected = next_edge(moment) + SYNC_STAGES * PERIOD;
            fork
                request();
                case (kind)
                    0: hit_at(expected - 0.7, expected - 0.7 + HIT);
                    1: hit_at(expected - 5.7, expected - 5.7 + HIT);
                    2: hit_at(expected - 10.7, expected - 10.7 + HIT);
                    3: hit_at(-1.0, expected - 0.7);
                    default: hit_at(expected + 0.3, expected + 0.3 + HIT);
                endcase
            join
            finish_window();
            if (kind < 3)
                check(valid_seen && strobes == 0,
                      $sformatf("hit in flight %0d: valid %b, %0d strobes", kind, valid_seen,
                                strobes));
            else if (kind == 3)
                check(!valid_seen && strobes == 0,
                      $sformatf("lone q2 in flight: valid %b, %0d strobes", valid_seen, strobes));
            else
                check(valid_seen && strobes == 1 && near(t_strobe_rise, expected)
                      && near(t_strobe_fall, t_feedback),
                      $sformatf({"hit after strobe: valid %b, %0d strobes, fell %0.3f ns from ",
                                 "feedback"}, valid_seen, strobes, t_strobe_fall - t_feedback));
        end

        // a request exactly at the refresh edge is dropped, one a cycle earlier is not
        for (int step = 0; step < 2; step++) begin
            wait_ready();
            strobes = 0;
            moment = t_ready_rise + REFRESH * PERIOD - (SYNC_STAGES + step) * PERIOD - 2.3;
            wait_until(moment);
            request();
            open_window();
            finish_window();
            check(strobes == step && near(t_ready_fall, t_ready_rise + REFRESH * PERIOD),
                  $sformatf("request %0d cycles before the refresh: %0d strobes", step, strobes));
            if (step == 1)
                check(near(t_strobe_fall, t_feedback),
                      $sformatf("request before the refresh: strobe fell %0.3f ns from feedback",
                                t_strobe_fall - t_feedback));
        end

        // clearing the tp bit leaves strobe high until the restarted reset enters feedback
        wait_armed(30.2);
        strobes = 0;
        request();
        #20.0 check(strobe === 1'b1, "tp cleared: strobe not raised before the load");
        word[0] = 1'b0;
        shift_word(word);
        #2.3 load = 1'b1;
        t_load = $realtime;
        wait (ready === 1'b0);
        wait_ready();
        load = 1'b0;
        check(strobes == 1 && strobe_at_compensate === 1'b1 && strobe_at_null === 1'b1
              && near(t_strobe_fall, t_feedback) && t_strobe_fall > t_load,
              $sformatf({"tp cleared: %0d strobes, %b in compensate, %b in null, fell %0.3f ns ",
                         "from feedback"}, strobes, strobe_at_compensate, strobe_at_null,
                        t_strobe_fall - t_feedback));
        wait_armed(30.8);
        request();
        #40.0 check(strobes == 1 && strobe === 1'b0, "tp cleared: strobe raised again");

        // rst_n drops strobe at once, and it stays low through the reset and after it
        word[0] = 1'b1;
        load_word(word);
        wait_armed(30.5);
        strobes = 0;
        request();
        #20.0 check(strobe === 1'b1, "reset: strobe not raised");
        rst_n = 1'b0;
        #0.1 check(strobe === 1'b0, "reset: strobe still high");
        for (int step = 0; step < 4; step++) begin
            #3.4 request();
            #6.3 check(strobe === 1'b0, "reset: strobe high while rst_n is low");
        end
        rst_n = 1'b1;
        t_rst_release = $realtime;
        request();
        wait_ready();
        check_runs("reset with strobe", 1'b1, 1'b1, 0, 0);
        wait_armed(30.1);
        request();
        #40.0 check(strobes == 1 && strobe === 1'b0,
                    $sformatf("reset: %0d strobes, strobe %b after the release", strobes, strobe));
        repeat (4) @(negedge clk);

        $display("summary: checks = %0d, failures = %0d, unknowns = %0d", checks, failures,
                 unknowns);
        $finish;
    end

    // Watchdog
    initial begin
        #5ms;
        check(1'b0, "watchdog expired");
        $display("summary: checks = %0d, failures = %0d, unknowns = %0d", checks, failures,
                 unknowns);
        $finish;
    end

endmodule
