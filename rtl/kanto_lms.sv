// sign-sign lms of the dtc gain, with the early servo (dr1, dr8; second review, cases 2 and 3)
`timescale 1ps / 1ps

module kanto_lms #(
    parameter int RB = 14
) (
    input  logic          clk_n,       // divout, its fall
    input  logic          rst_n,       // asynchronous assert
    input  logic          lms_run,
    input  logic          learn,
    input  logic          g_load,      // one fall: load the gains
    input  logic [11:0]   g_init,
    input  logic [3:0]    mu,
    input  logic          seg8,
    input  logic          early_s,     // early of two falls before
    input  logic          slip_s,      // the lock detector's slip, same sample
    input  logic [RB-1:0] r_d,         // residue behind the d now on the output
    output logic [11:0]   g,           // gain for the modulator
    output logic [8:0]    d_seg,       // piecewise d from the eight gains
    output logic [7:0]    trim,
    output logic          ran,
    output logic          learn_done,
    output logic [11:0]   g_avg,
    output logic          g_rail,
    output logic          at_rail      // a gain at 0 or 4095 now
);

    localparam int S      = 6;
    localparam int SEGW   = RB - 3;
    localparam int MW     = RB + S;
    localparam int MSW    = SEGW + S;
    localparam int LEARN  = 4096;
    localparam int AVG    = 256;
    localparam int RAIL_N = 256;
    localparam int SEGF   = 11;     // fraction bits of the eight gains' accumulators

    // residue of the sample, two falls behind r_d
    logic [RB-1:0] r_d1, r_s;

    logic [6:0]  cnt;
    logic [6:0]  cnt_next;
    logic        active;
    assign cnt_next = slip_s ? 7'd0 : (cnt >= 7'd64 ? 7'd64 : cnt + 7'd1);
    assign active   = lms_run && !slip_s && cnt_next >= 7'd64;

    // one gain
    logic [MW-1:0]  m;
    logic signed [MW+1:0] dev;
    assign dev = $signed({2'b00, r_s, {S{1'b0}}}) - $signed({2'b00, m});

    // coarse steps after a load: mu * 8, 4 and 2 for 128 updates each, then mu
    logic [8:0] geared;
    logic [1:0] gear;
    logic [6:0] step;
    always_comb begin
        if (geared < 9'd128)      gear = 2'd3;
        else if (geared < 9'd256) gear = 2'd2;
        else if (geared < 9'd384) gear = 2'd1;
        else                      gear = 2'd0;
        step = 7'({3'b000, mu} << gear);
    end

    // eight gains, each by the sign of early and the size of its basis's deviation
    localparam int AW = 12 + SEGF;
    logic [AW-1:0]   accs [8];
    logic [11:0]     gs [8];
    logic [MSW-1:0]  ms [8];
    logic [SEGW:0]   b_s [8];
    logic signed [MSW+1:0] devs [8];
    logic signed [AW+2:0]  acc_next [8];
    logic [2:0]      seg_d;
    logic [SEGW-1:0] b_d;
    assign seg_d = r_d[RB-1 -: 3];
    assign b_d   = r_d[SEGW-1:0];

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            b_s[i] = seg_basis(r_s, i);
            devs[i] = $signed({1'b0, b_s[i], {S{1'b0}}}) - $signed({2'b00, ms[i]});
            // a - s_e * ((dev >>> 6) * mu) << (2 + gear)
            acc_next[i] = $signed({3'b000, accs[i]})
                        - (early_s ? 1 : -1) * ((($signed(devs[i]) >>> S) * $signed({1'b0, mu})) <<< (2 + gear));
            gs[i] = accs[i][AW-1 -: 12];
        end
    end

    function automatic logic [SEGW:0] seg_basis(input logic [RB-1:0] r, input int i);
        logic signed [RB+1:0] x;
        x = $signed({2'b00, r}) - $signed((RB+2)'(i) <<< SEGW);
        if (x < 0)                          return '0;
        else if (x > (1 <<< SEGW))          return (SEGW+1)'(1 << SEGW);
        else                                return x[SEGW:0];
    endfunction

    function automatic logic [11:0] step_gain(input logic [11:0] gi, input logic e, input int sd,
                                              input logic [6:0] u);
        // g -= mu * s_e * sign(dev), saturating at 0 and 4095
        logic signed [13:0] x;
        int sgn;
        sgn = (e ? 1 : -1) * sd;
        x = $signed({2'b00, gi}) - $signed(14'(sgn) * $signed({7'd0, u}));
        if (x < 0)          return 12'd0;
        else if (x > 4095)  return 12'd4095;
        else                return x[11:0];
    endfunction

    function automatic int sign_of(input logic signed [MW+1:0] x);
        return x > 0 ? 1 : (x < 0 ? -1 : 0);
    endfunction

    // d from the eight gains for the residue on the output now: the segments below whole, then a part
    logic [14:0]      base;
    logic [RB+12+3:0] acc_rnd;
    always_comb begin
        base = '0;
        for (int i = 0; i < 7; i++)
            if (3'(i) < seg_d) base = base + 15'(gs[i]);
        acc_rnd = ((RB+16)'(base) << SEGW) + (RB+16)'(gs[seg_d]) * (RB+16)'(b_d) + (RB+16)'(1 << (RB + 2));
    end
    assign d_seg = (acc_rnd >> (RB + 3)) > 511 ? 9'd511 : 9'(acc_rnd >> (RB + 3));

    // learning average and rail
    logic [12:0] updates;
    logic [19:0] g_sum;
    logic [8:0]  rail_cnt;
    always_comb begin
        at_rail = (g == 12'd0) || (g == 12'd4095);
        if (seg8)
            for (int i = 0; i < 8; i++)
                if (gs[i] == 12'd0 || gs[i] == 12'd4095) at_rail = 1'b1;
    end

    logic signed [8:0] trim_next;
    assign trim_next = $signed({trim[7], trim}) + (early_s ? 9'sd1 : -9'sd1);

    always_ff @(negedge clk_n or negedge rst_n) begin
        if (!rst_n) begin
            r_d1 <= '0;
            r_s <= '0;
            cnt <= '0;
            geared <= '0;
            m <= MW'(1) << (RB - 1 + S);
            g <= 12'd2400;
            trim <= '0;
            ran <= 1'b0;
            updates <= '0;
            g_sum <= '0;
            g_avg <= '0;
            learn_done <= 1'b0;
            rail_cnt <= '0;
            g_rail <= 1'b0;
            for (int i = 0; i < 8; i++) begin
                accs[i] <= {12'd2400, {SEGF{1'b0}}};
                ms[i] <= MSW'(1) << (SEGW - 1 + S);
            end
        end else begin
            r_d1 <= r_d;
            r_s <= r_d1;
            cnt <= lms_run ? cnt_next : 7'd0;
            if (g_load) begin
                g <= g_init;
                m <= MW'(1) << (RB - 1 + S);
                cnt <= '0;
                geared <= '0;
                ran <= 1'b0;
                updates <= '0;
                g_sum <= '0;
                learn_done <= 1'b0;
                rail_cnt <= '0;
                g_rail <= 1'b0;
                for (int i = 0; i < 8; i++) begin
                    accs[i] <= {g_init, {SEGF{1'b0}}};
                    ms[i] <= MSW'(1) << (SEGW - 1 + S);
                end
            end else if (active) begin
                ran <= 1'b1;
                if (trim_next > 127)       trim <= 8'sd127;
                else if (trim_next < -127) trim <= -8'sd127;
                else                       trim <= trim_next[7:0];
                m <= MW'($signed({2'b00, m}) + (dev >>> S));
                g <= step_gain(g, early_s, sign_of(dev), step);
                if (geared != 9'd384) geared <= geared + 9'd1;
                for (int i = 0; i < 8; i++) begin
                    ms[i] <= MSW'($signed({2'b00, ms[i]}) + (devs[i] >>> S));
                    if (acc_next[i] < 0)                                   accs[i] <= '0;
                    else if (acc_next[i] > $signed((AW+3)'(4095) <<< SEGF)) accs[i] <= AW'(4095) << SEGF;
                    else                                                   accs[i] <= acc_next[i][AW-1:0];
                end
                if (learn && !learn_done) begin
                    updates <= updates + 13'd1;
                    if (updates >= 13'(LEARN - AVG))
                        g_sum <= g_sum + 20'(g);
                    if (updates == 13'(LEARN - 1)) begin
                        learn_done <= 1'b1;
                        g_avg <= 12'((g_sum + 20'(g) + 20'd128) >> 8);
                    end
                end
                if (at_rail) begin
                    if (rail_cnt == 9'(RAIL_N - 1)) g_rail <= 1'b1;
                    else rail_cnt <= rail_cnt + 9'd1;
                end else begin
                    rail_cnt <= '0;
                end
            end
        end
    end

endmodule
