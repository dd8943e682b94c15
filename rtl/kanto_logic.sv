`timescale 1ps / 1ps

// two flops of the receiving clock; rst_n asserts asynchronously
module kanto_sync #(
    parameter int  W   = 1,
    parameter bit  NEG = 1'b0          // 1: the receiving domain runs on the clock's fall
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
    logic [W-1:0] m;
    if (NEG) begin : g_neg
        always_ff @(negedge clk or negedge rst_n)
            if (!rst_n) {q, m} <= '0;
            else        {q, m} <= {m, d};
    end else begin : g_pos
        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) {q, m} <= '0;
            else        {q, m} <= {m, d};
    end
endmodule

module kanto_logic (
    input  logic       RST_N,
    input  logic       REF,
    input  logic       DIVOUT,
    input  logic       EARLY,
    input  logic       LOCKWIN,
    input  logic       VHI,
    input  logic       VLO,
    input  logic       SCLK,
    input  logic       CSB,
    input  logic       MOSI,
    output logic       MISO,
    output logic [3:0] P,
    output logic [8:0] D,
    output logic [5:0] B,
    output logic [5:0] ICP,
    output logic       BYP,
    output logic       PRE,
    output logic       PREH,
    output logic       EN,
    output logic       PEN,
    output logic       FAST,
    output logic [7:0] ETRIM,
    output logic       LOCK
);

    localparam int RB = 14;

    // resets: asynchronous assert, release synchronised to each domain
    logic rst_n, rst_n_d;
    kanto_sync #(.W(1)) u_rst_r (.clk(REF), .rst_n(RST_N), .d(1'b1), .q(rst_n));
    kanto_sync #(.W(1), .NEG(1'b1)) u_rst_d (.clk(DIVOUT), .rst_n(RST_N), .d(1'b1), .q(rst_n_d));

    // registers
    logic cfg_en, cfg_byp, cfg_auto, cfg_lms_en, cfg_preset_en, cfg_seg8;
    logic [4:0]  cfg_n_int;
    logic [23:0] cfg_frac;
    logic [5:0]  cfg_band, cfg_icp;
    logic [11:0] cfg_dtcg;
    logic [3:0]  cfg_mu;
    logic go, band_written, lol_clear;
    logic st_lol, st_calfail, st_timeout;
    logic [2:0]  st_state;
    logic [11:0] st_g;
    logic [7:0]  st_etrim;
    logic        lock_r;

    kanto_regs u_regs (
        .clk(REF), .rst_n(rst_n), .sclk(SCLK), .csb(CSB), .mosi(MOSI), .miso(MISO),
        .cfg_en(cfg_en), .cfg_byp(cfg_byp), .cfg_auto(cfg_auto), .cfg_lms_en(cfg_lms_en),
        .cfg_preset_en(cfg_preset_en), .cfg_seg8(cfg_seg8), .cfg_n_int(cfg_n_int),
        .cfg_frac(cfg_frac), .cfg_band(cfg_band), .cfg_icp(cfg_icp), .cfg_dtcg(cfg_dtcg),
        .cfg_mu(cfg_mu), .go(go), .band_written(band_written), .lol_clear(lol_clear),
        .st_lock(LOCK), .st_lol(st_lol), .st_calfail(st_calfail), .st_timeout(st_timeout),
        .st_state(st_state), .st_band(B), .st_icp(ICP), .st_g(st_g), .st_etrim(st_etrim)
    );

    // sequencer
    logic vhi_s, vlo_s, slip_r, learn_done_r, g_rail_r;
    logic [11:0] g_now_r, g_avg_r;
    logic cnt_gate, cnt_done_r;
    logic [15:0] cnt_value;
    logic dw_req, dw_ack;
    logic dw_run, dw_lms_run, dw_learn, dw_g_load, dw_seg8;
    logic [4:0]  dw_n_int;
    logic [23:0] dw_frac;
    logic [11:0] dw_g;
    logic [3:0]  dw_mu;

    kanto_sync #(.W(2)) u_vwin (.clk(REF), .rst_n(rst_n), .d({VHI, VLO}), .q({vhi_s, vlo_s}));

    kanto_seq u_seq (
        .clk(REF), .rst_n(rst_n),
        .cfg_en(cfg_en), .cfg_byp(cfg_byp), .cfg_auto(cfg_auto), .cfg_lms_en(cfg_lms_en),
        .cfg_preset_en(cfg_preset_en), .cfg_seg8(cfg_seg8), .cfg_n_int(cfg_n_int),
        .cfg_frac(cfg_frac), .cfg_band(cfg_band), .cfg_icp(cfg_icp), .cfg_dtcg(cfg_dtcg),
        .cfg_mu(cfg_mu), .go(go), .band_written(band_written), .lol_clear(lol_clear),
        .vhi(vhi_s), .vlo(vlo_s), .lock(lock_r), .slip(slip_r),
        .learn_done(learn_done_r), .g_rail(g_rail_r), .g_now(g_now_r), .g_avg(g_avg_r),
        .cnt_gate(cnt_gate), .cnt_done_t(cnt_done_r), .cnt_value(cnt_value),
        .dw_req(dw_req), .dw_ack(dw_ack), .dw_run(dw_run), .dw_lms_run(dw_lms_run),
        .dw_learn(dw_learn), .dw_g_load(dw_g_load), .dw_seg8(dw_seg8), .dw_n_int(dw_n_int),
        .dw_frac(dw_frac), .dw_g(dw_g), .dw_mu(dw_mu),
        .b(B), .icp(ICP), .en(EN), .fast(FAST), .pre(PRE), .preh(PREH), .pen(PEN), .byp(BYP),
        .st_lol(st_lol), .st_calfail(st_calfail), .st_timeout(st_timeout), .st_state(st_state)
    );

    // ref rises, gray counted for the divout domain
    logic [2:0] ref_bin, ref_gray;
    always_ff @(posedge REF or negedge rst_n)
        if (!rst_n) begin
            ref_bin <= '0;
            ref_gray <= '0;
        end else begin
            ref_bin <= ref_bin + 3'd1;
            ref_gray <= (ref_bin + 3'd1) ^ ((ref_bin + 3'd1) >> 1);
        end

    // the committed word: one request toggle, one acknowledge toggle
    logic req_t, ack_t_d, ack_t_r, ack_t_r1;
    always_ff @(posedge REF or negedge rst_n)
        if (!rst_n) begin
            req_t <= 1'b0;
            ack_t_r1 <= 1'b0;
        end else begin
            if (dw_req) req_t <= ~req_t;
            ack_t_r1 <= ack_t_r;
        end
    assign dw_ack = ack_t_r ^ ack_t_r1;
    kanto_sync #(.W(1)) u_ack (.clk(REF), .rst_n(rst_n), .d(ack_t_d), .q(ack_t_r));

    logic req_t_d, req_t_d1;
    logic w_run, w_lms_run, w_learn, w_seg8, g_load;
    logic [4:0]  w_n_int;
    logic [23:0] w_frac;
    logic [11:0] w_g;
    logic [3:0]  w_mu;
    kanto_sync #(.W(1), .NEG(1'b1)) u_req (.clk(DIVOUT), .rst_n(rst_n_d), .d(req_t), .q(req_t_d));
    always_ff @(negedge DIVOUT or negedge rst_n_d)
        if (!rst_n_d) begin
            req_t_d1 <= 1'b0;
            ack_t_d <= 1'b0;
            {w_run, w_lms_run, w_learn, w_seg8, g_load} <= '0;
            w_n_int <= 5'd18;
            w_frac <= '0;
            w_g <= 12'd2400;
            w_mu <= 4'd1;
        end else begin
            req_t_d1 <= req_t_d;
            g_load <= 1'b0;
            if (req_t_d ^ req_t_d1) begin
                // the request toggle has passed two flops: the word has been still since
                {w_run, w_lms_run, w_learn, w_seg8} <= {dw_run, dw_lms_run, dw_learn, dw_seg8};
                w_n_int <= dw_n_int;
                w_frac <= dw_frac;
                w_g <= dw_g;
                w_mu <= dw_mu;
                g_load <= dw_g_load;
                ack_t_d <= ~ack_t_d;
            end
        end

    // divout domain: synchronised inputs
    logic [2:0] ref_gray_d;
    logic early_s, lockwin_s, en_d;
    kanto_sync #(.W(3), .NEG(1'b1)) u_refc (.clk(DIVOUT), .rst_n(rst_n_d), .d(ref_gray), .q(ref_gray_d));
    kanto_sync #(.W(3), .NEG(1'b1)) u_pfd (.clk(DIVOUT), .rst_n(rst_n_d), .d({EARLY, LOCKWIN, EN}),
                                           .q({early_s, lockwin_s, en_d}));

    // modulator: runs while the analog is enabled, so that a count averages n
    logic [3:0]    dsm_p;
    logic [8:0]    dsm_d, d_seg;
    logic [RB-1:0] r_d;
    logic [11:0]   g;
    logic          dsm_live;
    kanto_dsm #(.P_AHEAD(1'b1), .RB(RB)) u_dsm (
        .clk(DIVOUT), .rst_n(rst_n_d && en_d), .N_INT(w_n_int), .FRAC(w_frac), .G(g),
        .P(dsm_p), .D(dsm_d), .R_D(r_d)
    );
    // kanto_dsm resets synchronously: its outputs are known only after its first fall in reset
    always_ff @(negedge DIVOUT or negedge rst_n_d)
        if (!rst_n_d) dsm_live <= 1'b0;
        else          dsm_live <= 1'b1;

    // lock detector and lms
    logic lock_d, slip_d, lms_ran;
    logic [2:0] slip_cnt_g;
    logic [7:0] trim;
    logic ran, learn_done, g_rail, at_rail;
    logic [11:0] g_avg;

    // kanto_lockdet resets synchronously too: its outputs count only once the domain has run
    logic lock_q, slip_q;
    logic [2:0] slip_cnt_q;
    kanto_lockdet u_lockdet (
        .clk_n(DIVOUT), .rst_n(rst_n_d), .run(w_run), .lms_ran(lms_ran),
        .ref_cnt_g(ref_gray_d), .early(early_s), .lockwin(lockwin_s),
        .lock(lock_q), .slip(slip_q), .slip_cnt_g(slip_cnt_q)
    );
    // no lock while the lms holds a gain at a rail: the dtc may not span a period
    assign lock_d     = dsm_live && lock_q && !(w_lms_run && at_rail);
    assign slip_d     = dsm_live && slip_q;
    assign slip_cnt_g = dsm_live ? slip_cnt_q : 3'd0;
    assign lms_ran = ran || !w_lms_run;

    kanto_lms #(.RB(RB)) u_lms (
        .clk_n(DIVOUT), .rst_n(rst_n_d), .lms_run(w_lms_run && w_run), .learn(w_learn),
        .g_load(g_load), .g_init(w_g), .mu(w_mu), .seg8(w_seg8), .early_s(early_s),
        .slip_s(slip_d), .r_d(r_d), .g(g), .d_seg(d_seg), .trim(trim), .ran(ran),
        .learn_done(learn_done), .g_avg(g_avg), .g_rail(g_rail), .at_rail(at_rail)
    );

    assign P     = dsm_live ? dsm_p : 4'd0;
    assign D     = !dsm_live ? 9'd0 : (w_seg8 ? d_seg : dsm_d);
    assign ETRIM = trim;

    // counts of divout falls over the sequencer's gate
    logic gate_d, gate_d1, cnt_done_t;
    logic [15:0] cnt, cnt_hold;
    kanto_sync #(.W(1), .NEG(1'b1)) u_gate (.clk(DIVOUT), .rst_n(rst_n_d), .d(cnt_gate), .q(gate_d));
    always_ff @(negedge DIVOUT or negedge rst_n_d)
        if (!rst_n_d) begin
            gate_d1 <= 1'b0;
            cnt <= '0;
            cnt_hold <= '0;
            cnt_done_t <= 1'b0;
        end else begin
            gate_d1 <= gate_d;
            if (gate_d && !gate_d1)      cnt <= 16'd1;
            else if (gate_d)             cnt <= cnt + 16'd1;
            if (!gate_d && gate_d1) begin
                cnt_hold <= cnt;
                cnt_done_t <= ~cnt_done_t;
            end
        end
    kanto_sync #(.W(1)) u_cdone (.clk(REF), .rst_n(rst_n), .d(cnt_done_t), .q(cnt_done_r));
    assign cnt_value = cnt_hold;

    // status into the ref domain
    logic [2:0] slip_g_r, slip_g_r1;
    kanto_sync #(.W(3)) u_slip (.clk(REF), .rst_n(rst_n), .d(slip_cnt_g), .q(slip_g_r));
    always_ff @(posedge REF or negedge rst_n)
        if (!rst_n) slip_g_r1 <= '0;
        else        slip_g_r1 <= slip_g_r;
    assign slip_r = slip_g_r != slip_g_r1;

    kanto_sync #(.W(3)) u_stat (.clk(REF), .rst_n(rst_n), .d({lock_d, learn_done, g_rail}),
                                .q({lock_r, learn_done_r, g_rail_r}));
    assign LOCK = lock_r && st_state == 3'd5;

    // gain and average: a copy held for 64 falls, announced by a toggle
    logic [11:0] g_copy, g_avg_copy;
    logic [5:0]  copy_div;
    logic        copy_t, copy_t_r, copy_t_r1;
    always_ff @(negedge DIVOUT or negedge rst_n_d)
        if (!rst_n_d) begin
            copy_div <= '0;
            copy_t <= 1'b0;
            g_copy <= '0;
            g_avg_copy <= '0;
        end else begin
            copy_div <= copy_div + 6'd1;
            if (copy_div == 6'd0) begin
                g_copy <= g;
                g_avg_copy <= g_avg;
                copy_t <= ~copy_t;
            end
        end
    kanto_sync #(.W(1)) u_copy (.clk(REF), .rst_n(rst_n), .d(copy_t), .q(copy_t_r));
    always_ff @(posedge REF or negedge rst_n)
        if (!rst_n) begin
            copy_t_r1 <= 1'b0;
            g_now_r <= '0;
            g_avg_r <= '0;
        end else begin
            copy_t_r1 <= copy_t_r;
            if (copy_t_r ^ copy_t_r1) begin
                g_now_r <= g_copy;
                g_avg_r <= g_avg_copy;
            end
        end
    assign st_g = g_now_r;

    // trim moves by one code a fall; gray coded (cyclic, so -1 to 0 is one bit too) it crosses safely
    logic [7:0] trim_gray, trim_gray_r;
    always_ff @(negedge DIVOUT or negedge rst_n_d)
        if (!rst_n_d) trim_gray <= '0;
        else          trim_gray <= trim ^ (trim >> 1);
    kanto_sync #(.W(8)) u_trim (.clk(REF), .rst_n(rst_n), .d(trim_gray), .q(trim_gray_r));
    always_comb begin
        st_etrim[7] = trim_gray_r[7];
        for (int i = 6; i >= 0; i--) st_etrim[i] = st_etrim[i+1] ^ trim_gray_r[i];
    end

endmodule
