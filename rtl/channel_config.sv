// The channel's settings are shifted in on sclk, MSB first, and taken over as one word when load
// rises. The host keeps sclk idle while load is high, so the shadow word stands still whenever the
// clk domain samples it and only load needs a synchroniser. On the rising edge of the synchronised
// load the active register takes the word and restart sends the sequencer back to compensate. A
// word whose THR2 code is not above its THR1 code is refused.

`timescale 1ns/1ps

module channel_config #(
    parameter int SYNC_STAGES = 2
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       sclk,
    input  logic       sdata,
    input  logic       load,
    output logic       restart,
    output logic [7:0] code1,
    output logic [7:0] code2,
    output logic       rng,
    output logic [4:0] timeout,
    output logic [3:0] compensate_cycles,
    output logic [3:0] null_cycles,
    output logic [3:0] feedback_cycles,
    output logic [3:0] settle_cycles,
    output logic [3:0] open_cycles,
    output logic [3:0] release_cycles,
    output logic [3:0] arm_cycles,
    output logic [7:0] dead_time,
    output logic       tp_enable
);

    localparam int WIDTH = 59;

    // Settings after reset
    localparam logic [WIDTH-1:0] RESET_WORD = {
        8'd134,  // code1
        8'd176,  // code2
        1'b0,    // rng
        5'd4,    // timeout
        4'd2,    // compensate
        4'd1,    // null
        4'd4,    // feedback
        4'd10,   // settle
        4'd1,    // open
        4'd11,   // release
        4'd1,    // arm
        8'd0,    // dead
        1'b0     // tp
    };

    logic [WIDTH-1:0] shadow, active;
    logic [SYNC_STAGES-1:0] load_pipe;
    logic load_last, ordered;

    // Shadow shift register
    // It has no reset, so that a host can shift a word in while rst_n is low.
    always_ff @(posedge sclk)
        shadow <= {shadow[WIDTH-2:0], sdata};

    // Load synchroniser and rising edge
    // The pipe clears with the reset, so a load held high across the release of rst_n is seen as
    // a rising edge a few cycles later. The word is taken SYNC_STAGES + 1 clk edges after load
    // rises, so load must stay high, with sclk idle, for at least SYNC_STAGES + 2 clk periods.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            load_pipe <= '0;
            load_last <= 1'b0;
        end else begin
            load_pipe <= {load_pipe[SYNC_STAGES-2:0], load};
            load_last <= load_pipe[SYNC_STAGES-1];
        end

    // With THR2 at or below THR1, q2 trips first and valid would flag a hit without a TimeDIFF
    // pulse, so such a word is never taken.
    assign ordered = shadow[50:43] > shadow[58:51];
    assign restart = load_pipe[SYNC_STAGES-1] && !load_last && ordered;

    // Active register
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)     active <= RESET_WORD;
        else if (restart) active <= shadow;

    assign {code1, code2, rng, timeout, compensate_cycles, null_cycles, feedback_cycles,
            settle_cycles, open_cycles, release_cycles, arm_cycles, dead_time, tp_enable} = active;

endmodule
