// Self-checking testbench of the sequencer against a behavioural model of the phase table

`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 5.0;
    localparam int SYNC_STAGES = 2;
    localparam int TIMEOUT = 16;
    localparam int REFRESH = 3200;
    localparam int PHASES = 7;
    localparam int ARM_PHASE = 6;
    localparam real TOLERANCE = 0.002;
    localparam int PRINT_LIMIT = 100;
    localparam int SETTLE_CYCLES = 10;
    localparam int RELEASE_CYCLES = 11;
    localparam int RESET_CYCLES = 2 + 1 + 4 + SETTLE_CYCLES + 1 + RELEASE_CYCLES + 1;

    // Phase table, compensate to arm, switches as {cc, nul, fb, shr, clamp, clr}
    function automatic int phase_cycles(int phase);
        case (phase)
            0: return 2;
            1: return 1;
            2: return 4;
            3: return SETTLE_CYCLES;
            4: return 1;
            5: return RELEASE_CYCLES;
            default: return 1;
        endcase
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
    wire timediff, ready, valid, cc, nul, fb, shr, clamp, clr;
    wire [5:0] switches = {cc, nul, fb, shr, clamp, clr};
    wire [8:0] cosim_out;

    always #(PERIOD / 2) clk = ~clk;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .q1(q1), .q2(q2),
        .timediff(timediff), .ready(ready), .valid(valid),
        .cc(cc), .nul(nul), .fb(fb), .shr(shr), .clamp(clamp), .clr(clr)
    );

    sequencer_cosim cosim (.in({clk, rst_n, ~q1, ~q2}), .out(cosim_out));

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

    // Behavioural model of the phase table
    logic [5:0] model_switches;
    logic model_ready, model_valid;
    logic [SYNC_STAGES-1:0] model_q1, model_q2;
    logic seen1, seen2;
    bit model_clean;

    task automatic model_hold_reset();
        model_switches = 6'b110111;
        model_ready = 1'b0;
        model_valid = 1'b0;
        model_q1 = '0;
        model_q2 = '0;
    endtask

    task automatic model_step();
        @(posedge clk);
        seen1 = model_q1[SYNC_STAGES-1];
        seen2 = model_q2[SYNC_STAGES-1];
        model_q1 = {model_q1[SYNC_STAGES-2:0], q1};
        model_q2 = {model_q2[SYNC_STAGES-2:0], q2};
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

    task automatic model_run();
        int idle, elapsed;
        bit hit, done;

        // reset release synchroniser, then the power-on state
        @(posedge clk);
        @(posedge clk);
        model_step();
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
                end else if (elapsed == TIMEOUT - 1)
                    done = 1'b1;
                else
                    elapsed++;
            end

            model_reset_sequence(1'b0);
        end
    endtask

    bit started = 1'b0;
    bit released = 1'b0;

    initial begin
        model_hold_reset();
        forever begin
            wait (rst_n === 1'b0);
            started = 1'b1;
            model_hold_reset();
            wait (rst_n === 1'b1);
            released = 1'b1;
            fork
                model_run();
                @(negedge rst_n);
            join_any
            disable fork;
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
            check(cosim_out === {timediff, ready, valid, switches},
                  $sformatf("cosim wrapper %b, core %b", cosim_out, {timediff, ready, valid, switches}));
        end

    // Reset test: no unknown output once rst_n has been released
    // The reduction stands in for $isunknown, which Icarus 13 gets wrong on a concatenation.
    wire [17:0] observed = {timediff, ready, valid, switches, cosim_out};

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

    task automatic check_runs(string name, bit hold_clr, bit after_power_on);
        int base;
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
            check(run_length[base+phase] == phase_cycles(phase),
                  $sformatf("%s: %s lasted %0d cycles, expected %0d", name, phase_name(phase),
                            run_length[base+phase], phase_cycles(phase)));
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

    // clr must stay high from rst_n release to the first ready
    bit powering = 1'b0;

    always @(posedge rst_n)
        powering = 1'b1;

    always @(posedge ready)
        powering = 1'b0;

    always @(negedge clk)
        if (powering && rst_n === 1'b1 && ready !== 1'b1)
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
    real moment, expected, offset;
    int whole_count, cut_count, quiet_count;

    initial begin
        rst_n = 1'bx;
        #1.0 rst_n = 1'b0;

        // power-on
        #3.3 check(switches === 6'b110111 && ready === 1'b0 && valid === 1'b0,
                   "outputs not in the reset position while rst_n is low");
        #17.0 rst_n = 1'b1;
        t_rst_release = $realtime;
        wait_ready();
        check_runs("power-on", 1'b1, 1'b1);
        expected = next_edge(t_rst_release) + (SYNC_STAGES + RESET_CYCLES) * PERIOD - t_rst_release;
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
        check_runs("hit 30 ns", 1'b0, 1'b0);
        expected = next_edge(t_q2) + (SYNC_STAGES + RESET_CYCLES) * PERIOD - t_q2;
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
        expected = next_edge(moment) + (SYNC_STAGES + TIMEOUT) * PERIOD - moment;
        check(pulses == 1 && near(pulse_width, expected),
              $sformatf("timeout: %0d pulses, width %0.3f ns, expected %0.3f ns", pulses,
                        pulse_width, expected));
        check(!valid_seen, "timeout: valid high");
        wait_ready();
        check_runs("timeout", 1'b0, 1'b0);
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
        check_runs("lone q2", 1'b0, 1'b0);
        expected = next_edge(moment) + (SYNC_STAGES + RESET_CYCLES) * PERIOD - moment;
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
        check_runs("refresh", 1'b0, 1'b0);

        // q1 latched in the arm cycle, before ready
        open_window();
        moment = $realtime;
        hit_at(moment + 25.3, -1.0);
        finish_window();
        open_window();
        moment = t_release + RELEASE_CYCLES * PERIOD + 2.3;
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
            moment = t_release + (phase_cycles(5) + phase_cycles(ARM_PHASE)) * PERIOD + offset;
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
        check_runs("reset in measure", 1'b1, 1'b1);
        expected = next_edge(t_rst_release) + (SYNC_STAGES + RESET_CYCLES) * PERIOD - t_rst_release;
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
