// Channel logic: reset synchroniser, configuration register and sequencer

`timescale 1ns/1ps

module channel_logic #(
    parameter int SYNC_STAGES = 2,
    parameter int REFRESH = 3200
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdata,
    input  logic       load,
    input  logic       q1,
    input  logic       q2,
    input  logic       tp,
    output logic       timediff,
    output logic       ready,
    output logic       valid,
    output logic       cc,
    output logic       nul,
    output logic       fb,
    output logic       shr,
    output logic       clamp,
    output logic       clr,
    output logic       strobe,
    output logic [7:0] code1,
    output logic [7:0] code2,
    output logic       rng
);

    logic [SYNC_STAGES-1:0] reset_pipe;
    logic reset_n, restart;
    logic [4:0] timeout;
    logic [3:0] compensate_cycles, null_cycles, feedback_cycles, settle_cycles;
    logic [3:0] open_cycles, release_cycles, arm_cycles;
    logic [7:0] dead_time;
    logic tp_enable;

    // Reset release synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= '0;
        else        reset_pipe <= {reset_pipe[SYNC_STAGES-2:0], 1'b1};

    assign reset_n = reset_pipe[SYNC_STAGES-1];

    channel_config #(.SYNC_STAGES(SYNC_STAGES)) settings (
        .clk               (clk),
        .reset_n           (reset_n),
        .sclk              (sclk),
        .sdata             (sdata),
        .load              (load),
        .restart           (restart),
        .code1             (code1),
        .code2             (code2),
        .rng               (rng),
        .timeout           (timeout),
        .compensate_cycles (compensate_cycles),
        .null_cycles       (null_cycles),
        .feedback_cycles   (feedback_cycles),
        .settle_cycles     (settle_cycles),
        .open_cycles       (open_cycles),
        .release_cycles    (release_cycles),
        .arm_cycles        (arm_cycles),
        .dead_time         (dead_time),
        .tp_enable         (tp_enable)
    );

    sequencer #(.SYNC_STAGES(SYNC_STAGES), .REFRESH(REFRESH)) control (
        .clk               (clk),
        .reset_n           (reset_n),
        .restart           (restart),
        .q1                (q1),
        .q2                (q2),
        .tp                (tp),
        .timeout           (timeout),
        .compensate_cycles (compensate_cycles),
        .null_cycles       (null_cycles),
        .feedback_cycles   (feedback_cycles),
        .settle_cycles     (settle_cycles),
        .open_cycles       (open_cycles),
        .release_cycles    (release_cycles),
        .arm_cycles        (arm_cycles),
        .dead_time         (dead_time),
        .tp_enable         (tp_enable),
        .timediff          (timediff),
        .ready             (ready),
        .valid             (valid),
        .cc                (cc),
        .nul               (nul),
        .fb                (fb),
        .shr               (shr),
        .clamp             (clamp),
        .clr               (clr),
        .strobe            (strobe)
    );

endmodule
