// The sequencer reads one proof mass per slot and selects it on the one-hot SEL[3:0]. The 2 MHz system
// clock is divided by two into the reset and measurement phases, so a slot of 1 us is two clock periods,
// and the mass steps at the start of each reset phase by the rule of the mode in force (4-mass: the next
// of 1-2-3-4; 2-mass: the other mass of the pair; 1-mass: the same mass). A change of MODE instead loads
// MASS, which opens a segment on that mass and, in 2-mass mode, names its pair.
`timescale 1ns/1ps

module sequencer (
    input  wire       clk,
    input  wire       reset,
    input  wire [2:0] mode,
    input  wire [2:0] mass,
    output wire [3:0] sel
);

    reg       measuring;
    reg [1:0] channel;
    reg [2:0] applied;

    // Reset selects mass 1 and takes MODE as the mode in force, so the first segment begins on mass 1
    // without a load.
    always @(posedge clk or posedge reset) begin
        if (reset) begin
            measuring <= 1'b0;
            channel <= 2'd0;
            applied <= mode;
        end else begin
            measuring <= ~measuring;
            if (measuring) begin
                if (mode != applied) begin
                    applied <= mode;
                    channel <= mass[1:0] - 2'd1;
                end else begin
                    case (applied)
                        3'd4: channel <= channel + 2'd1;
                        3'd2: channel <= channel ^ 2'd1;
                        default: channel <= channel;
                    endcase
                end
            end
        end
    end

    assign sel = 4'b0001 << channel;

endmodule
