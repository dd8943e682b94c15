// FB rises at FB0 + k T_REF into the transistor run's REF maker; REF's and PEN's rises printed.
`timescale 1ps / 1fs

module kanto_run_tb #(
    parameter real FB0   = 43210.0,
    parameter real PHASE = 0.0,
    parameter      LOG   = "run_ref.txt"
);
    reg  fb = 1'b0;
    reg  divout = 1'b0;
    wire [3:0] p;
    wire [8:0] d;
    wire ref_o, pen;

    kanto_run_cosim #(.N_INT(19), .FRAC(0), .G(2400), .T_REF(20000.0), .FIRST(10000.0), .ALIGN(30000.0),
                      .PHASE(PHASE), .STEP_AFTER(3), .STEP(200.0), .LOG(LOG))
        run (.DIVOUT(divout), .FB(fb), .P(p), .D(d), .REF(ref_o), .PEN(pen));

    initial begin
        #(FB0);
        repeat (12) begin
            fb = 1'b1;
            #1000.0 fb = 1'b0;
            #19000.0;
        end
        $finish;
    end

    always @(posedge ref_o) $display("ref %.3f", $realtime);
    always @(posedge pen) $display("pen %.3f", $realtime);
endmodule
