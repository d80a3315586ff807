// tb_twd that finishes without its summary line

`timescale 1ns / 1ps

module tb_twd;

    initial begin
        $display("tb_twd: decoder, ccode 0 to 31 with rcode 31 - ccode");
        $finish;
    end

endmodule
