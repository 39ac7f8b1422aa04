`timescale 1ps/1fs

module activity_tb;

    logic        lclk = 1'b0, reg_clk = 1'b0, rst_n = 1'b0;
    logic        pd_late = 1'b0, cmp_high = 1'b0;
    logic        lock, inv, gate_en, pump_eq, cmp_clk, frozen, gate_stby, cmp_az;
    logic [32:0] sel_even;
    logic [31:0] sel_odd;
    logic [15:0] therm, reg_rdata;
    logic [5:0]  dac;

    dll_ctrl dut (
        .lclk, .rst_n, .pd_late, .cmp_high, .reg_clk,
        .reg_addr(4'd0), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata,
        .stby(1'b0), .lock, .sel_even, .sel_odd, .therm,
        .inv, .gate_en, .pump_eq, .dac, .cmp_clk,
        .frozen, .gate_stby, .cmp_az
    );

    // clocks, reg_clk offset so that no edge meets an lclk edge
    always #(`LCLK_PERIOD / 2.0) lclk = ~lclk;
    initial begin
        #1300;
        forever #2500 reg_clk = ~reg_clk;
    end

    // position in sixteenths of a cell, read back from the selects and the weight
    function automatic int position();
        int even_tap = -1, odd_tap = -1, weight = 0;
        for (int i = 0; i < 33; i++) if (sel_even[i]) even_tap = 2 * i;
        for (int i = 0; i < 32; i++) if (sel_odd[i]) odd_tap = 2 * i + 1;
        for (int i = 0; i < 16; i++) weight += therm[i];
        return (16 - weight) * even_tap + weight * odd_tap;
    endfunction

    // line and detector: the sampled phase repeats every two half periods of code and moves by one
    // half period with inv, and the code just above the lock point reads late
    real phase;
    always @(negedge lclk) begin
        #100;
        phase = (position() - `LOCK_POSITION - 0.5 + (int'(inv) - `LOCK_INV) * `HALF_PERIOD) / (2.0 * `HALF_PERIOD);
        pd_late = phase - $floor(phase) < 0.5;
    end

    // comparator: high while the counter is below the settled code
    always @(posedge cmp_clk) #100 cmp_high = dac < `DUTY_CODE;

    // in lock, the dump covers whole dither periods of both loops
    int low_position = 1 << 12, high_position = -1, low_dac = 64, high_dac = -1;
    always @(posedge lclk) begin
        #200;
        if (position() < low_position) low_position = position();
        if (position() > high_position) high_position = position();
        if (int'(dac) < low_dac) low_dac = dac;
        if (int'(dac) > high_dac) high_dac = dac;
    end

    initial begin
        $dumpfile(`VCD_FILE);
        #20000 rst_n = 1'b1;
        fork
            @(posedge lock);
            repeat (1024) @(posedge lclk);
        join_any
        if (!lock) begin
            $display("locked = 0");
            $fatal(1, "no lock within 1024 logic clocks");
        end
        repeat (16) @(posedge lclk);
        $dumpvars(0, dut);
        low_position = 1 << 12;
        high_position = -1;
        low_dac = 64;
        high_dac = -1;
        repeat (`LCLK_CYCLES) @(posedge lclk);
        #200;
        $display("locked = 1");
        $display("dither_codes = %0d", high_position - low_position + 1);
        $display("dither_low = %0d", low_position);
        $display("dither_inv = %0d", inv);
        $display("duty_codes = %0d", high_dac - low_dac + 1);
        $display("duty_low = %0d", low_dac);
        $finish;
    end

endmodule
