// Self-checking testbench of the channel logic against a behavioural model of the phase table

`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 5.0;
    localparam int SYNC_STAGES = 2;
    localparam int REFRESH = 3200;
    localparam int PHASES = 7;
    localparam int RELEASE_PHASE = 5;
    localparam int ARM_PHASE = 6;
    localparam int WORD_BITS = 50;
    localparam real TOLERANCE = 0.002;
    localparam int PRINT_LIMIT = 100;

    // Settings after reset, as a configuration word
    // {code1, code2, rng, timeout, compensate, null, feedback, settle, open, release, arm}
    localparam logic [WORD_BITS-1:0] RESET_WORD =
        {8'd134, 8'd176, 1'b0, 5'd16, 4'd2, 4'd1, 4'd4, 4'd10, 4'd1, 4'd11, 4'd1};

    // Settings the model expects in the active register
    logic [WORD_BITS-1:0] model_word = RESET_WORD;

    // Phase table, compensate to arm, switches as {cc, nul, fb, shr, clamp, clr}
    // A count of 0 lasts one cycle.
    function automatic int phase_cycles(int phase);
        int cycles;
        cycles = model_word[27 - 4 * phase -: 4];
        return cycles == 0 ? 1 : cycles;
    endfunction

    function automatic int timeout_cycles();
        int cycles;
        cycles = model_word[32:28];
        return cycles == 0 ? 1 : cycles;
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
    wire timediff, ready, valid, cc, nul, fb, shr, clamp, clr, rng;
    wire [7:0] code1, code2;
    wire [5:0] switches = {cc, nul, fb, shr, clamp, clr};
    wire [16:0] pins = {code1, code2, rng};
    wire [25:0] cosim_out;

    always #(PERIOD / 2) clk = ~clk;

    channel_logic dut (
        .clk(clk), .rst_n(rst_n), .sclk(sclk), .sdata(sdata), .load(load), .q1(q1), .q2(q2),
        .timediff(timediff), .ready(ready), .valid(valid),
        .cc(cc), .nul(nul), .fb(fb), .shr(shr), .clamp(clamp), .clr(clr),
        .code1(code1), .code2(code2), .rng(rng)
    );

    sequencer_cosim cosim (.in({clk, rst_n, ~q1, ~q2, sclk, sdata, load}), .out(cosim_out));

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
    logic model_ready, model_valid;
    logic [SYNC_STAGES-1:0] model_q1, model_q2, model_load;
    logic model_load_last;
    logic seen1, seen2;
    bit model_clean;
    event model_restart, model_parked;

    task automatic model_hold_reset();
        model_switches = 6'b110111;
        model_ready = 1'b0;
        model_valid = 1'b0;
        model_q1 = '0;
        model_q2 = '0;
        model_load = '0;
        model_load_last = 1'b0;
        model_word = RESET_WORD;
    endtask

    // A restart takes the host's word and hands over to the model's controller. This run then
    // parks, because whatever it would do next at this edge belongs to the run it was cut from.
    task automatic model_step();
        bit restart;
        @(posedge clk);
        seen1 = model_q1[SYNC_STAGES-1];
        seen2 = model_q2[SYNC_STAGES-1];
        restart = model_load[SYNC_STAGES-1] && !model_load_last
                  && host_word[41:34] > host_word[49:42];
        model_q1 = {model_q1[SYNC_STAGES-2:0], q1};
        model_q2 = {model_q2[SYNC_STAGES-2:0], q2};
        model_load_last = model_load[SYNC_STAGES-1];
        model_load = {model_load[SYNC_STAGES-2:0], load};
        if (restart) begin
            model_word = host_word;
            -> model_restart;
            @(model_parked);
        end
    endtask

    // Called at the edge that enters compensate, returns at the edge that enters armed
    task automatic model_reset_sequence(bit hold_clr);
        for (int phase = 0; phase < PHASES; phase++)
            for (int cycle = 0; cycle < phase_cycles(phase); cycle++) begin
                if (phase != 0 || cycle != 0)
                    model_step();
                model_switches = phase_switches(phase) | {5'b0, hold_clr};
                model_ready = 1'b0;
                if (phase == ARM_PHASE)
                    model_valid = 1'b0;
            end
        model_step();
        model_switches = 6'b000000;
        model_ready = 1'b1;
    endtask

    // Called at rst_n release, or at the edge of a restart
    task automatic model_run(bit power_on);
        int idle, elapsed;
        bit hit, done;

        // reset release synchroniser, then the power-on state
        if (power_on) begin
            @(posedge clk);
            @(posedge clk);
            model_step();
        end
        model_reset_sequence(1'b1);

        forever begin
            // armed until a hit, a lone q2 or the refresh
            idle = 0;
            hit = 1'b0;
            done = 1'b0;
            while (!done) begin
                model_step();
                if (seen1) begin
                    hit = 1'b1;
                    model_clean = idle >= SYNC_STAGES;
                    done = 1'b1;
                end else if (seen2 || idle == REFRESH - 1)
                    done = 1'b1;
                else
                    idle++;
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

            model_reset_sequence(1'b0);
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
            check(timediff === (q1 && !q2 && model_ready),
                  $sformatf("timediff %b with q1 %b q2 %b", timediff, q1, q2));
            check(pins === model_word[49:33],
                  $sformatf("code1 %0d code2 %0d rng %b, model %0d %0d %b", code1, code2, rng,
                            model_word[49:42], model_word[41:34], model_word[33]));
            check(cosim_out === {timediff, ready, valid, switches, pins},
                  $sformatf("cosim wrapper %b, core %b", cosim_out,
                            {timediff, ready, valid, switches, pins}));
        end

    // Reset test: no unknown output once rst_n has been released
    // The reduction stands in for $isunknown, which Icarus 13 gets wrong on a concatenation.
    wire [51:0] observed = {timediff, ready, valid, switches, pins, cosim_out};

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
    // load's synchroniser, given as extra cycles.
    task automatic check_runs(string name, bit hold_clr, bit after_power_on, int extra);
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
            cycles = phase_cycles(phase) + (phase == 0 ? extra : 0);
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

    // valid must flag exactly the whole pulses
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
    bit expected_valid;

    initial begin
        rst_n = 1'bx;
        #1.0 rst_n = 1'b0;

        // power-on
        #3.3 check(switches === 6'b110111 && ready === 1'b0 && valid === 1'b0
                   && pins === RESET_WORD[49:33],
                   "outputs not in the reset position while rst_n is low");
        #17.0 rst_n = 1'b1;
        t_rst_release = $realtime;
        wait_ready();
        check_runs("power-on", 1'b1, 1'b1, 0);
        check(code1 === 8'd134 && code2 === 8'd176 && rng === 1'b0,
              $sformatf("power-on: code1 %0d, code2 %0d, rng %b", code1, code2, rng));
        expected = next_edge(t_rst_release) + (SYNC_STAGES + reset_cycles()) * PERIOD
                   - t_rst_release;
        check(near(t_ready_rise - t_rst_release, expected),
              $sformatf("power-on: ready after %0.3f ns, expected %0.3f ns",
                        t_ready_rise - t_rst_release, expected));
        $display("info: ready %0.3f ns after rst_n release", t_ready_rise - t_rst_release);

        // good hit, 30 ns
        wait_until(t_ready_rise + 50.3);
        open_window();
        moment = $realtime;
        hit_at(moment, moment + 30.0);
        finish_window();
        check(pulses == 1 && near(pulse_width, 30.0),
              $sformatf("hit 30 ns: %0d pulses, width %0.3f ns", pulses, pulse_width));
        check(valid_seen && valid === 1'b1, "hit 30 ns: valid low");
        judge("hit 30 ns");
        wait_ready();
        check(near(t_valid_fall, t_arm), "hit 30 ns: valid did not drop at arm");
        check_runs("hit 30 ns", 1'b0, 1'b0, 0);
        expected = next_edge(t_q2) + (SYNC_STAGES + reset_cycles()) * PERIOD - t_q2;
        check(near(t_ready_rise - t_q2, expected),
              $sformatf("hit 30 ns: ready %0.3f ns after q2, expected %0.3f ns",
                        t_ready_rise - t_q2, expected));
        $display("info: timediff %0.3f ns for q2 - q1 = 30 ns, ready %0.3f ns after q2",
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
        check_runs("timeout", 1'b0, 1'b0, 0);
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

        // long hit still inside the timeout
        wait_until(t_ready_rise + 33.4);
        open_window();
        moment = $realtime;
        hit_at(moment, moment + 60.0);
        finish_window();
        check(pulses == 1 && near(pulse_width, 60.0) && valid_seen,
              $sformatf("hit 60 ns: %0d pulses, width %0.3f ns, valid %b", pulses,
                        pulse_width, valid_seen));
        wait_ready();

        // lone q2 starts the reset at once
        wait_until(t_ready_rise + 40.3);
        open_window();
        moment = $realtime;
        hit_at(-1.0, moment);
        finish_window();
        check(pulses == 0 && !valid_seen, "lone q2: pulse or valid");
        wait_ready();
        check_runs("lone q2", 1'b0, 1'b0, 0);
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
        check_runs("refresh", 1'b0, 1'b0, 0);

        // q1 latched in the arm cycle, before ready
        open_window();
        moment = $realtime;
        hit_at(moment + 25.3, -1.0);
        finish_window();
        open_window();
        moment = t_release + phase_cycles(RELEASE_PHASE) * PERIOD + 2.3;
        hit_at(moment, moment + 30.0);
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
            hit_at(moment, moment + 30.0);
            finish_window();
            judge($sformatf("ready sweep %0.1f ns", offset));
            if (offset < -PERIOD)
                check(!latched1 && pulses == 0 && !valid_seen,
                      $sformatf("ready sweep %0.1f ns: q1 latched while clr high", offset));
            else if (offset < 0.0)
                check(pulses == 1 && !valid_seen && pulse_width < 30.0 - TOLERANCE,
                      $sformatf("ready sweep %0.1f ns: pulse not cut or valid high", offset));
            else
                check(pulses == 1 && valid_seen && near(pulse_width, 30.0),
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
        hit_at(moment, moment + 30.0);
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
            hit_at(moment, moment + 30.0);
            finish_window();
            judge($sformatf("refresh sweep %0.1f ns", offset));
            if (offset < -SYNC_STAGES * PERIOD)
                check(pulses == 1 && valid_seen && near(pulse_width, 30.0),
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
        check_runs("reset in measure", 1'b1, 1'b1, 0);
        expected = next_edge(t_rst_release) + (SYNC_STAGES + reset_cycles()) * PERIOD
                   - t_rst_release;
        check(near(t_ready_rise - t_rst_release, expected),
              $sformatf("reset in measure: ready after %0.3f ns, expected %0.3f ns",
                        t_ready_rise - t_rst_release, expected));

        // a good hit after the second power-on
        wait_until(t_ready_rise + 27.9);
        open_window();
        moment = $realtime;
        hit_at(moment, moment + 30.0);
        finish_window();
        check(pulses == 1 && near(pulse_width, 30.0) && valid_seen,
              "hit after reset: pulse cut or valid low");
        wait_ready();

        // every setting changed, shifted in and loaded while armed
        word = {8'd97, 8'd201, 1'b1, 5'd9, 4'd3, 4'd2, 4'd5, 4'd7, 4'd2, 4'd6, 4'd3};
        wait_until(t_ready_rise + 21.4);
        shift_word(word);
        check(pins === RESET_WORD[49:33] && ready === 1'b1, "shift: outputs changed before load");
        #7.7 load = 1'b1;
        t_load = $realtime;
        @(negedge ready);
        wait_ready();
        load = 1'b0;
        check(near(t_ready_fall, next_edge(t_load) + SYNC_STAGES * PERIOD),
              $sformatf("load: ready fell %0.3f ns after load", t_ready_fall - t_load));
        check_runs("load", 1'b1, 1'b0, 0);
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
        check_runs("hit after load", 1'b0, 1'b0, 0);
        expected = next_edge(t_q2) + (SYNC_STAGES + reset_cycles()) * PERIOD - t_q2;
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
        check_runs("timeout after load", 1'b0, 1'b0, 0);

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
        word = {8'd0, 8'd255, 1'b1, 5'd0, 4'd0, 4'd0, 4'd0, 4'd0, 4'd0, 4'd0, 4'd0};
        wait_ready();
        wait_until(t_ready_rise + 13.2);
        shift_word(word);
        #2.9 load = 1'b1;
        t_load = $realtime;
        @(negedge ready);
        wait_ready();
        load = 1'b0;
        check_runs("zero counts", 1'b1, 1'b0, 0);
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
        check_runs("zero timeout", 1'b0, 1'b0, 0);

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
        shift_word({8'd150, 8'd150, 1'b1, 5'd9, 4'd3, 4'd2, 4'd5, 4'd7, 4'd2, 4'd6, 4'd3});
        #3.1 load = 1'b1;
        repeat (8) @(negedge clk);
        check(ready === 1'b1 && code1 === 8'd0 && code2 === 8'd255 && rng === 1'b1,
              $sformatf("unordered codes: ready %b, code1 %0d, code2 %0d", ready, code1, code2));
        load = 1'b0;
        repeat (2) @(negedge clk);

        // settings shifted in during reset, load held across the release of rst_n
        wait_until(t_ready_rise + 17.3);
        rst_n = 1'b0;
        word = {8'd12, 8'd250, 1'b0, 5'd20, 4'd1, 4'd3, 4'd2, 4'd12, 4'd3, 4'd9, 4'd2};
        #10.0 shift_word(word);
        load = 1'b1;
        #23.3 check(switches === 6'b110111 && ready === 1'b0 && valid === 1'b0
                    && pins === RESET_WORD[49:33],
                    "load in reset: outputs not in the reset position");
        rst_n = 1'b1;
        t_rst_release = $realtime;
        wait_ready();
        load = 1'b0;
        check_runs("load across reset", 1'b1, 1'b1, SYNC_STAGES);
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
        check_runs("hit after load across reset", 1'b0, 1'b0, 0);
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
