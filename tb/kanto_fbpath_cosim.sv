// kanto_fbpath_cosim: the feedback path of the settling run (divider, DTC and the modulator
// rtl/kanto_dsm.sv) for ngspice's d_cosim, clocked by a behavioural oscillator (d_osc) on FBCK.
// Ports in d_cosim's order: input [FBCK], output [DIVOUT FB].
// FBCK runs at half the ring's frequency and both its edges count: one event a ring period halves
// the analog time points that the oscillator forces.
// Timing follows cells/mmd.spice and cells/dtc.spice: DIVOUT rises T_DIV after the FBCK edge that
// ends a count of 16 + P, stays high 8 + P periods and low 8; the modulator runs on DIVOUT's fall
// (P and D TCQ later); the count and D of a cycle are taken at the rise that starts it (P_AHEAD = 1).
// FB follows DIVOUT by the DTC's measured delay at the code D.

`timescale 1ps / 1fs

module kanto_fbpath_cosim #(
    parameter int  N_INT = 19,
    parameter int  FRAC  = 0,
    parameter int  G     = 2400,
    parameter int  TCQ   = 400,              // ps
    parameter real T_DIV = 300.0,            // ps, FBCK rise to DIVOUT rise (the divider's run)
    parameter      TABLE = "dtc_fs.hex",     // DTC delay per code in fs, 512 words (the DTC's run)
    parameter      LOG   = "fbpath.txt",     // one line a DIVOUT rise
    parameter real GUARD = 1.0               // ps, outputs kept this far from a predicted FBCK edge
) (
    input  wire FBCK,
    output reg  DIVOUT,
    output reg  FB
);

    localparam logic [4:0]  N_W = N_INT[4:0];
    localparam logic [23:0] F_W = FRAC[23:0];
    localparam logic [11:0] G_W = G[11:0];
    localparam int          N_C = N_INT < 16 ? 16 : (N_INT > 20 ? 20 : N_INT);

    reg  [31:0] dtc_fs [0:511];
    reg  boot  = 1'b1;
    reg  rst_n = 1'b0;
    wire ck    = DIVOUT | boot;
    reg  [3:0] p_out;
    reg  [8:0] d_out;
    wire [3:0] p_q;
    wire [8:0] d_q;
    wire [13:0] r_q;

    integer count, ratio, high, fd, cycle, moved;
    reg [8:0] d_cyc;
    real t_fb, t_div, t_edge, t_half;

    // d_cosim drops an FBCK edge that comes a few femtoseconds after one of this module's own output
    // events (ngspice runs the two as one time point: an FBCK edge 21 fs after FB was lost at tt,
    // loop bench, 2026-12-21). An output due within GUARD of a predicted FBCK edge (the last edge
    // plus whole half periods) goes GUARD after that edge instead, and is counted.
    function real clear_of_edges(input real delay);
        real k, gap;
        begin
            clear_of_edges = delay;
            if (t_half > 0.0) begin
                k   = $floor(delay / t_half + 0.5);
                gap = delay - k * t_half;
                if (gap > -GUARD && gap < GUARD) begin
                    clear_of_edges = k * t_half + GUARD;
                    moved = moved + 1;
                end
            end
        end
    endfunction

    kanto_dsm #(.P_AHEAD(1'b1)) dsm (
        .clk(ck), .rst_n(rst_n), .N_INT(N_W), .FRAC(F_W), .G(G_W), .P(p_q), .D(d_q), .R_D(r_q));

    initial begin
        $readmemh(TABLE, dtc_fs);
        fd     = $fopen(LOG, "w");
        DIVOUT = 1'b0;
        FB     = 1'b0;
        p_out  = 4'(N_C - 16);
        d_out  = 9'd0;
        ratio  = N_C;
        high   = N_C - 8;
        count  = N_C - 1;                    // the first FBCK edge starts a cycle
        cycle  = 0;
        moved  = 0;
        t_edge = 0.0;
        t_half = 0.0;
        d_cyc  = 9'd0;
        #1 boot = 1'b0;
    end

    always @(negedge ck) rst_n <= 1'b1;
    always @(p_q) if (!$isunknown(p_q)) p_out <= #(TCQ) p_q;
    always @(d_q) if (!$isunknown(d_q)) d_out <= #(TCQ) d_q;

    always @(FBCK) begin
        if (t_edge > 0.0)
            t_half = $realtime - t_edge;
        t_edge = $realtime;
        count = count + 1;
        if (count == ratio) begin
            count = 0;
            ratio = 16 + p_out;
            high  = 8 + p_out;
            d_cyc = d_out;
            t_div = clear_of_edges(T_DIV);
            t_fb  = clear_of_edges(T_DIV + dtc_fs[d_cyc] / 1000.0);
            DIVOUT <= #(t_div) 1'b1;
            FB     <= #(t_fb) 1'b1;
            // time of this FBCK edge (ps), the cycle's ratio and D, FB's delay after the edge (ps),
            // outputs moved clear of FBCK edges so far, the accumulator
            $fdisplay(fd, "%0d %.3f %0d %0d %.3f %0d %0d", cycle, $realtime, ratio, d_cyc, t_fb, moved, dsm.acc);
            $fflush(fd);
            cycle = cycle + 1;
        end else if (count == high) begin
            t_div = clear_of_edges(T_DIV);
            t_fb  = clear_of_edges(T_DIV + dtc_fs[d_cyc] / 1000.0);
            DIVOUT <= #(t_div) 1'b0;
            FB     <= #(t_fb) 1'b0;
        end
    end

endmodule
