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
    parameter int N_RES = 7,   // VALID 0.60 us after PD falls: the wake bench's latest common-mode
                               // settling (ss, 0.45 us, every corner settled) and the bias start-up
                               // (ss_hot, 0.43 us), plus 25 %, ask for 0.56 us; VALID comes
                               // N_RES + N_RUN + 3 periods after the release
    parameter int N_RUN = 2    // loop runs from its cleared state before VALID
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
