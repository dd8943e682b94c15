// FBCK at a fixed half period into the settling run's feedback path; FB's rises printed.
`timescale 1ps / 1fs

module kanto_fbpath_tb #(
    parameter real HALF  = 1000.0,
    parameter real T_DIV = 500.0,
    parameter      TABLE = "dtc_fs.hex",
    parameter      LOG   = "fbpath.txt"
);
    reg  fbck = 1'b0;
    wire divout, fb;

    kanto_fbpath_cosim #(.N_INT(16), .FRAC(0), .G(0), .T_DIV(T_DIV), .TABLE(TABLE), .LOG(LOG))
        path (.FBCK(fbck), .DIVOUT(divout), .FB(fb));

    initial begin
        #(HALF);
        repeat (200) #(HALF) fbck = ~fbck;
        $finish;
    end

    always @(posedge fb) $display("fb %.3f", $realtime);
endmodule
