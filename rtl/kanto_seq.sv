`timescale 1ps / 1ps

module kanto_seq #(
    parameter int BIAS_CYCLES  = 512,               // 10.24 us of fast bias
    parameter int COUNT_SEARCH = 256,
    parameter int SETTLE       = 16,
    parameter int COUNT_KCAL   = 2048,
    parameter int SETTLE_KCAL  = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cfg_en,
    input  logic        cfg_byp,
    input  logic        cfg_auto,
    input  logic        cfg_lms_en,
    input  logic        cfg_preset_en,
    input  logic        cfg_seg8,
    input  logic [4:0]  cfg_n_int,
    input  logic [23:0] cfg_frac,
    input  logic [5:0]  cfg_band,
    input  logic [5:0]  cfg_icp,
    input  logic [11:0] cfg_dtcg,
    input  logic [3:0]  cfg_mu,
    input  logic        go,
    input  logic        band_written,
    input  logic        lol_clear,
    input  logic        vhi,
    input  logic        vlo,
    input  logic        lock,
    input  logic        slip,
    input  logic        learn_done,
    input  logic        g_rail,
    input  logic [11:0] g_now,
    input  logic [11:0] g_avg,
    output logic        cnt_gate,
    input  logic        cnt_done_t,
    input  logic [15:0] cnt_value,
    output logic        dw_req,
    input  logic        dw_ack,
    output logic        dw_run,
    output logic        dw_lms_run,
    output logic        dw_learn,
    output logic        dw_g_load,
    output logic        dw_seg8,
    output logic [4:0]  dw_n_int,
    output logic [23:0] dw_frac,
    output logic [11:0] dw_g,
    output logic [3:0]  dw_mu,
    output logic [5:0]  b,
    output logic [5:0]  icp,
    output logic        en,
    output logic        fast,
    output logic        pre,
    output logic        preh,
    output logic        pen,
    output logic        byp,
    output logic        st_lol,
    output logic        st_calfail,
    output logic        st_timeout,
    output logic [2:0]  st_state
);

    localparam int TRACK_TIMEOUT = 2048;
    localparam int VWIN_HOLD     = 64;
    localparam int VWIN_SPAN     = 1024;
    localparam logic [23:0] LEARN_FRAC = 24'h6A09E6;
    // 8690 at 2048 cycles (model/kcal.py's K_FIXED), scaled with a shortened count
    localparam int K_FIXED       = (8690 * COUNT_KCAL + 1024) / 2048;
    // g_now and g_avg are copies the top refreshes every 64 divout falls
    localparam int G_WAIT        = 160;
    localparam int POST_WAIT     = 8;

    localparam logic [2:0] S_OFF = 3'd0, S_BIAS = 3'd1, S_SEARCH = 3'd2, S_KCAL = 3'd3,
                           S_TRACK = 3'd4, S_LOCKED = 3'd5, S_LEARN = 3'd6, S_FAIL = 3'd7;

    localparam logic [4:0] PH_IDLE = 5'd0, PH_WORD = 5'd1, PH_MD = 5'd2, PH_BIASW = 5'd3,
                           PH_RECAL = 5'd4, PH_ESEARCH = 5'd5, PH_SAR0 = 5'd6, PH_SETTLE = 5'd7,
                           PH_GATE = 5'd8, PH_CWAIT = 5'd9, PH_SAR = 5'd10, PH_PICK = 5'd11,
                           PH_KCAL = 5'd12, PH_KCODE = 5'd13, PH_ETRACK = 5'd14, PH_TGW = 5'd15,
                           PH_TCALC = 5'd16, PH_TSEND = 5'd17, PH_TDONE = 5'd18, PH_EOFF = 5'd19,
                           PH_OFF2 = 5'd20, PH_EFAIL = 5'd21, PH_SMALL = 5'd22, PH_SGW = 5'd23,
                           PH_SCALC = 5'd24, PH_SSEND = 5'd25;

    localparam logic [1:0] R_AUTO = 2'd0, R_BIAS = 2'd1, R_GO = 2'd2;
    localparam logic [1:0] MD_KCAL = 2'd0, MD_G = 2'd1, MD_DTCG = 2'd2;

    logic [2:0]  st;
    logic [4:0]  ph, ret;
    logic [11:0] tmr;
    logic [5:0]  band, icp_r;
    logic        byp_r;

    // word into the divout domain: run, lms_run, learn, g_load, seg8, n (29), g, mu
    logic [49:0] word;
    logic        busy, req_pend;
    assign {dw_run, dw_lms_run, dw_learn, dw_g_load, dw_seg8, dw_n_int, dw_frac, dw_g, dw_mu} = word;

    logic [28:0] n_tgt, n_g, n_run, n_new;
    logic        learning, held, g_valid, g_from_avg;
    logic        was_locked;             // locked since this acquisition began: a slip is then a loss of lock
    logic        go_pend, bw_pend;
    logic [1:0]  r_from;
    logic        r_bw, r_bypch;

    // search and kcal
    logic [2:0]  sbit;
    logic [1:0]  sstep;                          // 0 binary, 1 upper candidate, 2 lower candidate
    logic [15:0] cnt_r, cnt_a, c0;
    logic        kstep, done_seen;

    // window flags and timeout
    logic [5:0]  hi_cnt, lo_cnt;
    logic [9:0]  win_cnt;
    logic        win_on, win_hi;
    logic [10:0] to_cnt;

    // shared multiply-divide: q = min((a * m + den / 2) / den, 4095)
    logic        md_start, md_done;
    logic [1:0]  md_sel;
    logic [1:0]  md_ph;
    logic [3:0]  md_i;
    logic [13:0] md_a;
    logic [42:0] md_ms, md_acc;
    logic [28:0] md_den;
    logic [39:0] md_dsh;
    logic [11:0] md_q;

    assign n_new = {cfg_n_int, cfg_frac};
    assign n_run = learning ? {n_tgt[28:24], LEARN_FRAC} : n_tgt;

    function automatic logic near_int(input logic [23:0] f);
        return f != 24'd0 && (f < 24'h080000 || f > 24'hF80000);
    endfunction

    // at an integer ratio the residue is zero at every fall: d is 0 whatever g, so g is held
    function automatic logic on_int(input logic [23:0] f);
        return f == 24'd0;
    endfunction

    // |n_new - n_tgt| * 100 > n_tgt
    logic [28:0] dn;
    logic [35:0] dn100;
    logic        big_move;
    assign dn       = n_new > n_tgt ? n_new - n_tgt : n_tgt - n_new;
    assign dn100    = {dn, 6'd0} + {1'b0, dn, 5'd0} + {4'd0, dn, 2'd0};
    assign big_move = dn100 > {7'd0, n_tgt};

    logic near_new;
    assign near_new = cfg_lms_en && near_int(cfg_frac);

    // |count - target|, for the nearer of two candidates
    function automatic logic [15:0] gap(input logic [15:0] c, input logic [15:0] t);
        return c > t ? c - t : t - c;
    endfunction

    logic [15:0] c_len;
    assign c_len = (sstep != 2'd0 || st == S_KCAL) ? 16'(COUNT_KCAL) : 16'(COUNT_SEARCH);

    always_ff @(posedge clk) begin : fsm
        logic       keep, ev_hi, ev_lo, fl, uncured, can;
        logic [5:0] c;
        logic signed [16:0] dc;
        logic signed [20:0] den;
        if (!rst_n) begin
            st <= S_OFF;
            ph <= PH_IDLE;
            ret <= PH_IDLE;
            tmr <= '0;
            band <= '0;
            icp_r <= '0;
            byp_r <= 1'b0;
            en <= 1'b0;
            fast <= 1'b0;
            pre <= 1'b1;
            preh <= 1'b0;
            pen <= 1'b0;
            word <= '0;
            busy <= 1'b0;
            req_pend <= 1'b0;
            dw_req <= 1'b0;
            n_tgt <= '0;
            n_g <= '0;
            learning <= 1'b0;
            held <= 1'b0;
            was_locked <= 1'b0;
            g_valid <= 1'b0;
            g_from_avg <= 1'b0;
            go_pend <= 1'b0;
            bw_pend <= 1'b0;
            r_from <= R_AUTO;
            r_bw <= 1'b0;
            r_bypch <= 1'b0;
            sbit <= '0;
            sstep <= '0;
            cnt_r <= '0;
            cnt_a <= '0;
            c0 <= '0;
            kstep <= 1'b0;
            done_seen <= 1'b0;
            cnt_gate <= 1'b0;
            hi_cnt <= '0;
            lo_cnt <= '0;
            win_cnt <= '0;
            win_on <= 1'b0;
            win_hi <= 1'b0;
            to_cnt <= '0;
            md_start <= 1'b0;
            md_sel <= MD_KCAL;
            st_lol <= 1'b0;
            st_calfail <= 1'b0;
            st_timeout <= 1'b0;
        end else begin
            md_start <= 1'b0;
            dw_req <= req_pend;
            req_pend <= 1'b0;
            if (dw_ack) busy <= 1'b0;
            if (lol_clear) begin
                st_lol <= 1'b0;
                st_timeout <= 1'b0;
            end

            if (go_pend && !busy && ph != PH_GATE && ph != PH_CWAIT) begin
                go_pend <= 1'b0;
                bw_pend <= 1'b0;
                if (!cfg_en) begin
                    if (st != S_OFF) ph <= PH_EOFF;
                end else if (st == S_OFF) begin
                    st <= S_BIAS;
                    ph <= PH_BIASW;
                    tmr <= 12'(BIAS_CYCLES - 1);
                    en <= 1'b1;
                    fast <= 1'b1;
                    pre <= 1'b1;
                    preh <= 1'b0;
                    pen <= 1'b0;
                    byp_r <= cfg_byp;
                    band <= cfg_band;
                    icp_r <= cfg_icp;
                    n_tgt <= n_new;
                    g_valid <= 1'b0;
                    g_from_avg <= 1'b0;
                    held <= 1'b0;
                    learning <= 1'b0;
                    st_calfail <= 1'b0;
                end else if (st == S_BIAS) begin
                    n_tgt <= n_new;
                    byp_r <= cfg_byp;
                end else if ((st == S_TRACK || st == S_LOCKED) && cfg_byp == byp_r && !bw_pend
                             && !big_move && !(near_new && !g_valid && !cfg_preset_en)) begin
                    // small move: same band, new word, g rescaled
                    n_tgt <= n_new;
                    held <= near_new || (cfg_lms_en && on_int(cfg_frac));
                    if (cfg_preset_en) icp_r <= cfg_icp;
                    ph <= PH_SMALL;
                end else begin
                    n_tgt <= n_new;
                    r_from <= R_GO;
                    r_bw <= bw_pend;
                    r_bypch <= cfg_byp != byp_r;
                    ph <= PH_RECAL;
                end
            end else begin
                case (ph)
                    PH_WORD: if (!busy) ph <= ret;

                    PH_MD: if (md_done) ph <= ret;

                    PH_BIASW:
                        if (tmr == 12'd0) begin
                            fast <= 1'b0;
                            r_from <= R_BIAS;
                            ph <= PH_RECAL;
                        end else tmr <= tmr - 12'd1;

                    PH_RECAL: begin
                        byp_r <= cfg_byp;
                        st_calfail <= 1'b0;
                        if (cfg_preset_en && (r_from == R_BIAS || (r_from == R_GO && r_bw && !r_bypch))) begin
                            band <= cfg_band;
                            icp_r <= cfg_icp;
                            learning <= 1'b0;
                            held <= cfg_lms_en && (near_int(n_tgt[23:0]) || on_int(n_tgt[23:0]));
                            ph <= PH_ETRACK;
                        end else begin
                            // an automatic re-search keeps a gain learnt for this target
                            learning <= cfg_lms_en && near_int(n_tgt[23:0]) && !cfg_preset_en
                                        && !(r_from == R_AUTO && held && g_valid);
                            held <= cfg_lms_en && (on_int(n_tgt[23:0]) || (near_int(n_tgt[23:0])
                                    && (cfg_preset_en || (r_from == R_AUTO && held && g_valid))));
                            ph <= PH_ESEARCH;
                        end
                    end

                    PH_ESEARCH: begin
                        st <= S_SEARCH;
                        pre <= 1'b1;
                        preh <= 1'b0;
                        pen <= 1'b0;
                        word <= {1'b0, 1'b0, 1'b0, 1'b0, cfg_seg8, n_run, word[15:4], cfg_mu};
                        req_pend <= 1'b1;
                        busy <= 1'b1;
                        ret <= PH_SAR0;
                        ph <= PH_WORD;
                    end

                    PH_SAR0: begin
                        sbit <= 3'd5;
                        sstep <= 2'd0;
                        band <= 6'd32;
                        tmr <= 12'(SETTLE - 1);
                        ph <= PH_SETTLE;
                    end

                    PH_SETTLE:
                        if (tmr == 12'd0) begin
                            cnt_gate <= 1'b1;
                            tmr <= 12'(c_len - 16'd1);
                            done_seen <= cnt_done_t;
                            ph <= PH_GATE;
                        end else tmr <= tmr - 12'd1;

                    PH_GATE:
                        if (tmr == 12'd0) begin
                            cnt_gate <= 1'b0;
                            ph <= PH_CWAIT;
                        end else tmr <= tmr - 12'd1;

                    PH_CWAIT:
                        if (cnt_done_t != done_seen) begin
                            done_seen <= cnt_done_t;
                            cnt_r <= cnt_value;
                            ph <= st == S_KCAL ? PH_KCAL : (sstep == 2'd0 ? PH_SAR : PH_PICK);
                        end

                    // binary search: a count above target is a ring too fast, so the slower code stays
                    PH_SAR: begin
                        keep = cnt_r > 16'(COUNT_SEARCH);
                        c = keep ? band : band & ~(6'd1 << sbit);
                        if (sbit != 3'd0) begin
                            band <= c | (6'd1 << (sbit - 3'd1));
                            sbit <= sbit - 3'd1;
                            tmr <= 12'(SETTLE - 1);
                            ph <= PH_SETTLE;
                        end else begin
                            // the two bands around the target, compared on long counts
                            band <= c == 6'd63 ? c : c + 6'd1;
                            sstep <= c == 6'd63 ? 2'd2 : 2'd1;
                            tmr <= 12'(SETTLE_KCAL - 1);
                            ph <= PH_SETTLE;
                        end
                    end

                    PH_PICK:
                        if (sstep == 2'd1) begin
                            cnt_a <= cnt_r;
                            band <= band - 6'd1;
                            sstep <= 2'd2;
                            tmr <= 12'(SETTLE_KCAL - 1);
                            ph <= PH_SETTLE;
                        end else begin
                            // a tie keeps the searched band
                            if (band != 6'd63 && gap(cnt_a, 16'(COUNT_KCAL)) < gap(cnt_r, 16'(COUNT_KCAL))) begin
                                band <= band + 6'd1;
                                c0 <= cnt_a;
                            end else begin
                                c0 <= cnt_r;
                            end
                            sstep <= 2'd0;
                            if (cfg_preset_en) begin
                                icp_r <= cfg_icp;
                                ph <= PH_ETRACK;
                            end else begin
                                st <= S_KCAL;
                                preh <= 1'b1;
                                tmr <= 12'(SETTLE_KCAL - 1);
                                ph <= PH_SETTLE;
                            end
                        end

                    // pump code from the counts at vref and vrefh, as model/kcal.py: the divisor is
                    // 16 dc - 6 (count_kcal - c0), the count difference at the loop's own vctrl
                    PH_KCAL: begin
                        preh <= 1'b0;
                        dc = $signed({1'b0, cnt_r}) - $signed({1'b0, c0});
                        den = (dc <<< 4) - 6 * ($signed(17'(COUNT_KCAL)) - $signed({1'b0, c0}));
                        if (dc <= 17'sd0 || den <= 21'sd0) begin
                            icp_r <= 6'd63;
                            ph <= PH_ETRACK;
                        end else begin
                            c0 <= den[15:0];
                            md_sel <= MD_KCAL;
                            md_start <= 1'b1;
                            ret <= PH_KCODE;
                            ph <= PH_MD;
                        end
                    end

                    PH_KCODE: begin
                        icp_r <= md_q == 12'd0 ? 6'd0 : (md_q > 12'd64 ? 6'd63 : 6'(md_q - 12'd1));
                        ph <= PH_ETRACK;
                    end

                    PH_ETRACK: begin
                        st <= learning ? S_LEARN : S_TRACK;
                        if (word[49]) begin
                            // a new start of the lock detector; the lms held before its gain is read
                            word[49:46] <= 4'b0000;
                            req_pend <= 1'b1;
                            busy <= 1'b1;
                            tmr <= g_valid ? 12'(G_WAIT) : 12'd0;
                            ret <= PH_TGW;
                            ph <= PH_WORD;
                        end else ph <= PH_TCALC;
                    end

                    PH_TGW:
                        if (tmr == 12'd0) ph <= PH_TCALC;
                        else tmr <= tmr - 12'd1;

                    PH_TCALC: begin
                        md_sel <= g_valid ? MD_G : MD_DTCG;
                        md_start <= 1'b1;
                        ret <= PH_TSEND;
                        ph <= PH_MD;
                    end

                    PH_TSEND: begin
                        word <= {1'b1, cfg_lms_en && !held, learning, 1'b1, cfg_seg8, n_run, md_q, cfg_mu};
                        req_pend <= 1'b1;
                        busy <= 1'b1;
                        pre <= 1'b0;
                        preh <= 1'b0;
                        pen <= 1'b1;
                        n_g <= n_run;
                        g_from_avg <= 1'b0;
                        ret <= PH_TDONE;
                        ph <= PH_WORD;
                    end

                    PH_TDONE: begin
                        was_locked <= 1'b0;
                        tmr <= 12'(POST_WAIT);
                        to_cnt <= '0;
                        hi_cnt <= '0;
                        lo_cnt <= '0;
                        win_on <= 1'b0;
                        ph <= PH_IDLE;
                    end

                    // off: the word first, while the ring still clocks the divout domain
                    PH_EOFF: begin
                        st <= S_OFF;
                        pen <= 1'b0;
                        pre <= 1'b1;
                        preh <= 1'b0;
                        word[49:46] <= 4'b0000;
                        req_pend <= 1'b1;
                        busy <= 1'b1;
                        ret <= PH_OFF2;
                        ph <= PH_WORD;
                    end

                    PH_OFF2: begin
                        en <= 1'b0;
                        fast <= 1'b0;
                        byp_r <= 1'b0;
                        band <= '0;
                        icp_r <= '0;
                        g_valid <= 1'b0;
                        g_from_avg <= 1'b0;
                        held <= 1'b0;
                        learning <= 1'b0;
                        st_calfail <= 1'b0;
                        ph <= PH_IDLE;
                    end

                    PH_EFAIL: begin
                        st <= S_FAIL;
                        st_calfail <= 1'b1;
                        g_valid <= 1'b0;
                        word[48:46] <= 3'b000;
                        req_pend <= 1'b1;
                        busy <= 1'b1;
                        ret <= PH_IDLE;
                        ph <= PH_WORD;
                    end

                    PH_SMALL:
                        if (g_valid) begin
                            if (word[48]) begin
                                word[48:46] <= 3'b000;
                                req_pend <= 1'b1;
                                busy <= 1'b1;
                                ret <= PH_SGW;
                                ph <= PH_WORD;
                            end else ph <= PH_SGW;
                            tmr <= 12'(G_WAIT);
                        end else ph <= PH_SCALC;

                    PH_SGW:
                        if (tmr == 12'd0) ph <= PH_SCALC;
                        else tmr <= tmr - 12'd1;

                    PH_SCALC: begin
                        md_sel <= g_valid ? MD_G : MD_DTCG;
                        md_start <= 1'b1;
                        ret <= PH_SSEND;
                        ph <= PH_MD;
                    end

                    PH_SSEND: begin
                        word <= {1'b1, cfg_lms_en && !held, 1'b0, 1'b1, cfg_seg8, n_tgt, md_q, cfg_mu};
                        req_pend <= 1'b1;
                        busy <= 1'b1;
                        n_g <= n_tgt;
                        ret <= PH_TDONE;
                        ph <= PH_WORD;
                    end

                    default: begin
                        // idle: watch the loop
                        if (tmr != 12'd0) tmr <= tmr - 12'd1;
                        else if (st == S_TRACK || st == S_LOCKED || st == S_LEARN) begin
                            ev_hi = vhi && hi_cnt == 6'(VWIN_HOLD - 1);
                            ev_lo = vlo && lo_cnt == 6'(VWIN_HOLD - 1);
                            hi_cnt <= vhi ? hi_cnt + 6'd1 : 6'd0;
                            lo_cnt <= vlo ? lo_cnt + 6'd1 : 6'd0;
                            if (win_on) begin
                                win_cnt <= win_cnt + 10'd1;
                                if (win_cnt == 10'(VWIN_SPAN - 1)) win_on <= 1'b0;
                            end
                            if (st == S_TRACK || (st == S_LEARN && !lock)) to_cnt <= to_cnt + 11'd1;
                            else to_cnt <= '0;

                            if (g_rail) ph <= PH_EFAIL;
                            else if (st == S_LEARN && learn_done) begin
                                g_valid <= 1'b1;
                                g_from_avg <= 1'b1;
                                n_g <= n_run;
                                learning <= 1'b0;
                                held <= 1'b1;
                                ph <= PH_ESEARCH;
                            end else if ((st == S_LOCKED || (st == S_TRACK && was_locked)) && slip) begin
                                st_lol <= 1'b1;
                                to_cnt <= '0;
                                if (cfg_auto) begin
                                    r_from <= R_AUTO;
                                    ph <= PH_RECAL;
                                end else st <= S_TRACK;
                            end else if (st == S_LOCKED && !lock) begin
                                st <= S_TRACK;
                                to_cnt <= '0;
                            end else if (st == S_TRACK && lock) begin
                                st <= S_LOCKED;
                                was_locked <= 1'b1;
                                if (word[48]) g_valid <= 1'b1;
                            end else if (st != S_LOCKED && to_cnt == 11'(TRACK_TIMEOUT - 1)) begin
                                st_timeout <= 1'b1;
                                st_lol <= 1'b1;
                                to_cnt <= '0;
                                if (cfg_auto) begin
                                    r_from <= R_AUTO;
                                    ph <= PH_RECAL;
                                end
                            end else if (ev_hi || ev_lo) begin
                                // vhi: vctrl high, the ring too slow here, so the faster band below
                                fl = ev_hi;
                                uncured = win_on && win_hi == fl;
                                can = fl ? band != 6'd0 : band != 6'd63;
                                hi_cnt <= '0;
                                lo_cnt <= '0;
                                if (uncured || !can) st_lol <= 1'b1;
                                if ((uncured || !can) && cfg_auto) begin
                                    r_from <= R_AUTO;
                                    ph <= PH_RECAL;
                                end else if (can) begin
                                    band <= fl ? band - 6'd1 : band + 6'd1;
                                    was_locked <= 1'b0;
                                    win_on <= 1'b1;
                                    win_cnt <= '0;
                                    win_hi <= fl;
                                    if (st == S_LOCKED) begin
                                        st <= S_TRACK;
                                        to_cnt <= '0;
                                    end
                                end
                            end
                        end
                    end
                endcase
            end

            if (go) begin
                go_pend <= 1'b1;
                bw_pend <= bw_pend || band_written;
            end
        end
    end

    always_ff @(posedge clk) begin : muldiv
        if (!rst_n) begin
            md_ph <= 2'd0;
            md_i <= '0;
            md_a <= '0;
            md_ms <= '0;
            md_acc <= '0;
            md_den <= '0;
            md_dsh <= '0;
            md_q <= '0;
            md_done <= 1'b0;
        end else begin
            md_done <= 1'b0;
            if (md_start) begin
                md_ph <= 2'd1;
                md_i <= 4'd13;
                md_acc <= '0;
                md_den <= n_run;
                case (md_sel)
                    MD_KCAL: begin
                        md_a <= 14'(K_FIXED);
                        md_ms <= 43'd1;
                        md_den <= {13'd0, c0};
                    end
                    MD_G: begin
                        md_a <= {2'd0, g_from_avg ? g_avg : g_now};
                        md_ms <= {14'd0, n_g};
                    end
                    default: begin
                        md_a <= {2'd0, cfg_dtcg};
                        md_ms <= 43'd1 << 28;
                    end
                endcase
            end else case (md_ph)
                2'd1: begin
                    // multiply, one bit a cycle
                    if (md_a[0]) md_acc <= md_acc + md_ms;
                    md_a <= md_a >> 1;
                    md_ms <= md_ms << 1;
                    if (md_i == 4'd0) md_ph <= 2'd2;
                    else md_i <= md_i - 4'd1;
                end
                2'd2: begin
                    // round, then saturate or divide
                    if (md_acc + {15'd0, md_den[28:1]} >= {2'd0, md_den, 12'd0}) begin
                        md_q <= 12'd4095;
                        md_done <= 1'b1;
                        md_ph <= 2'd0;
                    end else begin
                        md_acc <= md_acc + {15'd0, md_den[28:1]};
                        md_dsh <= {md_den, 11'd0};
                        md_q <= '0;
                        md_i <= 4'd11;
                        md_ph <= 2'd3;
                    end
                end
                2'd3: begin
                    // restoring division, one bit a cycle
                    if (md_acc >= {3'd0, md_dsh}) begin
                        md_acc <= md_acc - {3'd0, md_dsh};
                        md_q[md_i] <= 1'b1;
                    end
                    md_dsh <= md_dsh >> 1;
                    if (md_i == 4'd0) begin
                        md_done <= 1'b1;
                        md_ph <= 2'd0;
                    end else md_i <= md_i - 4'd1;
                end
                default: ;
            endcase
        end
    end

    assign b          = band;
    assign icp        = icp_r;
    assign byp        = byp_r;
    assign st_state   = st;

endmodule
