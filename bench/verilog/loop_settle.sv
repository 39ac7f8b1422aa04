`timescale 1ps/1fs

module loop_settle (
    input  logic [3:0]  pins,
    output logic [14:0] drive
);

    logic ref_clk, line_in, pd_late, cmp_high;
    logic line_out, ld, lclk;

    `include "loop_ctl.svh"

    assign {ref_clk, line_in, pd_late, cmp_high} = pins;
    assign drive = {line_out, ld, inv, gate_en, pump_eq, dac, cmp_clk, cmp_az, gate_stby, frozen};

    line_beh line (.in(line_in), .sel_even, .sel_odd, .therm, .out(line_out));
    div8_beh #(.DELAY(`DIV_DELAY)) div (.clk(ref_clk), .lclk, .ld);

    `include "preset.vh"
    `include "loop_log.svh"

endmodule
