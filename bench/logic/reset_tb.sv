`timescale 1ps/1fs

module reset_tb;

    localparam int LCLK_CYCLES = 16;

    logic        lclk = 1'b0, reg_clk = 1'b0;
    logic        rst_n;
    logic        pd_late, cmp_high, stby, reg_we;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;

    logic [15:0] reg_rdata;
    logic        lock, inv, gate_en, pump_eq, cmp_clk, frozen, gate_stby, cmp_az;
    logic [32:0] sel_even;
    logic [31:0] sel_odd;
    logic [15:0] therm;
    logic [5:0]  dac;

    dll_ctrl dut (.*);

    // slowest lclk against the register clock
    always #3333 lclk = ~lclk;
    always #2500 reg_clk = ~reg_clk;

    integer unknown = 0;

    task automatic tally(input string name, input logic [63:0] value, input int width);
        int bad = 0;
        for (int i = 0; i < width; i++)
            if ($isunknown(value[i])) bad++;
        if (bad != 0) $display("unknown: %s, %0d of %0d bits", name, bad, width);
        unknown += bad;
    endtask

    // every other input stays unknown for the whole run
    initial begin
        #1000 rst_n = 1'b0;
        repeat (LCLK_CYCLES) @(posedge lclk);
        #1000;

        tally("reg_rdata", {48'd0, reg_rdata}, 16);
        tally("lock", {63'd0, lock}, 1);
        tally("sel_even", {31'd0, sel_even}, 33);
        tally("sel_odd", {32'd0, sel_odd}, 32);
        tally("therm", {48'd0, therm}, 16);
        tally("inv", {63'd0, inv}, 1);
        tally("gate_en", {63'd0, gate_en}, 1);
        tally("pump_eq", {63'd0, pump_eq}, 1);
        tally("dac", {58'd0, dac}, 6);
        tally("cmp_clk", {63'd0, cmp_clk}, 1);
        tally("frozen", {63'd0, frozen}, 1);
        tally("gate_stby", {63'd0, gate_stby}, 1);
        tally("cmp_az", {63'd0, cmp_az}, 1);

        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
