`timescale 1ps/1fs

// the Icarus bridge passes at most 32 bits a port, so the outputs take three ports
module loop_whole (
    input  logic [2:0]  pins,
    output logic [31:0] drive_even,
    output logic [31:0] drive_odd,
    output logic [30:0] drive_rest
);

    logic lclk, pd_late, cmp_high;
    logic done = 1'b0;

    `include "loop_ctl.svh"

    assign {lclk, pd_late, cmp_high} = pins;
    assign drive_even = sel_even[31:0];
    assign drive_odd  = sel_odd;
    assign drive_rest = {sel_even[32], therm, inv, gate_en, pump_eq, dac, cmp_clk, cmp_az, gate_stby, frozen, done};

    `include "preset.vh"
    `include "loop_log.svh"

    // done rises 2 ps after the first update, from the third on, whose direction differs from the one
    // before: the run then holds the two codes of a turn, and the deck stops there
    logic previous_up;
    integer updates_seen = 0;
    integer done_file;
    initial done_file = $fopen("done.txt");
    always @(posedge lclk) begin
        #2;
        if (updates_seen >= 2 && dut.last_up != previous_up && !done) begin
            done = 1'b1;
            $fdisplay(done_file, "done_s = %0.6e", $realtime * 1e-12);
            $fflush(done_file);
        end
        previous_up = dut.last_up;
        updates_seen = updates_seen + 1;
    end

endmodule
