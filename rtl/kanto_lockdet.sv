`timescale 1ps / 1ps

module kanto_lockdet (
    input  logic       clk_n,                   // divout, its fall
    input  logic       rst_n,                   // synchronous to the fall
    input  logic       run,
    input  logic       lms_ran,
    input  logic [2:0] ref_cnt_g,               // gray, synchronised
    input  logic       early,                   // synchronised
    input  logic       lockwin,                 // synchronised
    output logic       lock,
    output logic       slip,
    output logic [2:0] slip_cnt_g
);

    localparam int LOCK_CYCLES = 128;

    // the pfd pairs feedback edge k with reference edge k + p. at the fall after that edge,
    // n = ref rises less own falls is p, p + 1 (ref first, and the next ref already in) or
    // p - 1 (fb first, its ref still to come): lockwin allows n - p = 0, early 0 or 1, else
    // -1 or 0. n alone also moves where a ref rise crosses the fall, which is no slip. the
    // pairings every sample since the last slip allows are kept (p, or p and p + 1); a sample
    // that allows none is a slip, and p takes the nearest one it allows. a pfd slip before
    // one pairing is left looks like acquisition and is not counted.

    logic [2:0] own, p, slips, ref_bin, n, d;
    logic       known, two;
    logic [6:0] lw_cnt;

    assign ref_bin = {ref_cnt_g[2], ^ref_cnt_g[2:1], ^ref_cnt_g};
    assign n = ref_bin - own;
    assign d = n - p;

    function automatic logic fits(input logic [2:0] dd, input logic e, input logic w);
        if (w)      return dd == 3'd0;
        else if (e) return dd == 3'd0 || dd == 3'd1;
        else        return dd == 3'd0 || dd == 3'd7;
    endfunction

    logic fit0, fit1, slip_now;
    assign fit0     = fits(d, early, lockwin);
    assign fit1     = two && fits(d - 3'd1, early, lockwin);
    assign slip_now = run && known && !fit0 && !fit1;

    always_ff @(negedge clk_n) begin
        if (!rst_n) begin
            own <= '0;
            p <= '0;
            known <= 1'b0;
            two <= 1'b0;
            slip <= 1'b0;
            slips <= '0;
            slip_cnt_g <= '0;
            lw_cnt <= '0;
            lock <= 1'b0;
        end else begin
            own <= own + 3'd1;
            slip <= slip_now;
            if (slip_now) begin
                slips <= slips + 3'd1;
                slip_cnt_g <= (slips + 3'd1) ^ ((slips + 3'd1) >> 1);
            end

            if (!run) begin
                known <= 1'b0;
                two <= 1'b0;
            end else if (!known || slip_now) begin
                // the pairings this sample allows; after a slip the one nearest the old
                known <= 1'b1;
                if (lockwin) begin
                    p <= n;
                    two <= 1'b0;
                end else if (!known) begin
                    p <= early ? n - 3'd1 : n;
                    two <= 1'b1;
                end else begin
                    if (early) p <= d[2] ? n : n - 3'd1;
                    else       p <= d[2] ? n + 3'd1 : n;
                    two <= 1'b0;
                end
            end else if (!fit0) begin
                p <= p + 3'd1;
                two <= 1'b0;
            end else if (!fit1) begin
                two <= 1'b0;
            end

            // lock: LOCK_CYCLES samples in the window in a row, once the lms has run
            if (!run || !lockwin || !lms_ran || slip_now) begin
                lw_cnt <= '0;
                lock <= 1'b0;
            end else begin
                if (lw_cnt == 7'(LOCK_CYCLES - 1)) lock <= 1'b1;
                else lw_cnt <= lw_cnt + 7'd1;
            end
        end
    end

endmodule
