    // one line a logic clock, written just after the edge:
    // time state position_before position_after decision lock_lclk lock dac inv up
    integer log_file;
    logic [10:0] position_before;
    logic decision;
    initial log_file = $fopen("loop_log.txt");
    always @(posedge lclk) begin
        position_before = dut.position;
        decision = pd_late;
        #1 $fdisplay(log_file, "%0.1f %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                     $realtime - 1.0, dut.state, position_before, dut.position, decision,
                     dut.lock_lclk, lock, dut.dac, dut.inv, dut.last_up);
        $fflush(log_file);
    end

    // registers after each falling edge, where the free selector has moved, so that a later run
    // can start from them:
    // time state even_idx odd_idx w_odd last_up inv duty_count dcc_phase dir_hist hist_valid lock_lclk lock
    integer state_file;
    initial state_file = $fopen("loop_state.txt");
    always @(negedge lclk) begin
        #1 $fdisplay(state_file, "%0.1f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                     $realtime - 1.0, dut.state, dut.even_idx, dut.odd_idx, dut.w_odd, dut.last_up,
                     dut.inv, dut.duty_count, dut.dcc_phase, dut.dir_hist, dut.hist_valid,
                     dut.lock_lclk, lock);
        $fflush(state_file);
    end
