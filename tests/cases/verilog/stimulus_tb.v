// The stimulus of hfirst.sp, lfirst.sp and slow_ramp.sp, driven to the model
`timescale 1ps/1fs

module stimulus_tb;

    // A supply is 1 from the end of its ramp up and 0 from the start of its ramp down, and IN is
    // the logic level gated by VDDL, as the decks drive the buffer from VDDL.
    reg vss = 1'b0;

    task automatic at(input real us);
        #(us * 1.0e6 - $realtime);
    endtask

    // VDDH first
    reg hfirst_vddh = 1'b0;
    reg hfirst_vddl = 1'b0;
    reg hfirst_logic = 1'b0;
    wire hfirst_in = hfirst_logic & hfirst_vddl;
    wire hfirst_out;
    ls18to33_c1p2 hfirst (.IN(hfirst_in), .OUT(hfirst_out), .VDDL(hfirst_vddl), .VDDH(hfirst_vddh), .VSS(vss));

    initial begin
        at(10.0); hfirst_vddh = 1'b1;
        at(120.0); hfirst_vddl = 1'b1;
        at(130.0); hfirst_logic = 1'b1;
        at(130.02); hfirst_logic = 1'b0;
        at(130.04); hfirst_logic = 1'b1;
        at(130.09); hfirst_logic = 1'b0;
        at(130.14); hfirst_logic = 1'b1;
        at(130.34); hfirst_logic = 1'b0;
        at(130.54); hfirst_logic = 1'b1;
        at(140.0); hfirst_vddl = 1'b0;
        at(260.0); hfirst_vddl = 1'b1;
        at(280.0); hfirst_logic = 1'b0;
    end

    always @(hfirst_in) $display("hfirst IN %.3f %b", $realtime, hfirst_in);
    always @(hfirst_out) $display("hfirst OUT %.3f %b", $realtime, hfirst_out);

    // VDDL first
    reg lfirst_vddh = 1'b0;
    reg lfirst_vddl = 1'b0;
    reg lfirst_logic = 1'b0;
    wire lfirst_in = lfirst_logic & lfirst_vddl;
    wire lfirst_out;
    ls18to33_c1p2 lfirst (.IN(lfirst_in), .OUT(lfirst_out), .VDDL(lfirst_vddl), .VDDH(lfirst_vddh), .VSS(vss));

    initial begin
        at(10.0); lfirst_vddl = 1'b1;
        at(30.0); lfirst_vddh = 1'b1;
        at(45.0); lfirst_logic = 1'b1;
        at(45.2); lfirst_logic = 1'b0;
    end

    always @(lfirst_in) $display("lfirst IN %.3f %b", $realtime, lfirst_in);
    always @(lfirst_out) $display("lfirst OUT %.3f %b", $realtime, lfirst_out);

    // VDDH over 10 ms
    reg slow_vddh = 1'b0;
    reg slow_vddl = 1'b0;
    wire slow_out;
    ls18to33_c1p2 #(.VDDH_RAMP_US(10000.0)) slow_ramp (.IN(1'b0), .OUT(slow_out), .VDDL(slow_vddl), .VDDH(slow_vddh),
                                                       .VSS(vss));

    initial begin
        at(10000.0); slow_vddh = 1'b1;
        at(10110.0); slow_vddl = 1'b1;
    end

    always @(slow_out) $display("slow_ramp OUT %.3f %b", $realtime, slow_out);

    initial begin
        at(10130.0);
        $finish;
    end

endmodule
