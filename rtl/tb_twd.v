// Scan chain and decoder testbench

`timescale 1ns / 1ps

module tb_twd;

    localparam HALF_PERIOD = 50;

    // Codes as chain positions 0 to 9, rcode * 32 + ccode
    localparam [9:0] DEFAULT_CODE = {5'd16, 5'd16};
    localparam [9:0] WORD = {5'd27, 5'd5};
    localparam [9:0] COMPLEMENT = ~WORD;

    integer checks = 0;
    integer errors = 0;
    integer code;
    integer bit_index;

    // Decoder on its own
    reg  [4:0] ccode = 0;
    reg  [4:0] rcode = 0;
    wire [15:0] gates;
    wire [4:0] resistor_gates;

    twd_decoder decoder (
        .c0(ccode[0]), .c1(ccode[1]), .c2(ccode[2]), .c3(ccode[3]), .c4(ccode[4]),
        .k0(rcode[0]), .k1(rcode[1]), .k2(rcode[2]), .k3(rcode[3]), .k4(rcode[4]),
        .g0(gates[0]), .g1(gates[1]), .g2(gates[2]), .g3(gates[3]),
        .g4(gates[4]), .g5(gates[5]), .g6(gates[6]), .g7(gates[7]),
        .g8(gates[8]), .g9(gates[9]), .g10(gates[10]), .g11(gates[11]),
        .g12(gates[12]), .g13(gates[13]), .g14(gates[14]), .g15(gates[15]),
        .r0(resistor_gates[0]), .r1(resistor_gates[1]), .r2(resistor_gates[2]),
        .r3(resistor_gates[3]), .r4(resistor_gates[4])
    );

    // Scan chain on its own
    reg sclk = 0;
    reg sdi = 0;
    reg sle = 0;
    reg srst = 0;
    wire sdo;
    wire [9:0] held;

    twd_scan chain (
        .sclk(sclk), .sdi(sdi), .sle(sle), .srst(srst), .sdo(sdo),
        .c0(held[0]), .c1(held[1]), .c2(held[2]), .c3(held[3]), .c4(held[4]),
        .k0(held[5]), .k1(held[6]), .k2(held[7]), .k3(held[8]), .k4(held[9])
    );

    task automatic check(input string label, input [15:0] got, input [15:0] expected);
        checks = checks + 1;
        if (got !== expected) begin
            errors = errors + 1;
            $display("tb_twd: ERROR %s: got %b, expected %b", label, got, expected);
        end
    endtask

    // Gates for a ccode: the lowest ccode >> 1 thermometer outputs, and c0 on g15
    function automatic [15:0] expected_gates(input [4:0] value);
        expected_gates = ((16'd1 << value[4:1]) - 16'd1) | {value[0], 15'd0};
    endfunction

    // Clock one bit in, checking the bit at sdo before the edge
    task automatic clock_bit(input bit_in, input expected_sdo, input string label);
        sdi = bit_in;
        #HALF_PERIOD;
        check(label, sdo, expected_sdo);
        sclk = 1;
        #HALF_PERIOD;
        sclk = 0;
    endtask

    // Shift a word in MSB first while the previous contents leave at sdo
    task automatic shift_word(input [9:0] word, input [9:0] leaving, input string label);
        for (bit_index = 9; bit_index >= 0; bit_index = bit_index - 1)
            clock_bit(word[bit_index], leaving[bit_index], label);
        #HALF_PERIOD;
    endtask

    task automatic pulse_sle;
        sle = 1;
        #HALF_PERIOD;
        sle = 0;
        #HALF_PERIOD;
    endtask

    initial begin
        // Decode every ccode, both values of c0 included
        $display("tb_twd: decoder, ccode 0 to 31 with rcode 31 - ccode");
        for (code = 0; code < 32; code = code + 1) begin
            ccode = code;
            rcode = 31 - code;
            #10;
            check("decoder gates", gates, expected_gates(code));
            check("decoder resistor gates", resistor_gates, 31 - code);
        end

        // Walk a one through the R bank
        $display("tb_twd: decoder, rcode one-hot");
        for (code = 0; code < 5; code = code + 1) begin
            rcode = 5'd1 << code;
            #10;
            check("decoder resistor gates", resistor_gates, 5'd1 << code);
        end

        // Hold reset against clocks and sle
        $display("tb_twd: reset with sle high and clocks running");
        srst = 1;
        sle = 1;
        sdi = 1;
        #HALF_PERIOD;
        check("latches in reset", held, DEFAULT_CODE);
        check("sdo in reset", sdo, 1'b1);
        repeat (3) begin
            sclk = 1;
            #HALF_PERIOD;
            sclk = 0;
            #HALF_PERIOD;
        end
        check("latches in reset after clocks", held, DEFAULT_CODE);
        sle = 0;
        sdi = 0;
        #HALF_PERIOD;
        srst = 0;
        #HALF_PERIOD;
        check("latches after reset", held, DEFAULT_CODE);

        // Shift a word out of reset with sle low
        $display("tb_twd: shift %b, default code leaving at sdo", WORD);
        shift_word(WORD, DEFAULT_CODE, "default code at sdo");
        check("latches held while sle is low", held, DEFAULT_CODE);

        // Update the latches
        $display("tb_twd: update to %b", WORD);
        pulse_sle;
        check("latches after update", held, WORD);

        // Shift the complement with sle low
        $display("tb_twd: shift %b, word leaving at sdo", COMPLEMENT);
        shift_word(COMPLEMENT, WORD, "word at sdo");
        check("latches held while sle is low", held, WORD);
        pulse_sle;
        check("latches after update", held, COMPLEMENT);

        // Follow the flip-flops while sle is high
        $display("tb_twd: shift one bit with sle high");
        sle = 1;
        #HALF_PERIOD;
        clock_bit(1'b1, COMPLEMENT[9], "complement at sdo");
        #HALF_PERIOD;
        check("transparent latches", held, {COMPLEMENT[8:0], 1'b1});
        sle = 0;
        #HALF_PERIOD;

        // Reset while a non-default code is held
        $display("tb_twd: reset while holding %b", held);
        srst = 1;
        #HALF_PERIOD;
        check("latches after reset", held, DEFAULT_CODE);
        check("sdo after reset", sdo, 1'b1);
        srst = 0;
        #HALF_PERIOD;
        shift_word(WORD, DEFAULT_CODE, "default code at sdo after reset");
        check("latches held while sle is low", held, DEFAULT_CODE);

        $display("tb_twd: %0d checks, %0d errors", checks, errors);
        if (errors != 0)
            $fatal(1, "tb_twd: %0d of %0d checks failed", errors, checks);
        $finish;
    end

endmodule
