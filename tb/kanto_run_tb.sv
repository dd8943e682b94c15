// DIVOUT rises at FB0 - DTC + k T_REF into the transistor run's REF maker (a DTC table of one delay,
// so FB would rise at FB0 + k T_REF); REF's and PEN's rises printed.
`timescale 1ps / 1fs

module kanto_run_tb #(
    parameter real FB0   = 43210.0,
    parameter real PHASE = 0.0,
    parameter real DTC   = 1500.0,
    parameter      TABLE = "dtc_fs.hex",
    parameter      LOG   = "run_ref.txt"
);
    reg  divout = 1'b0;
    wire [3:0] p;
    wire [8:0] d;
    wire ref_o, pen;

    kanto_run_cosim #(.N_INT(19), .FRAC(0), .G(2400), .T_REF(20000.0), .FIRST(10000.0), .ALIGN(30000.0),
                      .PHASE(PHASE), .STEP_AFTER(3), .STEP(200.0), .TABLE(TABLE), .LOG(LOG))
        run (.DIVOUT(divout), .P(p), .D(d), .REF(ref_o), .PEN(pen));

    initial begin
        #(FB0 - DTC);
        repeat (12) begin
            divout = 1'b1;
            #8000.0 divout = 1'b0;
            #12000.0;
        end
        $finish;
    end

    always @(posedge ref_o) $display("ref %.3f", $realtime);
    always @(posedge pen) $display("pen %.3f", $realtime);
endmodule
