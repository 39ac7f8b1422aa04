`timescale 1ps/1fs

module line_beh (
    input  logic        in,
    input  logic [32:0] sel_even,
    input  logic [31:0] sel_odd,
    input  logic [15:0] therm,
    output logic        out
);

    // filled by line_fit.vh: tap arrival after t0, interpolator fraction, fixed part
    real tap_rise [0:64];
    real tap_fall [0:64];
    real frac_rise [0:16];
    real frac_fall [0:16];
    real base_rise, base_fall;

    `include "line_fit.vh"

    function automatic int onehot(input logic [32:0] bits);
        onehot = -1;
        for (int i = 0; i < 33; i++)
            if (bits[i]) onehot = (onehot == -1) ? i : -2;
    endfunction

    function automatic int weight(input logic [15:0] bits);
        weight = 0;
        for (int i = 0; i < 16; i++)
            weight += int'(bits[i]);
    endfunction

    // a select that is not one-hot has no delay in the model, so the run stops; before the
    // logic is preset no select is set and edges pass untimed. The function has no early
    // return, because under d_cosim every call after one that returned early came back at once
    function automatic real delay(input bit rising);
        int e, o, w;
        e = onehot(sel_even);
        o = onehot({1'b0, sel_odd});
        w = weight(therm);
        delay = 0.0;
        if (e == -2 || o == -2) begin
            $display("line_beh: select not one-hot at %0t", $realtime);
            $finish;
        end else if (e >= 0 && o >= 0) begin
            e = 2 * e;
            o = 2 * o + 1;
            if (rising)
                delay = base_rise + tap_rise[e] + (tap_rise[o] - tap_rise[e]) * frac_rise[w];
            else
                delay = base_fall + tap_fall[e] + (tap_fall[o] - tap_fall[e]) * frac_fall[w];
        end
    endfunction

    initial out = 1'b0;
    always @(posedge in) out <= #(delay(1'b1)) 1'b1;
    always @(negedge in) out <= #(delay(1'b0)) 1'b0;

endmodule
