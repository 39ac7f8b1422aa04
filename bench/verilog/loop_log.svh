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
