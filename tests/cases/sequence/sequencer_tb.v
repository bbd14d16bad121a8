// Runs the sequencer through a segment list (+segments=FILE) and prints every SEL change
`timescale 1ns/1ps

module sequencer_tb;

    localparam real SLOT = 1000.0;

    reg clk = 1'b1;
    reg reset = 1'b0;
    reg [2:0] mode = 3'd4;
    reg [2:0] mass = 3'd1;
    wire [3:0] sel;

    sequencer dut (.clk(clk), .reset(reset), .mode(mode), .mass(mass), .sel(sel));

    // 2 MHz, rising at 500 ns and every 500 ns after
    always #250 clk = ~clk;

    always @(sel) $display("SEL %.3f %b", $realtime, sel);

    // segments
    reg [8*1024-1:0] path;
    integer file;
    integer found;
    integer segment_mode;
    integer first;
    integer count;
    integer slot;

    // Each segment's mode and first mass are set a quarter slot ahead of its first reset phase, where
    // the sequencer takes them.
    initial begin
        if (!$value$plusargs("segments=%s", path)) begin
            $display("ERROR no +segments=FILE");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR %0s can't be read", path);
            $finish;
        end
        slot = 0;
        found = $fscanf(file, "%d %d %d\n", segment_mode, first, count);
        while (found == 3) begin
            if (slot > 0)
                #(slot * SLOT - 0.25 * SLOT - $realtime);
            mode = segment_mode;
            mass = first;
            if (slot == 0) begin
                reset = 1'b1;
                #100 reset = 1'b0;
            end
            slot = slot + count;
            found = $fscanf(file, "%d %d %d\n", segment_mode, first, count);
        end
        if (slot == 0) begin
            $display("ERROR %0s holds no segment", path);
            $finish;
        end

        // The clock stops ahead of the edge that would start a slot past the list.
        #(slot * SLOT - 0.1 * SLOT - $realtime);
        force clk = 1'b0;
        #(slot * SLOT - $realtime);
        $display("END %.3f", $realtime);
        $finish;
    end

endmodule
