// One IN pulse of WIDTH_PS at the model without power pins: high from low for SENSE=1, low from high for SENSE=0
`timescale 1ps/1fs

module pulse_tb;

    localparam [0:0] LEVEL = `SENSE;
    reg in = ~LEVEL;
    wire out;
    ls18to33_c1p2 dut (.IN(in), .OUT(out));

    initial begin
        #10000 in = LEVEL;
        #(`WIDTH_PS) in = ~LEVEL;
        #20000 $finish;
    end

    always @(in) $display("pulse IN %.3f %b", $realtime, in);
    always @(out) $display("pulse OUT %.3f %b", $realtime, out);

endmodule
