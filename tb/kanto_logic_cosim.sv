// the logic in the power-up run's deck (ngspice d_cosim, icarus); the deck wires the ports in this order.
// REF is the deck's source: this module keeps a copy of its rises (FIRST + k T_REF, mid-swing) for the
// spi master, the output times and a check that no rise was lost.
// d_cosim drops an input edge that comes within about a picosecond after one of the module's own output
// events, and lost a D change within a picosecond of a REF edge. So no output moves at an input's time:
// the REF domain's outputs go out a quarter period after REF rises, and P and D go TCQ after DIVOUT falls,
// moved to LATE past any point of REF's quarter-period grid that they would meet within GUARD before or
// LATE after (a REF edge reaches the module up to a time step late).

`timescale 1ps / 1fs

module kanto_logic_cosim #(
    parameter real T_REF        = 20000.0,   // ps
    parameter real FIRST        = 10000.0,   // ps
    parameter real POR          = 300000.0,  // ps, RST_N low from 0 until this
    parameter int  SPI_AFTER    = 8,         // REF cycles from POR to the first frame
    parameter int  CTRL         = 9,         // EN | LMS_EN
    parameter int  N_INT        = 18,
    parameter int  FRAC         = 0,
    parameter int  MU           = 1,
    parameter int  BIAS_CYCLES  = 512,
    parameter int  COUNT_SEARCH = 256,
    parameter int  SETTLE       = 16,
    parameter int  COUNT_KCAL   = 2048,
    parameter int  SETTLE_KCAL  = 32,
    parameter real TCQ          = 400.0,     // ps, DIVOUT fall to P and D
    parameter real GUARD        = 5.0,       // ps
    parameter real LATE         = 40.0,      // ps
    parameter int  TICK         = 50,        // REF cycles a progress line
    parameter      LOG          = "powerup_logic.txt"
) (
    input  wire       REF,
    input  wire       DIVOUT,
    input  wire       EARLY,
    input  wire       LOCKWIN,
    input  wire       VHI,
    input  wire       VLO,
    output reg  [3:0] P,
    output reg  [8:0] D,
    output reg  [5:0] B,
    output reg  [5:0] ICP,
    output reg        BYP,
    output reg        PRE,
    output reg        PREH,
    output reg        EN,
    output reg        PEN,
    output reg        FAST
);

    reg  rst_pin = 1'b1;
    reg  sclk = 1'b0, csb = 1'b1, mosi = 1'b0;
    wire miso, lock;
    wire [3:0] p_l;
    wire [8:0] d_l;
    wire [5:0] b_l, icp_l;
    wire byp_l, pre_l, preh_l, en_l, pen_l, fast_l;

    kanto_logic u_logic (
        .RST_N(rst_pin), .REF(REF), .DIVOUT(DIVOUT), .EARLY(EARLY), .LOCKWIN(LOCKWIN), .VHI(VHI),
        .VLO(VLO), .SCLK(sclk), .CSB(csb), .MOSI(mosi), .MISO(miso), .P(p_l), .D(d_l), .B(b_l),
        .ICP(icp_l), .BYP(byp_l), .PRE(pre_l), .PREH(preh_l), .EN(en_l), .PEN(pen_l), .FAST(fast_l),
        .ETRIM(), .LOCK(lock)
    );

    // counts for this run only; the product's are the sequencer's defaults
    defparam u_logic.u_seq.BIAS_CYCLES  = BIAS_CYCLES;
    defparam u_logic.u_seq.COUNT_SEARCH = COUNT_SEARCH;
    defparam u_logic.u_seq.SETTLE       = SETTLE;
    defparam u_logic.u_seq.COUNT_KCAL   = COUNT_KCAL;
    defparam u_logic.u_seq.SETTLE_KCAL  = SETTLE_KCAL;

    integer fd, refs_seen, divs, moved;

    initial begin
        fd = $fopen(LOG, "w");
        refs_seen = 0;
        divs = 0;
        moved = 0;
        {P, D, B, ICP, BYP, PRE, PREH, EN, PEN, FAST} = '0;
        $fdisplay(fd, "params 0 %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", u_logic.u_seq.BIAS_CYCLES,
                  u_logic.u_seq.SETTLE, u_logic.u_seq.COUNT_SEARCH, u_logic.u_seq.SETTLE_KCAL,
                  u_logic.u_seq.COUNT_KCAL, u_logic.u_seq.K_FIXED, CTRL, N_INT, FRAC, MU);
        $fflush(fd);
        // an edge, so that every asynchronous reset sees it
        #1 rst_pin = 1'b0;
        #(POR - 1) rst_pin = 1'b1;
        $fdisplay(fd, "por %.3f", $realtime);
        $fflush(fd);
    end

    function automatic real ref_at(input real cycles);
        ref_at = FIRST + cycles * T_REF;
    endfunction

    // an output time moved clear of REF's quarter-period grid
    function automatic real clear_of_ref(input real t);
        real q, ph;
        q = T_REF / 4.0;
        ph = (t - FIRST) - $floor((t - FIRST) / q) * q;
        clear_of_ref = t;
        if (ph < LATE) clear_of_ref = t - ph + LATE;
        else if (ph > q - GUARD) clear_of_ref = t - ph + q + LATE;
    endfunction

    always @(posedge REF) refs_seen = refs_seen + 1;

    // ref domain outputs, a quarter period after each rise
    initial begin : ref_out
        integer k;
        reg [5:0] b_n, icp_n;
        reg [5:0] ctl_n;
        k = 0;
        forever begin
            #(ref_at(k + 0.25) - $realtime);
            if (refs_seen != k + 1)
                $fdisplay(fd, "error %.3f ref rise %0d: %0d rises seen", $realtime, k, refs_seen);
            b_n = $isunknown(b_l) ? 6'd0 : b_l;
            icp_n = $isunknown(icp_l) ? 6'd0 : icp_l;
            ctl_n = {byp_l, pre_l, preh_l, en_l, pen_l, fast_l};
            if ($isunknown(ctl_n)) ctl_n = 6'd0;
            if ({b_n, icp_n, ctl_n} != {B, ICP, BYP, PRE, PREH, EN, PEN, FAST}) begin
                {B, ICP, BYP, PRE, PREH, EN, PEN, FAST} = {b_n, icp_n, ctl_n};
                $fdisplay(fd, "out %.3f %0d %0d %0d %0d %0d %0d %0d %0d", $realtime, B, ICP, EN, FAST, PRE,
                          PREH, PEN, BYP);
            end
            if (k % TICK == 0)
                $fdisplay(fd, "tick %.3f %0d %0d %0d %0d", $realtime, k, divs, moved, u_logic.g);
            $fflush(fd);
            k = k + 1;
        end
    end

    // divout domain outputs
    real t_pd;
    always @(p_l or d_l) begin
        t_pd = clear_of_ref($realtime + TCQ);
        if (t_pd != $realtime + TCQ) moved = moved + 1;
        P <= #(t_pd - $realtime) ($isunknown(p_l) ? 4'd0 : p_l);
        D <= #(t_pd - $realtime) ($isunknown(d_l) ? 9'd0 : d_l);
    end

    // spi master, mode 0, SCLK = REF / 4, every change half a REF period from its rises
    task automatic frame(inout integer c, input [6:0] addr, input [7:0] data);
        reg [15:0] word;
        integer j;
        word = {1'b0, addr, data};
        #(ref_at(c + 0.5) - $realtime);
        csb = 1'b0;
        for (j = 15; j >= 0; j = j - 1) begin
            mosi = word[j];
            #(ref_at(c + 2.5) - $realtime);
            sclk = 1'b1;
            #(ref_at(c + 4.5) - $realtime);
            sclk = 1'b0;
            c = c + 4;
        end
        #(ref_at(c + 2.5) - $realtime);
        csb = 1'b1;
        $fdisplay(fd, "spi %.3f %0d %0d", $realtime, addr, data);
        $fflush(fd);
        c = c + 6;
    endtask

    initial begin : spi
        integer c;
        c = $rtoi($ceil((POR - FIRST) / T_REF)) + SPI_AFTER;
        frame(c, 7'h00, CTRL[7:0]);
        frame(c, 7'h01, N_INT[7:0]);
        frame(c, 7'h02, FRAC[7:0]);
        frame(c, 7'h03, FRAC[15:8]);
        frame(c, 7'h04, FRAC[23:16]);
        frame(c, 7'h09, MU[7:0]);
        frame(c, 7'h0F, 8'h00);
    end

    // the log: state, outputs, counts, the committed word, lock and every DIVOUT rise
    always @(u_logic.st_state) begin
        $fdisplay(fd, "state %.3f %0d", $realtime, u_logic.st_state);
        $fflush(fd);
    end
    always @(u_logic.cnt_gate) $fdisplay(fd, "gate %.3f %0d", $realtime, u_logic.cnt_gate);
    always @(u_logic.cnt_done_t) #1 $fdisplay(fd, "count %.3f %0d", $realtime, u_logic.cnt_value);
    always @(posedge u_logic.go) $fdisplay(fd, "go %.3f", $realtime);
    always @(posedge u_logic.dw_req)
        $fdisplay(fd, "word %.3f %0d %0d %0d %0d %0d %0d %0d", $realtime, u_logic.dw_run, u_logic.dw_lms_run,
                  u_logic.dw_learn, u_logic.dw_g_load, u_logic.dw_n_int, u_logic.dw_frac, u_logic.dw_g);
    always @(u_logic.lock_d) $fdisplay(fd, "lockdet %.3f %0d", $realtime, u_logic.lock_d);
    always @(lock) $fdisplay(fd, "lock %.3f %0d", $realtime, lock);
    always @(VHI or VLO) $fdisplay(fd, "vwin %.3f %0d %0d", $realtime, VHI, VLO);
    always @(negedge DIVOUT) #1 if (u_logic.slip_d === 1'b1) $fdisplay(fd, "slip %.3f", $realtime);
    always @(posedge DIVOUT) begin
        divs = divs + 1;
        $fdisplay(fd, "div %.3f %0d", $realtime, divs);
    end

endmodule
