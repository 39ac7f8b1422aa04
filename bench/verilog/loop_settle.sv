`timescale 1ps/1fs

module loop_settle (
    input  logic [3:0]  pins,
    output logic [15:0] drive
);

    logic ref_clk, line_in, pd_late, cmp_high;
    logic line_out, ld, lclk;

    `include "loop_ctl.svh"

    assign {ref_clk, line_in, pd_late, cmp_high} = pins;
    logic done = 1'b0;
    assign drive = {line_out, ld, inv, gate_en, pump_eq, dac, cmp_clk, cmp_az, gate_stby, frozen, done};

    line_beh line (.in(line_in), .sel_even, .sel_odd, .therm, .out(line_out));
    div8_beh #(.DELAY(`DIV_DELAY)) div (.clk(ref_clk), .lclk, .ld);

    `include "preset.vh"
    `include "loop_log.svh"

`ifdef STOP_CYCLE_PS
    // done for the settling run, once the lock flag has been read high at three updates in a row (set and
    // held for two) and the last update stepped the code up. The deck stops at the next end of a divider
    // cycle, a whole number of STOP_CYCLE_PS (eight input periods) from time 0, after done is high; the run's
    // presets start the divider at count 7, so it ends at count 7 too. done rises 30 ps before that end, clear
    // of the cycle ends on either side.
    // The whole-IP run then starts on the upper code of the dither with a step down pending. Its lock point
    // has come out level with the settling run's or one code below it, and from the upper code it turns at
    // its third update in both cases unless the step down waits on the free selector at a coarse boundary
    integer locked_updates = 0;
    integer code_before;
    real    stop_at = 0.0;
    integer done_file;
    initial done_file = $fopen("done.txt");
    always @(posedge lclk) begin
        code_before = dut.position;
        #2;
        locked_updates = lock ? locked_updates + 1 : 0;
        if (locked_updates >= 3 && dut.position > code_before && stop_at == 0.0) begin
            stop_at = $ceil(($realtime + 40.0) / `STOP_CYCLE_PS) * `STOP_CYCLE_PS;
            $fdisplay(done_file, "done_s = %0.9e", stop_at * 1e-12);
            $fflush(done_file);
            #(stop_at - $realtime - 30.0) done = 1'b1;
        end
    end
`endif

endmodule
