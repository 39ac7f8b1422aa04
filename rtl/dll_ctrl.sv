`timescale 1ps/1fs

module dll_ctrl (
    input  logic        lclk,
    input  logic        rst_n,
    input  logic        pd_late,
    input  logic        cmp_high,
    input  logic        reg_clk,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    input  logic        stby,
    output logic        lock,
    output logic [32:0] sel_even,
    output logic [31:0] sel_odd,
    output logic [15:0] therm,
    output logic        inv,
    output logic        gate_en,
    output logic        pump_eq,
    output logic [5:0]  dac,
    output logic        cmp_clk
);

    localparam int LEGS = 16;
    localparam int TAPS = 64;

    typedef enum logic [2:0] {
        S_SYNC   = 3'd0,
        S_INV0   = 3'd1,
        S_INV1   = 3'd2,
        S_COARSE = 3'd3,
        S_FINE   = 3'd4,
        S_TRACK  = 3'd5,
        S_FAIL   = 3'd6,
        S_STBY   = 3'd7
    } state_t;

    // reset synchronisers
    logic [1:0] lrst_sync, rrst_sync;
    logic       lrst_n, rrst_n;

    always_ff @(posedge lclk or negedge rst_n)
        if (!rst_n) lrst_sync <= 2'b00;
        else        lrst_sync <= {lrst_sync[0], 1'b1};
    assign lrst_n = lrst_sync[1];

    always_ff @(posedge reg_clk or negedge rst_n)
        if (!rst_n) rrst_sync <= 2'b00;
        else        rrst_sync <= {rrst_sync[0], 1'b1};
    assign rrst_n = rrst_sync[1];

    // register block, reg_clk domain
    logic       ctl_enable, ctl_stby, ctl_relock, ctl_dcc_en, ctl_hold;
    logic       ovr_code_en, ovr_duty_en;
    logic [10:0] ovr_code;
    logic        ovr_inv;
    logic [5:0]  ovr_duty;
    logic        lol_sticky, relock_req_reg;

    // lclk-domain status, crossed by handshake
    logic [15:0] code_snap, stat_snap;
    logic [15:0] code_reg, stat_reg;

    always_ff @(posedge reg_clk or negedge rrst_n)
        if (!rrst_n) begin
            ctl_enable  <= 1'b1;
            ctl_stby    <= 1'b0;
            ctl_relock  <= 1'b0;
            ctl_dcc_en  <= 1'b1;
            ctl_hold    <= 1'b0;
            ovr_code_en <= 1'b0;
            ovr_code    <= '0;
            ovr_inv     <= 1'b0;
            ovr_duty_en <= 1'b0;
            ovr_duty    <= 6'd32;
        end else begin
            ctl_relock <= 1'b0;
            if (reg_we)
                case (reg_addr)
                    4'd0: {ctl_hold, ctl_dcc_en, ctl_relock, ctl_stby, ctl_enable} <= reg_wdata[4:0];
                    4'd4: {ovr_code_en, ovr_inv, ovr_code} <= {reg_wdata[15], reg_wdata[11], reg_wdata[10:0]};
                    4'd5: {ovr_duty_en, ovr_duty} <= {reg_wdata[15], reg_wdata[5:0]};
                    default: ;
                endcase
        end

    always_comb
        case (reg_addr)
            4'd0:    reg_rdata = {11'd0, ctl_hold, ctl_dcc_en, 1'b0, ctl_stby, ctl_enable};
            4'd1:    reg_rdata = {8'd0, stat_reg[7:2], lol_sticky, lock};
            4'd2:    reg_rdata = code_reg;
            4'd3:    reg_rdata = {10'd0, stat_reg[15:10]};
            4'd4:    reg_rdata = {ovr_code_en, 3'd0, ovr_inv, ovr_code};
            4'd5:    reg_rdata = {ovr_duty_en, 9'd0, ovr_duty};
            default: reg_rdata = 16'd0;
        endcase

    // control into lclk
    logic [1:0] stby_sync, enable_sync, hold_sync, dcc_en_sync, relock_sync;
    logic       relock_toggle, relock_seen;

    always_ff @(posedge reg_clk or negedge rrst_n)
        if (!rrst_n) relock_toggle <= 1'b0;
        else if (ctl_relock || relock_req_reg) relock_toggle <= ~relock_toggle;

    always_ff @(posedge lclk or negedge lrst_n)
        if (!lrst_n) begin
            stby_sync   <= 2'b00;
            enable_sync <= 2'b00;
            hold_sync   <= 2'b00;
            dcc_en_sync <= 2'b00;
            relock_sync <= 2'b00;
            relock_seen <= 1'b0;
        end else begin
            stby_sync   <= {stby_sync[0], ctl_stby | stby};
            enable_sync <= {enable_sync[0], ctl_enable};
            hold_sync   <= {hold_sync[0], ctl_hold};
            dcc_en_sync <= {dcc_en_sync[0], ctl_dcc_en};
            relock_sync <= {relock_sync[0], relock_toggle};
            relock_seen <= relock_sync[1];
        end

    wire relock_lclk = relock_sync[1] ^ relock_seen;

    // selector state: even tap 2*even_idx, odd tap 2*odd_idx+1, weight on odd
    logic [5:0] even_idx;
    logic [4:0] odd_idx;
    logic [4:0] w_odd;
    logic       last_up;
    logic       sel_reset;
    logic [6:0] tap_even, tap_odd;
    logic       odd_high;
    logic [4:0] w_high;

    assign tap_even = {even_idx, 1'b0};
    assign tap_odd  = {1'b0, odd_idx, 1'b1};
    assign odd_high = tap_odd > tap_even;
    assign w_high   = odd_high ? w_odd : 5'(LEGS) - w_odd;

    wire        adjacent = (odd_high ? tap_odd - tap_even : tap_even - tap_odd) == 7'd1;
    wire        can_up   = adjacent && (w_high != 5'(LEGS));
    wire        can_down = adjacent && (w_high != 5'd0);
    wire [6:0]  tap_low  = odd_high ? tap_even : tap_odd;
    wire [6:0]  tap_weighted = (w_odd == 5'd0) ? tap_even : tap_odd;
    wire [10:0] position = {tap_low, 4'd0} + 11'(w_high);

    state_t     state;
    logic [1:0] sync_count;
    logic       inv_read0;
    logic       seen_early;
    logic [1:0] ignore;
    logic [7:0] dir_hist, hist_valid;
    logic       lock_lclk, cal_fail;
    logic       step_up, step_down, coarse_up;
    logic [1:0] ovr_sync;

    // reversals among the last eight steps, the new one included
    logic [7:0] dir_next, valid_next;
    logic [3:0] reversals;
    always_comb begin
        dir_next   = {dir_hist[6:0], ~pd_late};
        valid_next = {hist_valid[6:0], 1'b1};
        reversals  = 4'd0;
        for (int i = 0; i < 7; i++)
            reversals = reversals + {3'd0, valid_next[i+1] & (dir_next[i] ^ dir_next[i+1])};
    end

    always_ff @(posedge lclk or negedge lrst_n)
        if (!lrst_n) ovr_sync <= 2'b00;
        else         ovr_sync <= {ovr_sync[0], ovr_code_en};

    // step of this update
    wire tracking = state == S_TRACK && !relock_lclk && !stby_sync[1] && ignore == 2'd0;
    always_comb begin
        step_up   = 1'b0;
        step_down = 1'b0;
        coarse_up = 1'b0;
        if (state == S_COARSE && !relock_lclk) begin
            step_down = pd_late && seen_early;
            coarse_up = !(pd_late && seen_early) && tap_weighted < 7'(TAPS);
        end else if (state == S_FINE && !relock_lclk)
            step_down = pd_late;
        else if (tracking && ovr_sync[1]) begin
            step_up   = position < ovr_code;
            step_down = position > ovr_code;
        end else if (tracking && !hold_sync[1]) begin
            step_up   = !pd_late;
            step_down = pd_late;
        end
    end

    // sequencer
    always_ff @(posedge lclk or negedge lrst_n)
        if (!lrst_n) begin
            state      <= S_SYNC;
            sync_count <= 2'd0;
            inv        <= 1'b0;
            inv_read0  <= 1'b0;
            seen_early <= 1'b0;
            ignore     <= 2'd0;
            dir_hist   <= 8'd0;
            hist_valid <= 8'd0;
            lock_lclk  <= 1'b0;
            cal_fail   <= 1'b0;
            gate_en    <= 1'b0;
            sel_reset  <= 1'b1;
            w_odd      <= 5'd0;
            last_up    <= 1'b1;
        end else begin
            sel_reset <= 1'b0;

            if (relock_lclk && state != S_STBY) begin
                state      <= S_SYNC;
                sync_count <= 2'd0;
                lock_lclk  <= 1'b0;
                cal_fail   <= 1'b0;
                gate_en    <= 1'b0;
            end else
            case (state)
                // the line is empty while the selectors return to tap 0
                S_SYNC: begin
                    gate_en   <= 1'b0;
                    sel_reset <= 1'b1;
                    w_odd     <= 5'd0;
                    last_up   <= 1'b1;
                    inv       <= 1'b0;
                    if (sync_count != 2'd3) sync_count <= sync_count + 2'd1;
                    else if (enable_sync[1]) begin
                        gate_en <= 1'b1;
                        state   <= S_INV0;
                    end
                end

                S_INV0: begin
                    inv_read0 <= pd_late;
                    inv       <= 1'b1;
                    state     <= S_INV1;
                end

                // both early keeps inv 1, both late keeps inv 0, else the early one
                S_INV1: begin
                    if (inv_read0 && pd_late)        inv <= 1'b0;
                    else if (!inv_read0 && !pd_late) inv <= 1'b1;
                    else                             inv <= inv_read0;
                    seen_early <= 1'b0;
                    state      <= S_COARSE;
                end

                S_COARSE: begin
                    if (pd_late && seen_early)
                        state <= S_FINE;
                    else if (tap_weighted >= 7'(TAPS)) begin
                        cal_fail <= 1'b1;
                        state    <= S_FAIL;
                    end else if (!pd_late)
                        seen_early <= 1'b1;
                end

                S_FINE: begin
                    if (!pd_late) begin
                        state      <= S_TRACK;
                        hist_valid <= 8'd0;
                    end
                end

                S_TRACK: begin
                    if (stby_sync[1]) begin
                        state   <= S_STBY;
                        gate_en <= 1'b0;
                    end else if (ignore != 2'd0)
                        ignore <= ignore - 2'd1;
                    else if (!ovr_sync[1] && !hold_sync[1]) begin
                        dir_hist   <= dir_next;
                        hist_valid <= valid_next;
                        if (reversals >= 4'd4)
                            lock_lclk <= 1'b1;
                        else if (valid_next[7] && (dir_next == 8'h00 || dir_next == 8'hff))
                            lock_lclk <= 1'b0;
                    end
                end

                S_STBY: begin
                    if (!stby_sync[1]) begin
                        state   <= S_TRACK;
                        gate_en <= 1'b1;
                        ignore  <= 2'd2;
                    end
                end

                S_FAIL: ;
                default: state <= S_SYNC;
            endcase

            // weight moves at the rising edge only
            if (coarse_up && can_up) begin
                w_odd   <= odd_high ? 5'(LEGS) : 5'd0;
                last_up <= 1'b1;
            end else if (step_up) begin
                last_up <= 1'b1;
                if (can_up) w_odd <= odd_high ? w_odd + 5'd1 : w_odd - 5'd1;
            end else if (step_down) begin
                last_up <= 1'b0;
                if (can_down) w_odd <= odd_high ? w_odd - 5'd1 : w_odd + 5'd1;
            end

            if (ovr_sync[1]) inv <= ovr_inv;
        end

    // a selector without weight moves on the falling edge, one tap past the weighted one
    wire [6:0] tap_next_up = tap_weighted + 7'd1;
    wire [6:0] tap_next_dn = tap_weighted - 7'd1;

    always_ff @(negedge lclk or negedge lrst_n)
        if (!lrst_n) begin
            even_idx <= 6'd0;
            odd_idx  <= 5'd0;
        end else if (sel_reset) begin
            even_idx <= 6'd0;
            odd_idx  <= 5'd0;
        end else if (w_odd == 5'd0) begin
            if (last_up && tap_next_up <= 7'(TAPS - 1))
                odd_idx <= tap_next_up[5:1];
            else if (!last_up && tap_weighted != 7'd0)
                odd_idx <= tap_next_dn[5:1];
        end else if (w_odd == 5'(LEGS)) begin
            if (last_up)
                even_idx <= tap_next_up[6:1];
            else
                even_idx <= tap_next_dn[6:1];
        end

    // selector decode
    always_comb begin
        sel_even = '0;
        sel_odd  = '0;
        sel_even[even_idx] = 1'b1;
        sel_odd[odd_idx]   = 1'b1;
        for (int i = 0; i < LEGS; i++)
            therm[i] = 5'(i) < w_odd;
    end

    // duty counter, strobe every sixth lclk
    logic [2:0] dcc_phase;
    logic [5:0] duty_count;
    logic [2:0] sat_count;
    logic       dcc_sat;

    always_ff @(posedge lclk or negedge lrst_n)
        if (!lrst_n) begin
            dcc_phase  <= 3'd0;
            duty_count <= 6'd32;
            cmp_clk    <= 1'b0;
            sat_count  <= 3'd0;
            dcc_sat    <= 1'b0;
            pump_eq    <= 1'b1;
        end else begin
            pump_eq <= (state == S_STBY) || (state == S_SYNC) || !dcc_en_sync[1];
            cmp_clk <= 1'b0;
            if (state == S_STBY || !dcc_en_sync[1])
                dcc_phase <= 3'd0;
            else begin
                dcc_phase <= (dcc_phase == 3'd5) ? 3'd0 : dcc_phase + 3'd1;
                if (dcc_phase == 3'd4) cmp_clk <= 1'b1;
                if (dcc_phase == 3'd5) begin
                    if (cmp_high && duty_count != 6'd63)  duty_count <= duty_count + 6'd1;
                    else if (!cmp_high && duty_count != 6'd0) duty_count <= duty_count - 6'd1;
                    if ((cmp_high && duty_count == 6'd63) || (!cmp_high && duty_count == 6'd0)) begin
                        if (sat_count != 3'd4) sat_count <= sat_count + 3'd1;
                        else dcc_sat <= 1'b1;
                    end else
                        sat_count <= 3'd0;
                end
            end
        end

    assign dac = ovr_duty_en ? ovr_duty : duty_count;

    // loss of reference: gray count of lclk into reg_clk
    logic [1:0] gray;
    always_ff @(posedge lclk or negedge lrst_n)
        if (!lrst_n) gray <= 2'b00;
        else         gray <= {gray[0], ~gray[1]};

    logic [1:0] gray_s1, gray_s2, gray_s3;
    logic [1:0] quiet;
    logic       ref_lost, lock_s1, lock_s2;

    always_ff @(posedge reg_clk or negedge rrst_n)
        if (!rrst_n) begin
            gray_s1 <= 2'b00;
            gray_s2 <= 2'b00;
            gray_s3 <= 2'b00;
            quiet   <= 2'd0;
            ref_lost <= 1'b0;
            lol_sticky <= 1'b0;
            relock_req_reg <= 1'b0;
            lock_s1 <= 1'b0;
            lock_s2 <= 1'b0;
        end else begin
            gray_s1 <= gray;
            gray_s2 <= gray_s1;
            gray_s3 <= gray_s2;
            lock_s1 <= lock_lclk;
            lock_s2 <= lock_s1;
            relock_req_reg <= 1'b0;
            if (gray_s2 != gray_s3) begin
                quiet <= 2'd0;
                if (ref_lost) begin
                    ref_lost <= 1'b0;
                    relock_req_reg <= 1'b1;
                end
            end else if (quiet != 2'd3)
                quiet <= quiet + 2'd1;
            else begin
                ref_lost   <= 1'b1;
                lol_sticky <= 1'b1;
            end
            if (reg_we && reg_addr == 4'd1 && reg_wdata[1]) lol_sticky <= 1'b0;
        end

    assign lock = lock_s2 && !ref_lost;

    // code and status snapshot, request and acknowledge
    logic snap_req, snap_ack_l, snap_ack_s1, snap_ack_s2;
    logic snap_req_s1, snap_req_s2;

    always_ff @(posedge lclk or negedge lrst_n)
        if (!lrst_n) begin
            snap_req_s1 <= 1'b0;
            snap_req_s2 <= 1'b0;
            snap_ack_l  <= 1'b0;
            code_snap   <= '0;
            stat_snap   <= '0;
        end else begin
            snap_req_s1 <= snap_req;
            snap_req_s2 <= snap_req_s1;
            if (snap_req_s2 != snap_ack_l) begin
                code_snap  <= {4'd0, inv, position};
                stat_snap  <= {duty_count, 2'd0, state, inv, dcc_sat, cal_fail, 2'd0};
                snap_ack_l <= snap_req_s2;
            end
        end

    always_ff @(posedge reg_clk or negedge rrst_n)
        if (!rrst_n) begin
            snap_req    <= 1'b0;
            snap_ack_s1 <= 1'b0;
            snap_ack_s2 <= 1'b0;
            code_reg    <= '0;
            stat_reg    <= '0;
        end else begin
            snap_ack_s1 <= snap_ack_l;
            snap_ack_s2 <= snap_ack_s1;
            if (snap_ack_s2 == snap_req) begin
                code_reg <= code_snap;
                stat_reg <= stat_snap;
                snap_req <= ~snap_req;
            end
        end

endmodule
