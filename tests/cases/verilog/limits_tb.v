// The model alone, just inside and just past what the cell was shown to do
`timescale 1ps/1fs

module limits_tb;

    task automatic at(input real us);
        #(us * 1.0e6 - $realtime);
    endtask

    // VDDH first, ramps of 1000 and 1001 us
    reg ramp_vddh = 1'b0;
    wire ramp_shown_out;
    wire ramp_past_out;
    ls18to33_c1p2 #(.VDDH_RAMP_US(1000.0)) ramp_shown (.IN(1'b0), .OUT(ramp_shown_out), .VDDL(1'b0), .VDDH(ramp_vddh),
                                                       .VSS(1'b0));
    ls18to33_c1p2 #(.VDDH_RAMP_US(1001.0)) ramp_past (.IN(1'b0), .OUT(ramp_past_out), .VDDL(1'b0), .VDDH(ramp_vddh),
                                                      .VSS(1'b0));

    initial begin
        at(10.0); ramp_vddh = 1'b1;
    end

    always @(ramp_shown_out) $display("ramp_shown OUT %.3f %b", $realtime, ramp_shown_out);
    always @(ramp_past_out) $display("ramp_past OUT %.3f %b", $realtime, ramp_past_out);

    // VDDL dropout from 100 us with IN high and with IN low
    reg drop_vddl = 1'b0;
    reg drop_vddh = 1'b0;
    reg high_logic = 1'b0;
    wire high_out;
    wire low_out;
    ls18to33_c1p2 dropout_high (.IN(high_logic & drop_vddl), .OUT(high_out), .VDDL(drop_vddl), .VDDH(drop_vddh),
                                .VSS(1'b0));
    ls18to33_c1p2 dropout_low (.IN(1'b0), .OUT(low_out), .VDDL(drop_vddl), .VDDH(drop_vddh), .VSS(1'b0));

    initial begin
        at(10.0); drop_vddh = 1'b1;
        at(20.0); drop_vddl = 1'b1;
        at(30.0); high_logic = 1'b1;
        at(100.0); drop_vddl = 1'b0;
        at(1200.0); drop_vddl = 1'b1;
    end

    always @(high_out) $display("dropout_high OUT %.3f %b", $realtime, high_out);
    always @(low_out) $display("dropout_low OUT %.3f %b", $realtime, low_out);

    // Two dropouts with IN high, 500 us apart
    reg twice_vddl = 1'b1;
    wire twice_out;
    ls18to33_c1p2 dropout_twice (.IN(twice_vddl), .OUT(twice_out), .VDDL(twice_vddl), .VDDH(drop_vddh), .VSS(1'b0));

    initial begin
        at(100.0); twice_vddl = 1'b0;
        at(600.0); twice_vddl = 1'b1;
        at(700.0); twice_vddl = 1'b0;
    end

    always @(twice_out) $display("dropout_twice OUT %.3f %b", $realtime, twice_out);

    // VSS high, VDDL unknown and VDDH away, each from 100 to 120 us with IN high
    reg vss = 1'b0;
    reg vddl = 1'b1;
    reg vddh = 1'b1;
    wire vss_out;
    wire vddl_out;
    wire vddh_out;
    ls18to33_c1p2 vss_high (.IN(1'b1), .OUT(vss_out), .VDDL(1'b1), .VDDH(1'b1), .VSS(vss));
    ls18to33_c1p2 vddl_unknown (.IN(1'b1), .OUT(vddl_out), .VDDL(vddl), .VDDH(1'b1), .VSS(1'b0));
    ls18to33_c1p2 vddh_away (.IN(1'b1), .OUT(vddh_out), .VDDL(1'b1), .VDDH(vddh), .VSS(1'b0));

    initial begin
        at(100.0); vss = 1'b1; vddl = 1'bx; vddh = 1'b0;
        at(120.0); vss = 1'b0; vddl = 1'b1; vddh = 1'b1;
    end

    always @(vss_out) $display("vss_high OUT %.3f %b", $realtime, vss_out);
    always @(vddl_out) $display("vddl_unknown OUT %.3f %b", $realtime, vddl_out);
    always @(vddh_out) $display("vddh_away OUT %.3f %b", $realtime, vddh_out);

    initial begin
        at(2000.0);
        $finish;
    end

endmodule
