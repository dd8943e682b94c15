// rtl/kanto_dsm.sv under both pipeline conventions against a full-precision model.
// the dump's lines (edge <case> <n_int_used> <frac> <g> <p_ahead> <k> <P> <D>) feed tb/dsm_check.py.

`timescale 1ps / 1ps

module kanto_dsm_tb;

    localparam int  RB      = 14;
    localparam time T_DIV   = 20000;   // DIVOUT period, 50 MHz
    localparam time T_HIGH  = 5000;    // DIVOUT high time (>= 4 ns in the divider)

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [4:0]  n_int;
    logic [23:0] frac;
    logic [11:0] g;
    logic [3:0]  p1, p0;
    logic [8:0]  d1, d0;
    logic [RB-1:0] r1, r0;

    kanto_dsm #(.P_AHEAD(1'b1), .RB(RB)) dut1 (.clk(clk), .rst_n(rst_n), .N_INT(n_int), .FRAC(frac),
                                               .G(g), .P(p1), .D(d1), .R_D(r1));
    kanto_dsm #(.P_AHEAD(1'b0), .RB(RB)) dut0 (.clk(clk), .rst_n(rst_n), .N_INT(n_int), .FRAC(frac),
                                               .G(g), .P(p0), .D(d0), .R_D(r0));

    integer fd;
    integer passed = 0, failed = 0;
    integer case_id = 0;
    integer n_used;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL case %0d: %s", case_id, what);
        end
    endtask

    // Reference model, full precision: acc_m is the residue in units of 2^-24, 64 bits wide.
    longint acc_m1, acc_m0;             // model state for P_AHEAD = 1 and 0
    int     p_m1, p_m0;
    real    dx_m1, dx_m0;               // exact D before rounding and saturation
    longint r_m1, r_m0;                 // expected R_D: the residue behind D, top RB bits
    int     bad_p, bad_d, bad_r, bad_sat, max_p_seen;

    function automatic int clamp_n(input int n);
        return n < 16 ? 16 : (n > 20 ? 20 : n);
    endfunction

    // One DIVOUT period: the fall (logic updates), then the rise (the analog side takes P, D).
    task automatic cycle(input int k, input bit log_it);
        longint s;
        #(T_HIGH) clk = 1'b0;          // fall: the RTL updates; the model makes the same step
        if (!rst_n) begin
            acc_m1 = frac; p_m1 = n_used - 16; dx_m1 = 0.0; r_m1 = 0;
            acc_m0 = 0;    p_m0 = n_used - 16; dx_m0 = 0.0; r_m0 = 0;
        end else begin
            s = acc_m1 + frac;
            p_m1 = n_used - 16 + int'(s >> 24);
            dx_m1 = real'(acc_m1) / 16777216.0 * real'(g) / 8.0;  // old residue
            r_m1 = acc_m1 >> (24 - RB);
            acc_m1 = s & 64'hFFFFFF;
            s = acc_m0 + frac;
            p_m0 = n_used - 16 + int'(s >> 24);
            acc_m0 = s & 64'hFFFFFF;
            dx_m0 = real'(acc_m0) / 16777216.0 * real'(g) / 8.0;  // new residue
            r_m0 = acc_m0 >> (24 - RB);
        end
        #(T_DIV - T_HIGH) clk = 1'b1;  // rise: what the divider and the DTC see now
        #1;
        compare(p1, d1, p_m1, dx_m1);
        compare(p0, d0, p_m0, dx_m0);
        if (longint'(r1) != r_m1 || longint'(r0) != r_m0) bad_r++;
        if (log_it) begin
            $fdisplay(fd, "edge %0d %0d %0d %0d 1 %0d %0d %0d", case_id, n_used, frac, g, k, p1, d1);
            $fdisplay(fd, "edge %0d %0d %0d %0d 0 %0d %0d %0d", case_id, n_used, frac, g, k, p0, d0);
        end
    endtask

    task automatic compare(input logic [3:0] p, input logic [8:0] d, input int pm, input real dx);
        real tol, e;
        tol = 0.5 + 512.0 / real'(1 << RB) + 1e-9;       // rounding plus residue truncation
        if (p !== 4'(pm)) bad_p++;
        if (p > max_p_seen) max_p_seen = p;
        if (dx >= 511.0 + tol) begin                     // must saturate
            if (d !== 9'd511) bad_sat++;
        end else begin
            e = real'(d) - dx;
            if (d > 9'd511 || e > tol || e < -tol) bad_d++;
        end
    endtask

    // Run one operating point from reset for n cycles; checks P exactly, D within tolerance.
    task automatic run_case(input int n_in, input longint fr, input int gg, input int n, input string name);
        case_id++;
        n_int = 5'(n_in); frac = 24'(fr); g = 12'(gg); n_used = clamp_n(n_in);
        bad_p = 0; bad_d = 0; bad_r = 0; bad_sat = 0; max_p_seen = 0;
        rst_n = 1'b0;
        cycle(-1, 1'b1);                               // reset fall; logged as edge -1
        check(p1 == 4'(n_used - 16) && d1 == 9'd0 && p0 == 4'(n_used - 16) && d0 == 9'd0,
              $sformatf("%s: reset state P=%0d/%0d D=%0d/%0d", name, p1, p0, d1, d0));
        rst_n = 1'b1;
        for (int k = 0; k < n; k++) cycle(k, 1'b1);
        check(bad_p == 0, $sformatf("%s: %0d cycles with P unlike the model", name, bad_p));
        check(bad_d == 0, $sformatf("%s: %0d cycles with D off the model by more than rounding", name, bad_d));
        check(bad_r == 0, $sformatf("%s: %0d cycles with R_D not the residue behind D", name, bad_r));
        check(bad_sat == 0, $sformatf("%s: %0d cycles where D failed to saturate at 511", name, bad_sat));
        check(max_p_seen <= 5, $sformatf("%s: P reached %0d", name, max_p_seen));
        $display("case %0d %-28s N_INT %0d (used %0d) FRAC %0d G %0d: %0d cycles, P max %0d",
                 case_id, name, n_in, n_used, fr, gg, n, max_p_seen);
    endtask

    string dump_path;

    initial begin
        if (!$value$plusargs("dump=%s", dump_path)) dump_path = "build/dsm/dsm_dump.txt";
        fd = $fopen(dump_path, "w");
        if (fd == 0) begin
            $display("tb: cannot open %s", dump_path);
            $display("tb: 0 passed, 1 failed");
            $finish;
        end
        clk = 1'b1;
        // The operating points of the specification; G near the DTC's codes per VCO period at that frequency.
        run_case(16, 16777,    3333, 6000, "16 + 0.001");      // 0.80005 GHz
        run_case(17, 8388608,  2900, 2000, "17.5");            // 0.875 GHz
        run_case(19, 16760439, 2400, 6000, "19.999");          // 0.99995 GHz
        run_case(20, 0,        2400, 1000, "20 + 0");          // 1.000 GHz
        run_case(18, 5033165,  1000, 2000, "18.3, small G");
        // N_INT outside 16..20 is clamped.
        run_case(12, 5033165,  2000, 500,  "N_INT 12 -> 16");
        run_case(31, 5033165,  2000, 500,  "N_INT 31 -> 20");
        // G at its top: D must saturate at 511 for r above 511.5/511.875.
        run_case(18, 16770000, 4095, 3000, "saturation, G 4095");
        // A reset in mid-run (case 8 left the accumulator anywhere): back to the reset state.
        rst_n = 1'b0;
        cycle(-1, 1'b0);
        check(dut1.acc == frac && dut0.acc == 24'd0 && p1 == 4'(n_used - 16) && d1 == 9'd0 &&
              p0 == 4'(n_used - 16) && d0 == 9'd0, "reset in mid-run");
        rst_n = 1'b1;
        $fdisplay(fd, "tb: %0d passed, %0d failed", passed, failed);
        $fclose(fd);
        $display("tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
