`timescale 1ps/1fs

// the Icarus bridge passes at most 32 bits a port, so the outputs take three ports
module loop_whole (
    input  logic [2:0]  pins,
    output logic [31:0] drive_even,
    output logic [31:0] drive_odd,
    output logic [26:0] drive_rest
);

    logic lclk, pd_late, cmp_high;

    `include "loop_ctl.svh"

    assign {lclk, pd_late, cmp_high} = pins;
    assign drive_even = sel_even[31:0];
    assign drive_odd  = sel_odd;
    assign drive_rest = {sel_even[32], therm, inv, gate_en, pump_eq, dac, cmp_clk};

    `include "preset.vh"
    `include "loop_log.svh"

endmodule
