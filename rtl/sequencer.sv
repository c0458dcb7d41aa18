// kagres wake-up sequencer.
// PD high resets every register at once (asynchronous assert) and holds RES high, VALID low.
// The release of PD is taken through a two-flop synchroniser on clk; the sequencer then counts
// N_RES clock cycles with RES high (the resonators' C2 and C3 are cleared and each OTA's CMFB is
// preset while the bias settles), drops RES, counts N_RUN more cycles and raises VALID.
// clk is the clock generator's P1 phase, not the CLK pin: RES falls just after P1 rises, a
// non-overlap gap after P2 has fallen, so the clearing switches open inside p1 (design review W4).
// Power-up: PD must be held high until VDDA and VDDD are valid (datasheet, pins): these
// registers have no other reset.
`timescale 1ns / 1ps
module sequencer #(
    parameter int N_RES = 9,   // RES falls 0.60 us after PD falls: the bias start-up (0.46 us at ss),
                               // plus 25 %
    parameter int N_RUN = 4    // VALID 0.80 us after PD falls, four periods after RES: the release
                               // kicks the output common mode up to 28 mV (ss), which decays by about
                               // a third a period (7 mV at the fourth); the worst-corner wake with the
                               // common mode within 20 mV, 0.60 us (ss), plus 25 % asks for 0.75 us
) (
    input  logic clk,
    input  logic pd,
    output logic res,
    output logic res_n,
    output logic valid
);
    localparam int N_ALL = N_RES + N_RUN;
    localparam int W = $clog2(N_ALL + 1);

    logic [1:0]   sync;   // release synchroniser
    logic [W-1:0] count;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            sync  <= 2'b00;
            count <= '0;
            res   <= 1'b1;
            res_n <= 1'b0;
            valid <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};
            if (sync[1] && count != W'(N_ALL)) count <= count + 1'b1;
            res   <= !(sync[1] && count >= W'(N_RES));
            res_n <=  (sync[1] && count >= W'(N_RES));
            valid <=  (sync[1] && count == W'(N_ALL));
        end
    end
endmodule
