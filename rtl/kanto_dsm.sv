// kanto_dsm: first-order (MASH-1) modulator of the fractional-N divider, with the DTC code that
// cancels its quantization error.
//
// Clock: DIVOUT's FALLING edge (the logic's DIVOUT domain). P and D change on that edge, at least
// 4 ns after DIVOUT rose (so the rising edge has left the DTC, DR2) and are held until the next
// fall. DIVOUT is low for 8 VCO periods (cells/mmd.spice): 7.8 to 10 ns over 0.80-1.03 GHz, so P and
// D are settled that long, less the clock-to-output, before the next rise.
//
// Equations (alpha = FRAC / 2^24, r = residue of the 24-bit accumulator, 0 <= r < 1):
//
//     s      = r + alpha
//     c      = floor(s)                 carry, 0 or 1
//     r'     = s - c
//     P      = N_INT - 16 + c           the divider counts 16 + P VCO periods (0 <= P <= 5)
//     D      = min(round(r'' * G/8), 511), r'' the residue that belongs to the cycle of that P
//
// Which residue belongs to which edge. With an ideal VCO of period Tv = Tref / (N_INT + alpha),
// a divider that counts N_INT + c(j) periods in cycle j puts its k-th edge at
//     t(k) = Tv * sum_{j<k} (N_INT + c(j)) = k*Tref - Tv * (k*alpha - sum_{j<k} c(j))
//          = k*Tref - Tv * r(k),
// where r(k) = k*alpha - sum_{j<k} c(j) is the accumulator right after the addition that chose
// c(k-1). So the edge that ENDS a cycle is early by Tv times the residue left by the same addition
// that chose that cycle's carry. The DTC delays that edge by D LSBs, G/8 codes being one VCO
// period, so D = r(k)*G/8 puts every feedback edge on its reference edge, up to the rounding of D.
//
// Pipeline. At a falling edge of DIVOUT, D is taken by the DTC for the NEXT rising edge, and P by the
// divider for one particular cycle, which the divider's file (cells/mmd.spice) states:
//   P_AHEAD = 1 (default): a P presented at the fall after rise j sets the cycle from rise j+1 to
//     rise j+2 (the next FULL output cycle). That cycle ends at rise j+2, whose D is presented one
//     fall later. So at each fall: P <- carry of (acc + alpha), D <- code of the OLD acc (the residue
//     of the addition made one fall earlier, whose P is counting now), acc <- r'.
//   P_AHEAD = 0: a P presented at the fall after rise j sets the cycle still running (rise j to rise
//     j+1). Then P and D come from the same addition: P <- carry, D <- code of r', acc <- r'.
// cells/mmd.spice takes P inside DIVOUT's high phase (P3 at the VCO edge that raises DIVOUT, P0 seven
// VCO periods later) and states that a P changed on the fall that ends cycle k's high phase sets the
// length of cycle k+1: that is P_AHEAD = 1. Hold: P must not change before 7 VCO periods + 1 ns
// after the rise; it changes (8 + P) periods + clock-to-output after it.
// tb/dsm_check.py proves the pairing on this RTL's own output with an ideal divider and VCO: the
// feedback-minus-reference error is constant to within one D LSB for the chosen convention.
//
// Reset (synchronous, active low, on a DIVOUT fall): the state one step after a residue of zero,
// so the first cycles after reset are consistent (no phase kick): P_AHEAD = 1: acc <- alpha,
// P <- N_INT - 16, D <- 0; P_AHEAD = 0: acc <- 0, P <- N_INT - 16, D <- 0.
//
// The D product uses the RB most significant bits of the residue: the truncation adds at most
// 512 / 2^RB of an LSB (RB = 14: 0.03 LSB) to the 0.5 LSB of rounding.
//
// R_D is the residue behind the D on the output (its RB top bits), for the DTC-gain LMS (DR1: EARLY
// of an edge is paired with the residue that set that edge's D).

`timescale 1ps / 1ps

module kanto_dsm #(
    parameter bit P_AHEAD = 1'b1,  // 1: P applies to the next full output cycle (see above)
    parameter int RB      = 14     // residue bits kept for the D product
) (
    input  logic          clk,     // DIVOUT; the logic uses its falling edge
    input  logic          rst_n,   // synchronous, active low
    input  logic [ 4:0]   N_INT,   // integer part, 16..20 (clamped)
    input  logic [23:0]   FRAC,    // fractional part, alpha = FRAC / 2^24
    input  logic [11:0]   G,       // DTC codes per VCO period, times 8 (3 fraction bits)
    output logic [ 3:0]   P,       // divider ratio 16 + P, 0..5
    output logic [ 8:0]   D,       // DTC code for the next rising edge
    output logic [RB-1:0] R_D      // residue behind D (top RB bits)
);

    // N_INT clamped to 16..20, as an offset 0..4 over 16.
    logic [2:0] n_off;
    always_comb begin
        if (N_INT < 5'd16)      n_off = 3'd0;
        else if (N_INT > 5'd20) n_off = 3'd4;
        else                    n_off = 3'(N_INT - 5'd16);
    end

    logic [23:0] acc;                            // residue r, in units of 2^-24
    logic [24:0] sum;                            // r + alpha; bit 24 is the carry
    assign sum = {1'b0, acc} + {1'b0, FRAC};

    // The residue whose code goes out at this fall (see Pipeline above).
    logic [RB-1:0] r_code;
    assign r_code = P_AHEAD ? acc[23 -: RB] : sum[23 -: RB];

    // D = round(r * G/8) = round(r_code * G / 2^(RB+3)), saturated to 511.
    logic [RB+11:0] prod;                        // r_code * G: RB + 12 bits
    /* verilator lint_off UNUSEDSIGNAL */
    logic [RB+12:0] prod_rnd;                    // plus one half LSB of D; its low bits are dropped
    /* verilator lint_on UNUSEDSIGNAL */
    logic [9:0]     d_full;                      // 0..512 before saturation
    assign prod     = r_code * G;
    assign prod_rnd = {1'b0, prod} + ((RB+13)'(1) << (RB + 2));
    assign d_full   = prod_rnd[RB+12 -: 10];
    logic [8:0] d_next;
    assign d_next = d_full[9] ? 9'd511 : d_full[8:0];

    always_ff @(negedge clk) begin
        if (!rst_n) begin
            acc <= P_AHEAD ? FRAC : 24'd0;
            P   <= {1'b0, n_off};
            D   <= 9'd0;
            R_D <= '0;
        end else begin
            acc <= sum[23:0];
            P   <= {1'b0, n_off} + {3'd0, sum[24]};
            D   <= d_next;
            R_D <= r_code;
        end
    end

endmodule
