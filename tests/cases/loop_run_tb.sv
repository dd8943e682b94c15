// DIVOUT rises at 7 ns + k T_REF (8 ns high) into the transistor run's modulator, which logs its
// accumulator at the run's REF rises.
`timescale 1ps / 1fs

module loop_run_tb #(
    parameter int  FRAC  = 15468593,
    parameter int  ACC0  = -1,
    parameter real FIRST = 13000.0,
    parameter      LOG   = "run_ref.txt"
);
    reg  divout = 1'b0;
    wire [3:0] p;
    wire [8:0] d;

    kanto_run_cosim #(.N_INT(19), .FRAC(FRAC), .G(2400), .T_REF(20000.0), .FIRST(FIRST), .ALIGN(50000.0),
                      .STEP_AFTER(3), .STEP(200.0), .ACC_AT(5000.0), .ACC0(ACC0), .LOG(LOG))
        run (.DIVOUT(divout), .P(p), .D(d));

    initial begin
        #7000.0;
        repeat (8) begin
            divout = 1'b1;
            #8000.0 divout = 1'b0;
            #12000.0;
        end
        $finish;
    end
endmodule
