`timescale 1ns / 1ps

module la_seq_model #(
    parameter int SyncClocks = 2,
    parameter int FastClocks = 16,
    parameter int ReadyDelay = 2
) (
    input  logic clk,
    input  logic en,
    input  logic bias_ok,
    input  logic rate,
    input  logic [2:0] trim,
    output logic fast,
    output logic ready,
    output logic rate_q,
    output logic [2:0] trim_q
);

    localparam int FastEnd = SyncClocks + FastClocks;
    localparam int ReadyAt = FastEnd + ReadyDelay;

    // rising clock edges since the last release or restart, held once ready is up
    int edges = ReadyAt;

    // the setting at the synchroniser's two stages and in the copy
    logic [3:0] first;
    logic [3:0] second;
    logic [3:0] copy;

    function automatic bit running();
        running = en === 1'b1 && bias_ok === 1'b1;
    endfunction

    // reset acts at once, clock or no clock, and the setting follows the pins
    always @(en, bias_ok, rate, trim)
        if (!running()) begin
            edges = 0;
            first = {trim, rate};
            second = first;
            copy = first;
        end

    // A new setting at the synchroniser's output restarts the count as if the
    // release had just passed the first stage; the copy takes the setting as
    // the count passes the second stage.
    always @(posedge clk)
        if (running()) begin
            if (edges == SyncClocks - 1) copy = second;
            if (edges >= SyncClocks && second != copy) edges = SyncClocks - 1;
            else if (edges < ReadyAt) edges = edges + 1;
            second = first;
            first = {trim, rate};
        end

    assign fast = edges < FastEnd;
    assign ready = edges >= ReadyAt;
    assign {trim_q, rate_q} = copy;

endmodule
