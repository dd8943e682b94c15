// every output of kanto_logic known (no x or z) after reset: with divout still (the ring off), then running
`timescale 1ps / 1ps

module kanto_logic_reset_tb;

    logic RST_N = 1'bx, REF = 1'b0, DIVOUT = 1'b0;
    logic EARLY = 1'b0, LOCKWIN = 1'b0, VHI = 1'b0, VLO = 1'b0;
    logic SCLK = 1'b0, CSB = 1'b1, MOSI = 1'b0;
    logic MISO, BYP, PRE, PREH, EN, PEN, FAST, LOCK;
    logic [3:0] P;
    logic [8:0] D;
    logic [5:0] B, ICP;
    logic [7:0] ETRIM;

    kanto_logic dut (.*);

    always #10000 REF = ~REF;
    logic div_on = 1'b0;
    always #9000 if (div_on) DIVOUT = ~DIVOUT;

    integer passed = 0, failed = 0;

    task automatic check(input string when);
        logic [48:0] all;
        all = {MISO, P, D, B, ICP, BYP, PRE, PREH, EN, PEN, FAST, ETRIM, LOCK};
        if ($isunknown(all)) begin
            failed++;
            $display("FAIL %s: unknown output MISO=%b P=%b D=%b B=%b ICP=%b BYP=%b PRE=%b PREH=%b EN=%b PEN=%b FAST=%b ETRIM=%b LOCK=%b",
                     when, MISO, P, D, B, ICP, BYP, PRE, PREH, EN, PEN, FAST, ETRIM, LOCK);
        end else begin
            passed++;
            $display("pass %s: P=%0d D=%0d B=%0d ICP=%0d EN=%b PEN=%b PRE=%b FAST=%b LOCK=%b", when, P, D, B, ICP,
                     EN, PEN, PRE, FAST, LOCK);
        end
    endtask

    initial begin
        #100 RST_N = 1'b0;
        #900;
        repeat (4) @(posedge REF);
        #1000;
        check("in reset, divout still");
        RST_N = 1'b1;
        repeat (8) @(posedge REF);
        check("after reset, divout still");
        div_on = 1'b1;
        repeat (16) @(posedge REF);
        check("after reset, divout running");
        RST_N = 1'b0;
        #1000;
        check("reset again while running");
        RST_N = 1'b1;
        repeat (16) @(posedge REF);
        check("released while running");
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "unknown outputs after reset");
        $finish;
    end

endmodule
