// IN toggled at the model without power pins
`timescale 1ps/1fs

module nopins_tb;

    reg in = 1'bx;
    wire out;
    ls18to33_c1p2 dut (.IN(in), .OUT(out));

    initial begin
        #10000 in = 1'b0;
        #10000 in = 1'b1;
        #20000 in = 1'b0;
        #20000 in = 1'bx;
        #10000 in = 1'b1;
        #20000 $finish;
    end

    always @(in) $display("nopins IN %.3f %b", $realtime, in);
    always @(out) $display("nopins OUT %.3f %b", $realtime, out);

endmodule
