// Channel logic wrapper for ngspice's d_cosim, one input and one output vector

`timescale 1ns/1ps

module sequencer_cosim (
    input  wire [6:0]  in,
    output wire [25:0] out
);

    // d_cosim maps the first node of each list to the vector's top bit
    wire clk   = in[6];
    wire rst_n = in[5];
    wire q1_n  = in[4];
    wire q2_n  = in[3];
    wire sclk  = in[2];
    wire sdata = in[1];
    wire load  = in[0];

    // q1 and q2 arrive through the kit inverter loads
    channel_logic core (
        .clk      (clk),
        .rst_n    (rst_n),
        .sclk     (sclk),
        .sdata    (sdata),
        .load     (load),
        .q1       (~q1_n),
        .q2       (~q2_n),
        .timediff (out[25]),
        .ready    (out[24]),
        .valid    (out[23]),
        .cc       (out[22]),
        .nul      (out[21]),
        .fb       (out[20]),
        .shr      (out[19]),
        .clamp    (out[18]),
        .clr      (out[17]),
        .code1    (out[16:9]),
        .code2    (out[8:1]),
        .rng      (out[0])
    );

endmodule
