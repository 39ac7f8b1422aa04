`timescale 1ps/1fs

// the Icarus bridge passes at most 32 bits a port, so the outputs take three ports
module standby_ctl (
    input  logic [2:0]  pins,
    output logic [31:0] drive_even,
    output logic [31:0] drive_odd,
    output logic [29:0] drive_rest
);

    logic ref_clk, stby, cmp_high;
    logic lclk, ld;

    logic        rst_n, reg_clk, lock;
    logic [32:0] sel_even;
    logic [31:0] sel_odd;
    logic [15:0] therm;
    logic        inv, gate_en, pump_eq, cmp_clk;
    logic        frozen, gate_stby, cmp_az;
    logic [5:0]  dac;
    logic [15:0] reg_rdata;

    assign {ref_clk, stby, cmp_high} = pins;
    assign drive_even = sel_even[31:0];
    assign drive_odd  = sel_odd;
    assign drive_rest = {sel_even[32], therm, inv, gate_en, pump_eq, dac, cmp_clk, cmp_az, frozen, gate_stby};

    initial begin
        reg_clk = 1'b0;
        rst_n   = 1'b0;
    end
    always #2500 reg_clk = ~reg_clk;

    // no detector in this bench, and the logic ignores it in standby
    dll_ctrl dut (
        .lclk, .rst_n, .pd_late(1'b0), .cmp_high, .reg_clk,
        .reg_addr(4'd0), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata,
        .stby, .lock, .sel_even, .sel_odd, .therm,
        .inv, .gate_en, .pump_eq, .dac, .cmp_clk,
        .frozen, .gate_stby, .cmp_az
    );

    div8_beh #(.DELAY(`DIV_DELAY)) div (.clk(ref_clk), .lclk, .ld);

    `include "preset.vh"

    // logic outputs once a logic clock, to show that they hold through the run
    integer log_file;
    initial log_file = $fopen("standby_log.txt");
    always @(posedge lclk)
        #1 begin
            $fdisplay(log_file, "%0.1f %0d %0d %0d %0d %0d %0d %0d %0d", $realtime - 1.0, dut.state,
                      dut.position, dac, pump_eq, frozen, cmp_az, gate_stby, dut.stby_sync);
            $fflush(log_file);
        end

endmodule
