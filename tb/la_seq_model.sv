`timescale 1ns / 1ps

module la_seq_model #(
    parameter int SyncClocks = 2,
    parameter int FastClocks = 16,
    parameter int ReadyDelay = 2
) (
    input  logic clk,
    input  logic en,
    input  logic bias_ok,
    output logic fast,
    output logic ready
);

    localparam int FastEnd = SyncClocks + FastClocks;
    localparam int ReadyAt = FastEnd + ReadyDelay;

    // rising clock edges since the last release, held once ready is up
    int edges = ReadyAt;

    // reset acts at once, clock or no clock
    always @(en, bias_ok)
        if (en !== 1'b1 || bias_ok !== 1'b1) edges = 0;

    always @(posedge clk)
        if (en !== 1'b1 || bias_ok !== 1'b1) edges = 0;
        else if (edges < ReadyAt) edges = edges + 1;

    assign fast = edges < FastEnd;
    assign ready = edges >= ReadyAt;

endmodule
