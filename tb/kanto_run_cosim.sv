// kanto_run_cosim: the transistor run's logic and reference for ngspice's d_cosim (Icarus): the
// modulator as tb/kanto_dsm_cosim.sv, with REF and PEN made here so that the run starts in lock
// whatever state its operating point gave the divider.
//
// Ports, in d_cosim's order: input [DIVOUT], output [P3..P0 D8..D0 REF PEN].
// REF runs from the start at the probe's phase (rises at FIRST + k T_REF, mid-swing, 50 % duty).
// The first DIVOUT rise after ALIGN, plus the DTC's delay at that cycle's D (TABLE, from the DTC's
// own run), sets the phase that REF keeps from then on: a rise PHASE before that FB edge, whole
// periods on, leaving REF low at least a quarter period; PEN rises 2 ns before that aligned rise.
// From aligned rise STEP_AFTER on, REF is STEP later. The aligned rises (mid-swing, ps) go to LOG.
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
    parameter real FIRST      = 10000.0,   // ps, REF's first rise before alignment
    parameter real ALIGN      = 30000.0,   // ps, FB rises before this are not used
    parameter real PHASE      = 0.0,       // ps, FB - REF at the first aligned rise
    parameter int  STEP_AFTER = 10,
    parameter real STEP       = 200.0,     // ps, REF later from aligned rise STEP_AFTER on
    parameter real DIV_LAG    = 1.0,       // ps, DIVOUT's crossing to its event (adc_bridge)
    parameter real REF_LEAD   = 26.0,      // ps, REF's event to its crossing (d_cosim delay, half the 50 ps ramp)
    parameter      TABLE      = "dtc_fs.hex",  // DTC delay per code in fs, 512 words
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

    real t_next, t_aligned, t_fall, t;
    reg  seen, pending, aligned;
    integer n, fd;
    reg [31:0] dtc_fs [0:511];

    initial begin
        $readmemh(TABLE, dtc_fs);
        REF = 1'b0;
        PEN = 1'b0;
        seen = 1'b0;
        pending = 1'b0;
        aligned = 1'b0;
        n = 0;
        fd = $fopen(LOG, "w");
        t_next = FIRST - REF_LEAD;
        t_fall = -T_REF;
        forever begin
            #(t_next - $realtime) REF = 1'b1;
            t_fall = t_next + T_REF / 2.0;
            if (aligned) begin
                $fdisplay(fd, "%0d %.3f", n, t_next + REF_LEAD);
                $fflush(fd);
                n = n + 1;
            end
            #(T_REF / 2.0) REF = 1'b0;
            t_next = t_next + T_REF;
            if (aligned && n == STEP_AFTER)
                t_next = t_next + STEP;
            if (pending) begin
                t_next = t_aligned;
                pending = 1'b0;
                aligned = 1'b1;
            end
        end
    end

    // the fall that will take up the new phase: this pulse's if REF is high, else the next one's
    always @(posedge DIVOUT) if (!seen && $realtime > ALIGN) begin
        seen = 1'b1;
        t = $realtime - DIV_LAG + dtc_fs[D] / 1000.0 + T_REF - PHASE - REF_LEAD;
        while (t < (REF ? t_fall : t_next + T_REF / 2.0) + T_REF / 4.0)
            t = t + T_REF;
        t_aligned = t;
        pending = 1'b1;
        PEN <= #(t + REF_LEAD - 2000.0 - $realtime) 1'b1;
    end

endmodule
