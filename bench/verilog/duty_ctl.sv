`timescale 1ps/1fs

module duty_ctl (
    input  logic [1:0] pins,
    output logic [8:0] drive
);

    logic clk, cmp_high;
    logic lclk, ld;

    logic        rst_n, reg_clk, lock;
    logic [32:0] sel_even;
    logic [31:0] sel_odd;
    logic [15:0] therm;
    logic        inv, gate_en, pump_eq, cmp_clk;
    logic        frozen, gate_stby, cmp_az;
    logic [5:0]  dac;
    logic [15:0] reg_rdata;

    assign {clk, cmp_high} = pins;
    assign drive = {pump_eq, dac, cmp_clk, cmp_az};

    initial begin
        reg_clk = 1'b0;
        rst_n   = 1'b0;
    end
    always #2500 reg_clk = ~reg_clk;

    dll_ctrl dut (
        .lclk, .rst_n, .pd_late(1'b0), .cmp_high, .reg_clk,
        .reg_addr(4'd0), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata,
        .stby(1'b0), .lock, .sel_even, .sel_odd, .therm,
        .inv, .gate_en, .pump_eq, .dac, .cmp_clk,
        .frozen, .gate_stby, .cmp_az
    );

    div8_beh div (.clk, .lclk, .ld);

    `include "preset.vh"

    // every counter update, written just after the edge: time code decision
    integer log_file;
    logic decision;
    initial log_file = $fopen("duty_log.txt");
    always @(posedge lclk)
        if (dut.dcc_phase == 3'd5 && !pump_eq) begin
            decision = cmp_high;
            #1 $fdisplay(log_file, "%0.1f %0d %0d", $realtime - 1.0, dut.duty_count, decision);
            $fflush(log_file);
        end

endmodule
