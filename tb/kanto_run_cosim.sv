// kanto_run_cosim: the transistor run's logic for ngspice's d_cosim (Icarus): the modulator as
// tb/kanto_dsm_cosim.sv, with a log of its accumulator at the run's REF rises.
//
// Ports, in d_cosim's order: input [DIVOUT], output [P3..P0 D8..D0].
// REF and PEN are the deck's own sources (the bench writes them from the same FIRST, ALIGN, STEP_AFTER
// and STEP); this module keeps their times to log (index, mid-swing ps, accumulator) at each REF rise
// from the first after ALIGN, LOG's aligned rises. REF rises at FIRST + k T_REF, and from aligned rise
// STEP_AFTER on STEP later. At the first DIVOUT rise after ACC_AT the accumulator is set to ACC0 (none
// when ACC0 < 0).
// REF is not an output: d_cosim lost a D change that fell within a picosecond of an REF edge that the
// module drove (ss_hot), and FB is not an input, as d_cosim drops an input that comes femtoseconds
// after one of the module's own outputs.

`timescale 1ps / 1fs

module kanto_run_cosim #(
    parameter int  N_INT      = 18,
    parameter int  FRAC       = 0,
    parameter int  G          = 2667,
    parameter int  P_AHEAD    = 1,
    parameter int  TCQ        = 400,
    parameter real T_REF      = 20000.0,   // ps
    parameter real FIRST      = 10000.0,   // ps, REF's first rise
    parameter real ALIGN      = 50000.0,   // ps, the first aligned rise is the first after this
    parameter int  STEP_AFTER = 10,
    parameter real STEP       = 200.0,     // ps, REF later from aligned rise STEP_AFTER on
    parameter real ACC_AT     = 5000.0,    // ps
    parameter int  ACC0       = -1,        // accumulator carried over, 0 .. 2^24 - 1
    parameter      LOG        = "run_ref.txt"
) (
    input  wire       DIVOUT,
    output wire [3:0] P,
    output wire [8:0] D
);

    kanto_dsm_cosim #(.N_INT(N_INT), .FRAC(FRAC), .G(G), .P_AHEAD(P_AHEAD), .TCQ(TCQ))
        dsm (.DIVOUT(DIVOUT), .P(P), .D(D));

    real t_next;
    reg  carried;
    integer n, fd;

    initial begin
        carried = ACC0 < 0;
        n = 0;
        fd = $fopen(LOG, "w");
        t_next = FIRST;
        while (t_next <= ALIGN)
            t_next = t_next + T_REF;
        forever begin
            #(t_next - $realtime);
            $fdisplay(fd, "%0d %.3f %0d", n, t_next, dsm.dsm.acc);
            $fflush(fd);
            n = n + 1;
            t_next = t_next + T_REF + (n == STEP_AFTER ? STEP : 0.0);
        end
    end

    // set here, a whole cycle before its residue's D goes out
    always @(posedge DIVOUT) if (!carried && $realtime > ACC_AT) begin
        carried = 1'b1;
        dsm.dsm.acc = ACC0[23:0];
    end

endmodule
