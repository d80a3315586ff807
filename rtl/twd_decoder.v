// C bank decoder and R bank buffers

`timescale 1ns / 1ps

module twd_decoder (
    input  wire c0,
    input  wire c1,
    input  wire c2,
    input  wire c3,
    input  wire c4,
    input  wire k0,
    input  wire k1,
    input  wire k2,
    input  wire k3,
    input  wire k4,
    output wire g0,
    output wire g1,
    output wire g2,
    output wire g3,
    output wire g4,
    output wire g5,
    output wire g6,
    output wire g7,
    output wire g8,
    output wire g9,
    output wire g10,
    output wire g11,
    output wire g12,
    output wire g13,
    output wire g14,
    output wire g15,
    output wire r0,
    output wire r1,
    output wire r2,
    output wire r3,
    output wire r4
);

    wire [3:0] value = {c4, c3, c2, c1};
    wire [14:0] thermometer;

    // Turn on output k when the value exceeds k
    genvar k;
    generate
        for (k = 0; k < 15; k = k + 1) begin : output_k
            assign thermometer[k] = value > k;
        end
    endgenerate

    assign {g14, g13, g12, g11, g10, g9, g8, g7, g6, g5, g4, g3, g2, g1, g0} = thermometer;
    assign g15 = c0;
    assign {r4, r3, r2, r1, r0} = {k4, k3, k2, k1, k0};

endmodule
