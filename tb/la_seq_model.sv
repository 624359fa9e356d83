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

    // the setting at the synchroniser's first stage, a difference from the
    // copy seen there one clock later, and the copy
    logic [3:0] first;
    logic changed = 1'b0;
    logic [3:0] copy;

    function automatic bit running();
        running = en === 1'b1 && bias_ok === 1'b1;
    endfunction

    // reset acts at once, clock or no clock, and the setting follows the pins
    always @(en, bias_ok, rate, trim)
        if (!running()) begin
            edges = 0;
            first = {trim, rate};
            copy = first;
        end

    // The copy takes the first stage's setting as the count passes the
    // release synchroniser's first stage. A change seen a clock after the
    // first stage restarts the count there, except on the clock that loads
    // the copy, which still compares against the old copy.
    always @(posedge clk)
        if (running()) begin : clock_edge
            bit loading;
            loading = edges == SyncClocks - 1;
            if (edges >= SyncClocks && changed) edges = SyncClocks - 1;
            else if (edges < ReadyAt) edges = edges + 1;
            changed = !loading && first != copy;
            if (loading) copy = first;
            first = {trim, rate};
        end

    assign fast = edges < FastEnd;
    assign ready = edges >= ReadyAt;
    assign {trim_q, rate_q} = copy;

endmodule
