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
    output logic        cmp_clk,
    output logic        frozen,
    output logic        gate_stby,
    output logic        cmp_az
);

    localparam int LEGS = 16;
    localparam int TAPS = 64;
    localparam logic [10:0] TOP = 11'(TAPS * LEGS);
    localparam logic [6:0] FIRST_CELL = 7'd6;
    localparam logic [6:0] LAST_CELL = 7'd58;
    localparam logic [4:0] SETTLED = 5'd16;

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

    // register block
    logic        ctl_enable, ctl_stby, ctl_relock, ctl_dcc_en, ctl_hold;
    logic        ovr_code_en, ovr_duty_en;
    logic [10:0] ovr_code;
    logic        ovr_inv;
    logic [5:0]  ovr_duty;
    logic        lol_sticky;
    logic [11:0] code_reg, stat_reg;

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
                    4'd4: {ovr_code_en, ovr_inv, ovr_code} <= {reg_wdata[15], reg_wdata[11:0]};
                    4'd5: {ovr_duty_en, ovr_duty} <= {reg_wdata[15], reg_wdata[5:0]};
                    default: ;
                endcase
        end

    // no register takes these bits
    logic unused_wdata;
    assign unused_wdata = ^reg_wdata[14:12];

    // read data is registered, valid one reg_clk after the address
    always_ff @(posedge reg_clk or negedge rrst_n)
        if (!rrst_n) reg_rdata <= '0;
        else
            case (reg_addr)
                4'd0:    reg_rdata <= {11'd0, ctl_hold, ctl_dcc_en, 1'b0, ctl_stby, ctl_enable};
                4'd1:    reg_rdata <= {8'd0, stat_reg[5:0], lol_sticky, lock};
                4'd2:    reg_rdata <= {4'd0, code_reg};
                4'd3:    reg_rdata <= {10'd0, stat_reg[11:6]};
                4'd4:    reg_rdata <= {ovr_code_en, 3'd0, ovr_inv, ovr_code};
                4'd5:    reg_rdata <= {ovr_duty_en, 9'd0, ovr_duty};
                default: reg_rdata <= '0;
            endcase

    // standby request
    wire stby_request = stby | ctl_stby;

    // high during reset to give the standby gate a defined request before the stby pin is
    // driven. the gate closes only once frozen is also high
    assign gate_stby = stby_request | ~rrst_n;

    // control into lclk
    logic [1:0] stby_sync, enable_sync, hold_sync, dcc_en_sync, relock_sync;
    logic [1:0] ovr_sync, ovr_duty_sync;
    logic       relock_toggle, relock_seen;

    always_ff @(posedge reg_clk or negedge rrst_n)
        if (!rrst_n) relock_toggle <= 1'b0;
        else if (ctl_relock) relock_toggle <= ~relock_toggle;

    always_ff @(posedge lclk or negedge lrst_n)
        if (!lrst_n) begin
            stby_sync     <= 2'b00;
            enable_sync   <= 2'b00;
            hold_sync     <= 2'b00;
            dcc_en_sync   <= 2'b00;
            relock_sync   <= 2'b00;
            relock_seen   <= 1'b0;
            ovr_sync      <= 2'b00;
            ovr_duty_sync <= 2'b00;
        end else begin
            stby_sync     <= {stby_sync[0], stby_request};
            enable_sync   <= {enable_sync[0], ctl_enable};
            hold_sync     <= {hold_sync[0], ctl_hold};
            dcc_en_sync   <= {dcc_en_sync[0], ctl_dcc_en};
            relock_sync   <= {relock_sync[0], relock_toggle};
            relock_seen   <= relock_sync[1];
            ovr_sync      <= {ovr_sync[0], ovr_code_en};
            ovr_duty_sync <= {ovr_duty_sync[0], ovr_duty_en};
        end

    wire relock_lclk = relock_sync[1] ^ relock_seen;
    wire stby_seen   = stby_sync[1];
    wire enabled     = enable_sync[1];
    wire holding     = hold_sync[1];
    wire override    = ovr_sync[1];
    wire dcc_enabled = dcc_en_sync[1];

    // loss of reference into lclk
    logic       loss_req, loss_ack;
    logic [1:0] loss_sync;

    always_ff @(posedge lclk or negedge lrst_n)
        if (!lrst_n) begin
            loss_sync <= 2'b00;
            loss_ack  <= 1'b0;
        end else begin
            loss_sync <= {loss_sync[0], loss_req};
            loss_ack  <= loss_sync[1];
        end

    wire lol_event = loss_sync[1] ^ loss_ack;

    // selectors: even tap 2*even_idx, odd tap 2*odd_idx+1, w_odd legs on the odd one
    logic [5:0] even_idx;
    logic [4:0] odd_idx;
    logic [4:0] w_odd;
    logic       last_up;
    logic       pending;     // a step asked for at the last rising edge that the weight could not make
    logic       sel_reset;

    wire [6:0]  tap_even     = {even_idx, 1'b0};
    wire [6:0]  tap_odd      = {1'b0, odd_idx, 1'b1};
    wire        odd_high     = tap_odd > tap_even;
    wire [4:0]  w_high       = odd_high ? w_odd : 5'(LEGS) - w_odd;
    wire        adjacent     = (odd_high ? tap_odd - tap_even : tap_even - tap_odd) == 7'd1;
    wire        can_up       = adjacent && (w_high != 5'(LEGS));
    wire        can_down     = adjacent && (w_high != 5'd0);
    wire [6:0]  tap_low      = odd_high ? tap_even : tap_odd;
    wire [6:0]  tap_weighted = (w_odd == 5'd0) ? tap_even : tap_odd;
    wire [10:0] position     = {tap_low, 4'd0} + 11'(w_high);

    // sequencer registers
    state_t      state;
    logic [1:0]  sync_count;
    logic        inv_read0;
    logic [1:0]  advance;
    logic        seen_early;
    logic [1:0]  ignore;
    logic [6:0]  dir_hist, hist_valid;
    logic        lock_lclk, cal_fail;
    logic        lock_check;
    logic [4:0]  exit_count;
    logic [2:0]  end_count;
    logic [10:0] hold_position;
    logic [2:0][10:0] recent;

    state_t      state_next;
    logic [1:0]  sync_count_next, advance_next, ignore_next;
    logic        inv_next, inv_read0_next, seen_early_next;
    logic [6:0]  dir_hist_next, hist_valid_next;
    logic        lock_next, cal_fail_next, lock_check_next;
    logic [4:0]  exit_count_next;
    logic [2:0]  end_count_next;
    logic [10:0] hold_position_next;
    logic        gate_en_next, sel_reset_next;
    logic [4:0]  w_odd_next;
    logic        last_up_next, pending_next;
    logic        step_up, step_down, coarse_up;

    // reversals among the last eight decisions, the new one included
    wire [7:0] dir_next    = {dir_hist, ~pd_late};
    wire [7:0] valid_next  = {hist_valid, 1'b1};
    wire [6:0] dir_shift   = {dir_hist[5:0], ~pd_late};
    wire [6:0] valid_shift = {hist_valid[5:0], 1'b1};
    wire       window_full = hist_valid[6];
    logic [2:0] reversals;
    always_comb begin
        reversals = 3'd0;
        for (int i = 0; i < 7; i++)
            if (valid_next[i+1] && (dir_next[i] ^ dir_next[i+1]))
                reversals = reversals + 3'd1;
    end

    // centre of the last dither, from the last four codes
    logic [10:0] lowest, highest, centre;
    always_comb begin
        lowest = position;
        highest = position;
        for (int i = 0; i < 3; i++) begin
            if (recent[i] < lowest) lowest = recent[i];
            if (recent[i] > highest) highest = recent[i];
        end
    end

    // with a two-code dither the lower code is held, the one that reads early
    wire [10:0] spread = highest - lowest;
    assign centre = (spread <= 11'd2) ? lowest + {10'd0, spread[1]} : position;

    // restart conditions
    wire held_state   = state == S_TRACK || state == S_FAIL;
    wire after_exit   = exit_count != SETTLED;
    wire loss_check   = lol_event && (state == S_STBY || (held_state && after_exit));
    wire loss_restart = lol_event && !loss_check;
    wire check_failed = held_state && lock_check && !after_exit && !lock_lclk;
    wire track_free   = state == S_TRACK && !stby_seen && ignore == 2'd0 && !override && !holding;
    wire at_end       = (position == 11'd0 && pd_late) || (position == TOP && !pd_late);
    wire end_reached  = track_free && at_end && end_count == 3'd7;
    wire restart      = state != S_SYNC &&
                        (!enabled || (relock_lclk && state != S_STBY) ||
                         loss_restart || check_failed || end_reached);

    always_comb begin
        state_next         = state;
        sync_count_next    = sync_count;
        inv_next           = inv;
        inv_read0_next     = inv_read0;
        advance_next       = advance;
        seen_early_next    = seen_early;
        ignore_next        = ignore;
        dir_hist_next      = dir_hist;
        hist_valid_next    = hist_valid;
        lock_next          = lock_lclk;
        cal_fail_next      = cal_fail;
        lock_check_next    = lock_check;
        exit_count_next    = exit_count;
        end_count_next     = end_count;
        hold_position_next = hold_position;
        gate_en_next       = gate_en;
        sel_reset_next     = 1'b0;
        w_odd_next         = w_odd;
        last_up_next       = last_up;
        pending_next       = 1'b0;
        step_up            = 1'b0;
        step_down          = 1'b0;
        coarse_up          = 1'b0;

        if (restart) begin
            state_next      = S_SYNC;
            sync_count_next = 2'd0;
            gate_en_next    = 1'b0;
            lock_next       = 1'b0;
            cal_fail_next   = 1'b0;
            lock_check_next = 1'b0;
            exit_count_next = SETTLED;
            end_count_next  = 3'd0;
            ignore_next     = 2'd0;
            advance_next    = 2'd0;
        end else begin
            case (state)
                // selectors may jump straight to the first cell while the line input is held low
                S_SYNC: begin
                    gate_en_next   = 1'b0;
                    sel_reset_next = 1'b1;
                    w_odd_next     = 5'd0;
                    last_up_next   = 1'b1;
                    inv_next       = 1'b0;
                    if (sync_count != 2'd3)
                        sync_count_next = sync_count + 2'd1;
                    else if (enabled) begin
                        gate_en_next = 1'b1;
                        ignore_next  = 2'd1;
                        state_next   = S_INV0;
                    end
                end

                // every inversion read waits one whole update after the line input changed
                S_INV0:
                    if (ignore != 2'd0)
                        ignore_next = ignore - 2'd1;
                    else begin
                        inv_read0_next = pd_late;
                        inv_next       = 1'b1;
                        ignore_next    = 2'd1;
                        advance_next   = 2'd0;
                        state_next     = S_INV1;
                    end

                // if both read late the line advances two cells and inv 1 is read again.
                // inv 0 is read again as the first step of the search
                S_INV1:
                    if (ignore != 2'd0)
                        ignore_next = ignore - 2'd1;
                    else if (advance == 2'd2) begin
                        coarse_up    = 1'b1;
                        advance_next = 2'd1;
                    end else if (advance == 2'd1) begin
                        advance_next    = 2'd0;
                        seen_early_next = 1'b0;
                        state_next      = S_COARSE;
                        if (pd_late) begin
                            inv_next    = 1'b0;
                            ignore_next = 2'd1;
                        end
                    end else if (inv_read0 && pd_late) begin
                        coarse_up    = 1'b1;
                        advance_next = 2'd2;
                    end else begin
                        seen_early_next = 1'b0;
                        state_next      = S_COARSE;
                        if (!inv_read0 && pd_late) begin
                            inv_next    = 1'b0;
                            ignore_next = 2'd1;
                        end
                    end

                S_COARSE:
                    if (ignore != 2'd0)
                        ignore_next = ignore - 2'd1;
                    else if (pd_late && seen_early) begin
                        step_down  = 1'b1;
                        state_next = S_FINE;
                    end else if (tap_weighted >= LAST_CELL) begin
                        cal_fail_next = 1'b1;
                        state_next    = S_FAIL;
                    end else begin
                        coarse_up = 1'b1;
                        if (!pd_late) seen_early_next = 1'b1;
                    end

                S_FINE:
                    if (pd_late && position != 11'd0)
                        step_down = 1'b1;
                    else begin
                        hist_valid_next = 7'd0;
                        end_count_next  = 3'd0;
                        state_next      = S_TRACK;
                    end

                S_TRACK, S_FAIL:
                    if (stby_seen) begin
                        hold_position_next = centre;
                        state_next         = S_STBY;
                    end else begin
                        if (exit_count != SETTLED) exit_count_next = exit_count + 5'd1;
                        if (lock_check && !after_exit) lock_check_next = 1'b0;
                        if (state == S_TRACK) begin
                            if (ignore != 2'd0)
                                ignore_next = ignore - 2'd1;
                            else if (override) begin
                                step_up   = position < ovr_code;
                                step_down = position > ovr_code;
                                inv_next  = ovr_inv;
                            end else if (!holding) begin
                                step_up         = !pd_late;
                                step_down       = pd_late;
                                dir_hist_next   = dir_shift;
                                hist_valid_next = valid_shift;
                                end_count_next  = at_end ? end_count + 3'd1 : 3'd0;
                                if (reversals >= 3'd4)
                                    lock_next = 1'b1;
                                else if (window_full && (dir_next == 8'h00 || dir_next == 8'hff))
                                    lock_next = 1'b0;
                            end
                        end
                    end

                // codes walk to the held centre and stay there, the line keeps running
                S_STBY:
                    if (!stby_seen) begin
                        ignore_next     = 2'd2;
                        exit_count_next = 5'd0;
                        if (cal_fail) state_next = S_FAIL;
                        else          state_next = S_TRACK;
                    end else begin
                        step_up   = position < hold_position;
                        step_down = position > hold_position;
                    end

                default: state_next = S_SYNC;
            endcase

            // a loss seen in standby or just after it only asks for a lock check
            if (loss_check) begin
                lock_next       = 1'b0;
                hist_valid_next = 7'd0;
                lock_check_next = 1'b1;
            end
        end

        // weight moves at the rising edge only
        if (coarse_up) begin
            last_up_next = 1'b1;
            pending_next = !can_up;
            if (can_up) w_odd_next = odd_high ? 5'(LEGS) : 5'd0;
        end else if (step_up) begin
            last_up_next = 1'b1;
            pending_next = !can_up;
            if (can_up) w_odd_next = odd_high ? w_odd + 5'd1 : w_odd - 5'd1;
        end else if (step_down) begin
            last_up_next = 1'b0;
            pending_next = !can_down;
            if (can_down) w_odd_next = odd_high ? w_odd - 5'd1 : w_odd + 5'd1;
        end
    end

    always_ff @(posedge lclk or negedge lrst_n)
        if (!lrst_n) begin
            state         <= S_SYNC;
            sync_count    <= 2'd0;
            inv           <= 1'b0;
            inv_read0     <= 1'b0;
            advance       <= 2'd0;
            seen_early    <= 1'b0;
            ignore        <= 2'd0;
            dir_hist      <= 7'd0;
            hist_valid    <= 7'd0;
            lock_lclk     <= 1'b0;
            cal_fail      <= 1'b0;
            lock_check    <= 1'b0;
            exit_count    <= SETTLED;
            end_count     <= 3'd0;
            hold_position <= 11'd0;
            gate_en       <= 1'b0;
            sel_reset     <= 1'b1;
            w_odd         <= 5'd0;
            last_up       <= 1'b1;
            pending       <= 1'b0;
            recent[0]     <= 11'd0;
            recent[1]     <= 11'd0;
            recent[2]     <= 11'd0;
        end else begin
            state         <= state_next;
            sync_count    <= sync_count_next;
            inv           <= inv_next;
            inv_read0     <= inv_read0_next;
            advance       <= advance_next;
            seen_early    <= seen_early_next;
            ignore        <= ignore_next;
            dir_hist      <= dir_hist_next;
            hist_valid    <= hist_valid_next;
            lock_lclk     <= lock_next;
            cal_fail      <= cal_fail_next;
            lock_check    <= lock_check_next;
            exit_count    <= exit_count_next;
            end_count     <= end_count_next;
            hold_position <= hold_position_next;
            gate_en       <= gate_en_next;
            sel_reset     <= sel_reset_next;
            w_odd         <= w_odd_next;
            last_up       <= last_up_next;
            pending       <= pending_next;
            recent[0]     <= position;
            recent[1]     <= recent[0];
            recent[2]     <= recent[1];
        end

    // the selector without weight moves on the falling edge, to the tap past the weighted one in the
    // direction of the last step. In search, and in tracking after three decisions the same way, it moves
    // ahead at once, so that a walk steps every update. Otherwise in tracking and standby it stays on the
    // tap the code came from, so that a reversal at a coarse boundary, the next move of a dither of two or
    // three codes, steps at the next update, and it moves only after a step that the weight could not make
    wire walking   = hist_valid[2:0] == 3'b111 && (dir_hist[2:0] == 3'b000 || dir_hist[2:0] == 3'b111);
    wire sel_ahead = (state != S_TRACK && state != S_STBY) || walking || pending;

    always_ff @(negedge lclk or negedge lrst_n)
        if (!lrst_n) begin
            even_idx <= 6'(FIRST_CELL >> 1);
            odd_idx  <= 5'(FIRST_CELL >> 1);
        end else if (sel_reset) begin
            even_idx <= 6'(FIRST_CELL >> 1);
            odd_idx  <= 5'(FIRST_CELL >> 1);
        end else if (sel_ahead && w_odd == 5'd0) begin
            if (last_up && even_idx != 6'd32)
                odd_idx <= even_idx[4:0];
            else if (!last_up && even_idx != 6'd0)
                odd_idx <= 5'(even_idx - 6'd1);
        end else if (sel_ahead && w_odd == 5'(LEGS))
            even_idx <= last_up ? {1'b0, odd_idx} + 6'd1 : {1'b0, odd_idx};

    // continuous decode, so that an output never passes through an all-zero value
    assign sel_even = 33'd1 << even_idx;
    assign sel_odd  = 32'd1 << odd_idx;
    assign therm    = ~(16'hffff << w_odd);

    // pump equaliser and comparator auto-zero
    // the S_STBY term keeps the pump equalised for two edges after a standby exit is seen
    wire equalise      = state_next == S_SYNC || state_next == S_STBY || state == S_STBY || !dcc_enabled;
    logic az_eq;
    wire equalise_next = equalise || az_eq;

    // duty counter, strobe every sixth lclk
    logic [2:0] dcc_phase;
    logic [5:0] duty_count;
    logic [1:0] sat_count;
    logic       dcc_sat;

    wire dcc_pushing = (cmp_high && duty_count == 6'd63) || (!cmp_high && duty_count == 6'd0);

    always_ff @(posedge lclk or negedge lrst_n)
        if (!lrst_n) begin
            cmp_az     <= 1'b0;
            az_eq      <= 1'b0;
            pump_eq    <= 1'b1;
            frozen     <= 1'b0;
            dcc_phase  <= 3'd0;
            duty_count <= 6'd32;
            cmp_clk    <= 1'b0;
            sat_count  <= 2'd0;
            dcc_sat    <= 1'b0;
        end else begin
            // pump_eq falls one lclk after the sync or standby auto-zero. In tracking the comparator
            // stores its zero again in the second and third lclk of every update, its inputs off the
            // pump, because leakage at its latch inputs forgets a zero within milliseconds
            az_eq   <= equalise;
            cmp_az  <= equalise || (!pump_eq && (dcc_phase == 3'd0 || dcc_phase == 3'd1));
            pump_eq <= equalise_next;
            frozen  <= equalise_next && (state == S_STBY || (frozen && exit_count == 5'd0));
            cmp_clk <= 1'b0;
            if (equalise || pump_eq)
                dcc_phase <= 3'd0;
            else begin
                dcc_phase <= (dcc_phase == 3'd5) ? 3'd0 : dcc_phase + 3'd1;
                if (dcc_phase == 3'd4) cmp_clk <= 1'b1;
                if (dcc_phase == 3'd5) begin
                    if (cmp_high && duty_count != 6'd63)     duty_count <= duty_count + 6'd1;
                    else if (!cmp_high && duty_count != 6'd0) duty_count <= duty_count - 6'd1;
                    if (!dcc_pushing) begin
                        sat_count <= 2'd0;
                        dcc_sat   <= 1'b0;
                    end else if (sat_count != 2'd3)
                        sat_count <= sat_count + 2'd1;
                    else
                        dcc_sat <= 1'b1;
                end
            end
        end

    assign dac = ovr_duty_sync[1] ? ovr_duty : duty_count;

    // Gray count of lclk into reg_clk
    logic [1:0] gray;
    always_ff @(posedge lclk or negedge lrst_n)
        if (!lrst_n) gray <= 2'b00;
        else         gray <= {gray[0], ~gray[1]};

    logic [1:0] gray_s1, gray_s2, gray_s3;
    logic [1:0] quiet;
    logic       ref_lost, loss_pending, lock_mask, armed;
    logic       lock_s1, lock_s2;
    logic [1:0] loss_ack_sync;

    wire moving    = gray_s2 != gray_s3;
    // armed by the first gray change, because lclk starts later than reg_clk after reset
    wire lost_now  = armed && !moving && quiet == 2'd3 && !ref_lost;
    wire loss_idle = loss_req == loss_ack_sync[1];

    always_ff @(posedge reg_clk or negedge rrst_n)
        if (!rrst_n) begin
            gray_s1       <= 2'b00;
            gray_s2       <= 2'b00;
            gray_s3       <= 2'b00;
            quiet         <= 2'd0;
            armed         <= 1'b0;
            ref_lost      <= 1'b0;
            lol_sticky    <= 1'b0;
            loss_pending  <= 1'b0;
            loss_req      <= 1'b0;
            loss_ack_sync <= 2'b00;
            lock_mask     <= 1'b0;
            lock_s1       <= 1'b0;
            lock_s2       <= 1'b0;
        end else begin
            gray_s1       <= gray;
            gray_s2       <= gray_s1;
            gray_s3       <= gray_s2;
            lock_s1       <= lock_lclk;
            lock_s2       <= lock_s1;
            loss_ack_sync <= {loss_ack_sync[0], loss_ack};

            if (moving) begin
                quiet    <= 2'd0;
                armed    <= 1'b1;
                ref_lost <= 1'b0;
            end else if (quiet != 2'd3)
                quiet <= quiet + 2'd1;

            if (lost_now) begin
                ref_lost     <= 1'b1;
                loss_pending <= 1'b1;
                lock_mask    <= 1'b1;
            end else if (loss_pending && loss_idle) begin
                loss_req     <= ~loss_req;
                loss_pending <= 1'b0;
            end else if (!loss_pending && loss_idle && !ref_lost)
                lock_mask <= 1'b0;

            if (lost_now)
                lol_sticky <= 1'b1;
            else if (reg_we && reg_addr == 4'd1 && reg_wdata[1])
                lol_sticky <= 1'b0;
        end

    // the mask is held until the lclk side has taken the loss and cleared its own flag
    assign lock = lock_s2 && !lock_mask;

    // code and status snapshot, request and acknowledge
    logic        snap_req, snap_ack_l;
    logic [1:0]  snap_req_sync, snap_ack_sync;
    logic [11:0] code_snap, stat_snap;

    always_ff @(posedge lclk or negedge lrst_n)
        if (!lrst_n) begin
            snap_req_sync <= 2'b00;
            snap_ack_l    <= 1'b0;
            code_snap     <= {1'b0, 7'(FIRST_CELL), 4'd0};
            stat_snap     <= {6'd32, 6'd0};
        end else begin
            snap_req_sync <= {snap_req_sync[0], snap_req};
            if (snap_req_sync[1] != snap_ack_l) begin
                code_snap  <= {inv, position};
                stat_snap  <= {duty_count, state, inv, dcc_sat, cal_fail};
                snap_ack_l <= snap_req_sync[1];
            end
        end

    always_ff @(posedge reg_clk or negedge rrst_n)
        if (!rrst_n) begin
            snap_req      <= 1'b0;
            snap_ack_sync <= 2'b00;
            code_reg      <= {1'b0, 7'(FIRST_CELL), 4'd0};
            stat_reg      <= {6'd32, 6'd0};
        end else begin
            snap_ack_sync <= {snap_ack_sync[0], snap_ack_l};
            if (snap_ack_sync[1] == snap_req) begin
                code_reg <= code_snap;
                stat_reg <= stat_snap;
                snap_req <= ~snap_req;
            end
        end

endmodule
