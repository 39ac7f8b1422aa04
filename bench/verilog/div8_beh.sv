`timescale 1ps/1fs

module div8_beh #(parameter real DELAY = 20.0) (
    input  logic clk,
    output logic lclk,
    output logic ld
);

    logic [2:0] count;

    // preset.vh may load another count at time 0
    initial count = 3'd7;
    always @(posedge clk) count <= #(DELAY) count + 3'd1;

    assign lclk = ~count[2];
    assign ld   = count == 3'd4;

endmodule
