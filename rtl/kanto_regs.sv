`timescale 1ps / 1ps

module kanto_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sclk,
    input  logic        csb,
    input  logic        mosi,
    output logic        miso,
    output logic        cfg_en,
    output logic        cfg_byp,
    output logic        cfg_auto,
    output logic        cfg_lms_en,
    output logic        cfg_preset_en,
    output logic        cfg_seg8,
    output logic [ 4:0] cfg_n_int,
    output logic [23:0] cfg_frac,
    output logic [ 5:0] cfg_band,
    output logic [ 5:0] cfg_icp,
    output logic [11:0] cfg_dtcg,
    output logic [ 3:0] cfg_mu,
    output logic        go,
    output logic        band_written,
    output logic        lol_clear,
    input  logic        st_lock,
    input  logic        st_lol,
    input  logic        st_calfail,
    input  logic        st_timeout,
    input  logic [ 2:0] st_state,
    input  logic [ 5:0] st_band,
    input  logic [ 5:0] st_icp,
    input  logic [11:0] st_g,
    input  logic [ 7:0] st_etrim
);

    localparam logic [6:0] A_CTRL     = 7'h00;
    localparam logic [6:0] A_NINT     = 7'h01;
    localparam logic [6:0] A_FRAC0    = 7'h02;
    localparam logic [6:0] A_FRAC1    = 7'h03;
    localparam logic [6:0] A_FRAC2    = 7'h04;
    localparam logic [6:0] A_BAND     = 7'h05;
    localparam logic [6:0] A_ICP      = 7'h06;
    localparam logic [6:0] A_DTCG0    = 7'h07;
    localparam logic [6:0] A_DTCG1    = 7'h08;
    localparam logic [6:0] A_MU       = 7'h09;
    localparam logic [6:0] A_GO       = 7'h0F;
    localparam logic [6:0] A_STATUS   = 7'h10;
    localparam logic [6:0] A_STATE    = 7'h11;
    localparam logic [6:0] A_BANDNOW  = 7'h12;
    localparam logic [6:0] A_ICPNOW   = 7'h13;
    localparam logic [6:0] A_GNOW0    = 7'h14;
    localparam logic [6:0] A_GNOW1    = 7'h15;
    localparam logic [6:0] A_ETRIMNOW = 7'h16;

    localparam logic [ 5:0] R_CTRL = 6'h08;
    localparam logic [ 4:0] R_NINT = 5'd18;
    localparam logic [ 5:0] R_BAND = 6'd32;
    localparam logic [ 5:0] R_ICP  = 6'd23;
    localparam logic [11:0] R_DTCG = 12'd2400;
    localparam logic [ 3:0] R_MU   = 4'd1;

    // pin synchronisers
    logic [1:0] sclk_m, csb_m, mosi_m;
    logic       sclk_d;
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            sclk_m <= 2'b00;
            csb_m  <= 2'b11;
            mosi_m <= 2'b00;
            sclk_d <= 1'b0;
        end else begin
            sclk_m <= {sclk_m[0], sclk};
            csb_m  <= {csb_m[0], csb};
            mosi_m <= {mosi_m[0], mosi};
            sclk_d <= sclk_m[1];
        end
    end

    logic csb_s, mosi_s, rise;
    assign csb_s  = csb_m[1];
    assign mosi_s = mosi_m[1];
    assign rise   = sclk_m[1] & ~sclk_d & ~csb_s;

    // frame
    logic [ 4:0] nbit;
    logic [14:0] sr;
    logic [15:0] frame;
    logic        take, last, wr;
    assign frame = {sr, mosi_s};
    assign take  = rise & (nbit != 5'd16);
    assign last  = take & (nbit == 5'd15);
    assign wr    = last & ~sr[14];

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            nbit <= 5'd0;
            sr   <= 15'd0;
        end else if (csb_s) begin
            nbit <= 5'd0;
        end else if (take) begin
            nbit <= nbit + 5'd1;
            sr   <= frame[14:0];
        end
    end

    // shadow registers
    logic [ 5:0] sh_ctrl;
    logic [ 4:0] sh_nint;
    logic [23:0] sh_frac;
    logic [ 5:0] sh_band;
    logic [ 5:0] sh_icp;
    logic [11:0] sh_dtcg;
    logic [ 3:0] sh_mu;
    logic        band_pend;
    logic        commit;
    assign commit = wr & (frame[14:8] == A_GO);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            sh_ctrl   <= R_CTRL;
            sh_nint   <= R_NINT;
            sh_frac   <= 24'd0;
            sh_band   <= R_BAND;
            sh_icp    <= R_ICP;
            sh_dtcg   <= R_DTCG;
            sh_mu     <= R_MU;
            band_pend <= 1'b0;
        end else if (wr) begin
            case (frame[14:8])
                A_CTRL:  sh_ctrl         <= frame[5:0];
                A_NINT:  sh_nint         <= frame[4:0];
                A_FRAC0: sh_frac[7:0]    <= frame[7:0];
                A_FRAC1: sh_frac[15:8]   <= frame[7:0];
                A_FRAC2: sh_frac[23:16]  <= frame[7:0];
                A_BAND:  sh_band         <= frame[5:0];
                A_ICP:   sh_icp          <= frame[5:0];
                A_DTCG0: sh_dtcg[7:0]    <= frame[7:0];
                A_DTCG1: sh_dtcg[11:8]   <= frame[3:0];
                A_MU:    sh_mu           <= frame[3:0];
                default: ;
            endcase
            if (frame[14:8] == A_BAND)
                band_pend <= 1'b1;
            else if (commit)
                band_pend <= 1'b0;
        end
    end

    // n_int clamp 16..20
    logic [4:0] n_clamp;
    always_comb begin
        if (sh_nint < 5'd16)      n_clamp = 5'd16;
        else if (sh_nint > 5'd20) n_clamp = 5'd20;
        else                      n_clamp = sh_nint;
    end

    // active word, go with it
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            {cfg_seg8, cfg_preset_en, cfg_lms_en, cfg_auto, cfg_byp, cfg_en} <= R_CTRL;
            cfg_n_int    <= R_NINT;
            cfg_frac     <= 24'd0;
            cfg_band     <= R_BAND;
            cfg_icp      <= R_ICP;
            cfg_dtcg     <= R_DTCG;
            cfg_mu       <= R_MU;
            go           <= 1'b0;
            band_written <= 1'b0;
            lol_clear    <= 1'b0;
        end else begin
            go        <= commit;
            lol_clear <= wr & (frame[14:8] == A_STATUS) & frame[1];
            if (commit) begin
                {cfg_seg8, cfg_preset_en, cfg_lms_en, cfg_auto, cfg_byp, cfg_en} <= sh_ctrl;
                cfg_n_int    <= n_clamp;
                cfg_frac     <= sh_frac;
                cfg_band     <= sh_band;
                cfg_icp      <= sh_icp;
                cfg_dtcg     <= sh_dtcg;
                cfg_mu       <= sh_mu;
                band_written <= band_pend;
            end
        end
    end

    // read mux, on the address as its last bit comes in
    logic [6:0] rd_addr;
    logic [7:0] rd_data;
    logic [7:0] frac0, frac1, frac2, dtcg0, dtcg1, gnow0, gnow1;
    assign rd_addr = frame[6:0];
    assign frac0   = sh_frac[7:0];
    assign frac1   = sh_frac[15:8];
    assign frac2   = sh_frac[23:16];
    assign dtcg0   = sh_dtcg[7:0];
    assign dtcg1   = {4'b0000, sh_dtcg[11:8]};
    assign gnow0   = st_g[7:0];
    assign gnow1   = {4'b0000, st_g[11:8]};
    always_comb begin
        case (rd_addr)
            A_CTRL:     rd_data = {2'b00, sh_ctrl};
            A_NINT:     rd_data = {3'b000, sh_nint};
            A_FRAC0:    rd_data = frac0;
            A_FRAC1:    rd_data = frac1;
            A_FRAC2:    rd_data = frac2;
            A_BAND:     rd_data = {2'b00, sh_band};
            A_ICP:      rd_data = {2'b00, sh_icp};
            A_DTCG0:    rd_data = dtcg0;
            A_DTCG1:    rd_data = dtcg1;
            A_MU:       rd_data = {4'b0000, sh_mu};
            A_STATUS:   rd_data = {4'b0000, st_timeout, st_calfail, st_lol, st_lock};
            A_STATE:    rd_data = {5'b00000, st_state};
            A_BANDNOW:  rd_data = {2'b00, st_band};
            A_ICPNOW:   rd_data = {2'b00, st_icp};
            A_GNOW0:    rd_data = gnow0;
            A_GNOW1:    rd_data = gnow1;
            A_ETRIMNOW: rd_data = st_etrim;
            default:    rd_data = 8'h00;
        endcase
    end

    // miso moves on the synchronised rise, which lands after the pin's fall at sclk = ref/4
    logic [6:0] rd_buf;
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            miso   <= 1'b0;
            rd_buf <= 7'd0;
        end else if (csb_s) begin
            miso   <= 1'b0;
            rd_buf <= 7'd0;
        end else if (take) begin
            if (nbit == 5'd7)
                {miso, rd_buf} <= frame[7] ? rd_data : 8'h00;
            else
                {miso, rd_buf} <= {rd_buf, 1'b0};
        end
    end

endmodule
