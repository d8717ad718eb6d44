// Channel logic wrapper for ngspice's d_cosim, one input and one output vector

`timescale 1ns/1ps

module sequencer_cosim (
    input  wire [7:0]  in,
    output wire [26:0] out
);

    // d_cosim maps the first node of each list to the vector's top bit
    wire clk   = in[7];
    wire rst_n = in[6];
    wire q1_n  = in[5];
    wire q2_n  = in[4];
    wire sclk  = in[3];
    wire sdata = in[2];
    wire load  = in[1];
    wire tp    = in[0];

    // q1 and q2 arrive through the kit inverter loads
    channel_logic core (
        .clk      (clk),
        .rst_n    (rst_n),
        .sclk     (sclk),
        .sdata    (sdata),
        .load     (load),
        .q1       (~q1_n),
        .q2       (~q2_n),
        .tp       (tp),
        .timediff (out[26]),
        .ready    (out[25]),
        .valid    (out[24]),
        .cc       (out[23]),
        .nul      (out[22]),
        .fb       (out[21]),
        .shr      (out[20]),
        .clamp    (out[19]),
        .clr      (out[18]),
        .code1    (out[17:10]),
        .code2    (out[9:2]),
        .rng      (out[1]),
        .strobe   (out[0])
    );

endmodule
