// Scan chain and update latches

`timescale 1ns / 1ps

module twd_scan (
    input  wire sclk,
    input  wire sdi,
    input  wire sle,
    input  wire srst,
    output wire sdo,
    output wire c0,
    output wire c1,
    output wire c2,
    output wire c3,
    output wire c4,
    output wire k0,
    output wire k1,
    output wire k2,
    output wire k3,
    output wire k4
);

    // Bit i is chain position i from sdi: c0 to c4, then k0 to k4
    localparam [9:0] DEFAULT_CODE = 10'b10000_10000;

    reg [9:0] shift;
    reg [9:0] held;

    // Shift towards sdo on the rising clock edge
    always @(posedge sclk or posedge srst)
        if (srst)
            shift <= DEFAULT_CODE;
        else
            shift <= {shift[8:0], sdi};

    // Pass the flip-flops while sle is high
    always @*
        if (srst)
            held <= DEFAULT_CODE;
        else if (sle)
            held <= shift;

    assign sdo = shift[9];
    assign {k4, k3, k2, k1, k0, c4, c3, c2, c1, c0} = held;

endmodule
