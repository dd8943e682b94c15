// kanto_run_cosim: the transistor run's logic and reference for ngspice's d_cosim (Icarus): the
// modulator as tb/kanto_dsm_cosim.sv, with REF and PEN made here.
//
// Ports, in d_cosim's order: input [DIVOUT], output [P3..P0 D8..D0 REF PEN].
// REF keeps one phase from the start (rises at FIRST + k T_REF mid-swing, 50 % duty); the bench
// places it from FB's edge measured in a pump-off run of the same deck, so REF never moves before
// the step. The first rise after ALIGN is the first aligned rise: PEN rises 2 ns before it when
// PEN_ON is set; from aligned rise STEP_AFTER on, REF is STEP later. At the first DIVOUT rise after
// ACC_AT the modulator's accumulator is set to ACC0 (none when ACC0 < 0). Each aligned rise
// (index, mid-swing ps, accumulator) goes to LOG.
// FB is not an input: d_cosim drops an input that comes femtoseconds after one of the module's own
// outputs, and in lock FB's edges fall on REF's.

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
    parameter int  PEN_ON     = 1,         // 0: the pump stays off (the bench's probe)
    parameter int  STEP_AFTER = 10,
    parameter real STEP       = 200.0,     // ps, REF later from aligned rise STEP_AFTER on
    parameter real ACC_AT     = 5000.0,    // ps
    parameter int  ACC0       = -1,        // accumulator carried over, 0 .. 2^24 - 1
    parameter real REF_LEAD   = 26.0,      // ps, REF's event to its crossing (d_cosim delay, half the 50 ps ramp)
    parameter      LOG        = "run_ref.txt"
) (
    input  wire       DIVOUT,
    output wire [3:0] P,
    output wire [8:0] D,
    output reg        REF,
    output reg        PEN
);

    kanto_dsm_cosim #(.N_INT(N_INT), .FRAC(FRAC), .G(G), .P_AHEAD(P_AHEAD), .TCQ(TCQ))
        dsm (.DIVOUT(DIVOUT), .P(P), .D(D));

    real t_next;
    reg  aligned, carried;
    integer n, fd;

    initial begin
        REF = 1'b0;
        PEN = 1'b0;
        aligned = 1'b0;
        carried = ACC0 < 0;
        n = 0;
        fd = $fopen(LOG, "w");
        t_next = FIRST - REF_LEAD;
        forever begin
            if (!aligned && t_next + REF_LEAD > ALIGN) begin
                aligned = 1'b1;
                if (PEN_ON != 0)
                    PEN <= #(t_next + REF_LEAD - 2000.0 - $realtime) 1'b1;
            end
            #(t_next - $realtime) REF = 1'b1;
            if (aligned) begin
                $fdisplay(fd, "%0d %.3f %0d", n, t_next + REF_LEAD, dsm.dsm.acc);
                $fflush(fd);
                n = n + 1;
            end
            #(T_REF / 2.0) REF = 1'b0;
            t_next = t_next + T_REF;
            if (aligned && n == STEP_AFTER)
                t_next = t_next + STEP;
        end
    end

    // set here, a whole cycle before its residue's D goes out
    always @(posedge DIVOUT) if (!carried && $realtime > ACC_AT) begin
        carried = 1'b1;
        dsm.dsm.acc = ACC0[23:0];
    end

endmodule
