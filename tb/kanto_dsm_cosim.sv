// kanto_dsm_cosim: rtl/kanto_dsm.sv as ngspice's d_cosim sees it (simulation = "ivlng").
//
// Ports, in d_cosim's order: one input vector [DIVOUT] and one output vector
// [P3 P2 P1 P0 D8 D7 D6 D5 D4 D3 D2 D1 D0] (ports in declaration order, each vector MSB first).
// The operating point is fixed at compile time, one .vvp per run:
//
//   iverilog -g2012 -s kanto_dsm_cosim -o build/cosim/name.vvp \
//       -P kanto_dsm_cosim.N_INT=19 -P kanto_dsm_cosim.FRAC=16760439 -P kanto_dsm_cosim.G=2400 \
//       tb/kanto_dsm_cosim.sv rtl/kanto_dsm.sv
//
// or make cosim-vvp DSM_NAME=... DSM_N_INT=... DSM_FRAC=... DSM_G=..., or tb/cosim.py in a bench. Keep
// the name lower case: ngspice lowers the case of the sim_args path. One transient per ngspice
// process: Icarus does not start twice in one process.
//
// Start-up: the modulator is reset on the first falling edge of its clock, made at 1 ps by a boot
// pulse when DIVOUT starts low (else at DIVOUT's first fall). The outputs hold the reset state
// (P = N_INT - 16, D = 0) from the start (d_cosim drives zeros until its first step; with delay=1p and
// 20 ps bridges they settle within 25 ps), so the analog side never sees an unknown level, and that
// state is the modulator's own reset state: a deck started settled gets no phase kick from the logic.
// P and D follow the flip-flops TCQ after DIVOUT falls (clock-to-output of the routed logic).

`timescale 1ps / 1ps

module kanto_dsm_cosim #(
    parameter int N_INT   = 18,       // 16..20 (clamped by the modulator)
    parameter int FRAC    = 0,        // alpha * 2^24
    parameter int G       = 2667,     // DTC codes per VCO period, times 8
    parameter int P_AHEAD = 1,        // divider convention, see rtl/kanto_dsm.sv
    parameter int TCQ     = 400       // ps, DIVOUT fall to P, D at the logic's outputs
) (
    input  wire       DIVOUT,
    output reg  [3:0] P,
    output reg  [8:0] D
);

    localparam logic [4:0]  N_W = N_INT[4:0];
    localparam logic [23:0] F_W = FRAC[23:0];
    localparam logic [11:0] G_W = G[11:0];
    localparam int          N_C = N_INT < 16 ? 16 : (N_INT > 20 ? 20 : N_INT);

    reg  boot  = 1'b1;                // one falling clock edge at 1 ps, for the reset
    reg  rst_n = 1'b0;                // released after the first falling clock edge
    wire ck    = DIVOUT | boot;

    initial #1 boot = 1'b0;
    always @(negedge ck) rst_n <= 1'b1;

    wire [3:0]  p_q;
    wire [8:0]  d_q;
    wire [13:0] r_q;

    kanto_dsm #(.P_AHEAD(P_AHEAD[0])) dsm (
        .clk(ck), .rst_n(rst_n), .N_INT(N_W), .FRAC(F_W), .G(G_W), .P(p_q), .D(d_q), .R_D(r_q));

    initial begin
        P = 4'(N_C - 16);
        D = 9'd0;
    end
    always @(p_q) if (!$isunknown(p_q)) P <= #(TCQ) p_q;
    always @(d_q) if (!$isunknown(d_q)) D <= #(TCQ) d_q;

endmodule
