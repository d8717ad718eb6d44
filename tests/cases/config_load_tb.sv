// Plays a d_source stimulus file into the configuration register and prints its fields

`timescale 1ns/1ps

module config_load_tb;

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic sclk = 1'b0;
    logic sdata = 1'b0;
    logic load = 1'b0;
    wire restart, rng;
    wire [7:0] code1, code2;
    wire [4:0] timeout;
    wire [3:0] compensate_cycles, null_cycles, feedback_cycles, settle_cycles;
    wire [3:0] open_cycles, release_cycles, arm_cycles;
    wire [7:0] dead_time;
    wire tp_enable;
    int restarts = 0;

    always #2.5 clk = ~clk;

    // The channel benches release rst_n at 300 ns
    initial #300.0 reset_n = 1'b1;

    channel_config settings (
        .clk(clk), .reset_n(reset_n), .sclk(sclk), .sdata(sdata), .load(load),
        .restart(restart), .code1(code1), .code2(code2), .rng(rng), .timeout(timeout),
        .compensate_cycles(compensate_cycles), .null_cycles(null_cycles),
        .feedback_cycles(feedback_cycles), .settle_cycles(settle_cycles),
        .open_cycles(open_cycles), .release_cycles(release_cycles), .arm_cycles(arm_cycles),
        .dead_time(dead_time), .tp_enable(tp_enable)
    );

    always @(posedge clk)
        if (restart)
            restarts++;

    task automatic show(string moment);
        $display({"%s: code1=%0d code2=%0d rng=%0d timeout=%0d compensate=%0d null=%0d ",
                  "feedback=%0d settle=%0d open=%0d release=%0d arm=%0d dead=%0d tp=%0d ",
                  "restarts=%0d"},
                 moment, code1, code2, rng, timeout, compensate_cycles, null_cycles,
                 feedback_cycles, settle_cycles, open_cycles, release_cycles, arm_cycles,
                 dead_time, tp_enable, restarts);
    endtask

    function automatic logic state(string token);
        if (token == "0s")
            return 1'b0;
        if (token == "1s")
            return 1'b1;
        $display("error: bad state %s", token);
        $finish;
        return 1'bx;
    endfunction

    // Stimulus rows are "<time>n <sclk> <sdata> <load>", comments start with *
    initial begin
        string path, line, sclk_state, sdata_state, load_state;
        int file, fields;
        real moment;

        if (!$value$plusargs("stimulus=%s", path)) begin
            $display("error: no +stimulus file");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $finish;
        end
        while ($fgets(line, file) > 0) begin
            if (line.len() < 2 || line.substr(0, 0) == "*")
                continue;
            fields = $sscanf(line, "%fn %s %s %s", moment, sclk_state, sdata_state, load_state);
            if (fields != 4) begin
                $display("error: garbled row %s", line);
                $finish;
            end
            wait_until(moment);
            sclk = state(sclk_state);
            sdata = state(sdata_state);
            load = state(load_state);
        end
        $fclose(file);

        wait_until(290.0);
        show("before release");
        wait_until(400.0);
        show("after release");
        $finish;
    end

    task automatic wait_until(real moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

endmodule
