    // the logic under test, with its register clock; the bench never writes a register
    logic        rst_n, reg_clk, lock;
    logic [32:0] sel_even;
    logic [31:0] sel_odd;
    logic [15:0] therm;
    logic        inv, gate_en, pump_eq, cmp_clk;
    logic        frozen, gate_stby, cmp_az;
    logic [5:0]  dac;
    logic [15:0] reg_rdata;

    initial begin
        reg_clk = 1'b0;
        rst_n   = 1'b0;
    end
    always #2500 reg_clk = ~reg_clk;

    dll_ctrl dut (
        .lclk, .rst_n, .pd_late, .cmp_high, .reg_clk,
        .reg_addr(4'd0), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata,
        .stby(1'b0), .lock, .sel_even, .sel_odd, .therm,
        .inv, .gate_en, .pump_eq, .dac, .cmp_clk,
        .frozen, .gate_stby, .cmp_az
    );
