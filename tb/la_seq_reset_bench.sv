`timescale 1ns / 1ps

// One supply ramp with bias_ok unknown until the supply is up at 1 ns, then
// low until RiseNs. en is high throughout unless EnRiseNs is set, when it is
// low from 1 ns until then. The setting starts at rate high and trim 4 and
// takes up to two new values on the way.
module la_seq_reset_case #(
    parameter real RiseNs = 4.0,
    parameter real EnRiseNs = 0.0,
    parameter real FirstChangeNs = 0.0,
    parameter logic [3:0] FirstSetting = 4'b1001,
    parameter real SecondChangeNs = 0.0,
    parameter logic [3:0] SecondSetting = 4'b1001
) (
    input logic clk
);

    localparam real ResetNs = 1.0;
    localparam real CheckNs = 18.0;

    // a unit-delay netlist takes two gate delays to leave X after reset
    localparam real SettleNs = 5.0;

    logic en = 1'b1;
    logic bias_ok = 1'bx;
    logic rate = 1'b1;
    logic [2:0] trim = 3'd4;
    wire fast;
    wire ready;
    wire rate_q;
    wire [2:0] trim_q;
    wire model_fast;
    wire model_ready;
    wire model_rate_q;
    wire [2:0] model_trim_q;

    bit watching = 1'b0;
    int released = 0;
    int checks = 0;
    int failures = 0;
    int unknown = 0;
    int changes = 0;
    int restarts = 0;

    la_seq dut (
        .clk(clk),
        .en(en),
        .bias_ok(bias_ok),
        .rate(rate),
        .trim(trim),
        .fast(fast),
        .ready(ready),
        .rate_q(rate_q),
        .trim_q(trim_q)
    );

    la_seq_model model (
        .clk(clk),
        .en(en),
        .bias_ok(bias_ok),
        .rate(rate),
        .trim(trim),
        .fast(model_fast),
        .ready(model_ready),
        .rate_q(model_rate_q),
        .trim_q(model_trim_q)
    );

    initial begin
        #(ResetNs) bias_ok = 1'b0;
        #(RiseNs - ResetNs) bias_ok = 1'b1;
    end

    initial
        if (EnRiseNs > 0.0) begin
            #(ResetNs) en = 1'b0;
            #(EnRiseNs - ResetNs) en = 1'b1;
        end

    initial
        if (FirstChangeNs > 0.0) begin
            #(FirstChangeNs) {trim, rate} = FirstSetting;
            changes++;
            if (SecondChangeNs > 0.0) begin
                #(SecondChangeNs - FirstChangeNs) {trim, rate} = SecondSetting;
                changes++;
            end
        end

    // restarts of the count while running, as the model makes them
    int previous_edges = 0;
    always @(model.edges) begin
        if (model.edges < previous_edges && en === 1'b1 && bias_ok === 1'b1) restarts++;
        previous_edges = model.edges;
    end

    // unknown outputs at any time once reset has acted
    initial begin
        #(ResetNs + SettleNs) watching = 1'b1;
        note_unknown();
    end

    always @(fast, ready, rate_q, trim_q)
        if (watching) note_unknown();

    // the switches never move while ready is high and the sequencer runs
    always @(rate_q, trim_q)
        if (watching && ready === 1'b1 && en === 1'b1 && bias_ok === 1'b1) begin
            failures++;
            $display("setting moved with ready high at %0.3f ns in %m: rate_q %b, trim_q %b",
                     $realtime, rate_q, trim_q);
        end

    function automatic bit known(input logic value);
        known = value === 1'b0 || value === 1'b1;
    endfunction

    task automatic note_unknown;
        if (!known(fast) || !known(ready) || !known(rate_q) || !known(trim_q[0]) || !known(trim_q[1])
                || !known(trim_q[2])) begin
            failures++;
            unknown++;
            if (unknown <= 4)
                $display("unknown output at %0.3f ns in %m: fast %b, ready %b, rate_q %b, trim_q %b",
                         $realtime, fast, ready, rate_q, trim_q);
        end
    endtask

    // outputs against the model every clock, 2 ns before the next edge
    always @(posedge clk)
        if (watching) begin
            #(CheckNs);
            if ({fast, ready, rate_q, trim_q} !== {model_fast, model_ready, model_rate_q, model_trim_q}) begin
                failures++;
                if (failures <= 8)
                    $display("mismatch at %0.3f ns in %m: fast %b, ready %b, rate_q %b, trim_q %b, model %b, %b, %b, %b",
                             $realtime, fast, ready, rate_q, trim_q, model_fast, model_ready,
                             model_rate_q, model_trim_q);
            end
            if (model_ready) released = 1;
            checks++;
        end

endmodule

module la_seq_reset_bench;

    localparam real EndNs = 1700.0;
    localparam int Cases = 9;

    logic clk = 1'b0;

    always #10 clk = !clk;

    // bias_ok rises before the first edge, and 1, 3 and 11 edges later
    la_seq_reset_case #(.RiseNs(4.0)) no_edge (.clk(clk));
    la_seq_reset_case #(.RiseNs(23.5)) one_edge (.clk(clk));
    la_seq_reset_case #(.RiseNs(76.0)) three_edges (.clk(clk));
    la_seq_reset_case #(.RiseNs(237.0)) eleven_edges (.clk(clk));

    // the rate with ready high, then the trim once ready is back
    la_seq_reset_case #(.RiseNs(4.0), .FirstChangeNs(496.0), .FirstSetting(4'b1000),
                        .SecondChangeNs(1096.0), .SecondSetting(4'b0110)) at_ready (.clk(clk));

    // a trim step in fast settle, and back again within the count
    la_seq_reset_case #(.RiseNs(4.0), .FirstChangeNs(156.0), .FirstSetting(4'b0111),
                        .SecondChangeNs(256.0), .SecondSetting(4'b1001)) in_settle (.clk(clk));

    // the rate with bias_ok still low, then the trim with en low
    la_seq_reset_case #(.RiseNs(237.0), .FirstChangeNs(96.0), .FirstSetting(4'b1000)) in_reset (.clk(clk));
    la_seq_reset_case #(.RiseNs(4.0), .EnRiseNs(116.0), .FirstChangeNs(56.0),
                        .FirstSetting(4'b0001)) en_low (.clk(clk));

    // trim and rate 4 ns before en rises, and both back 5 ns after it
    la_seq_reset_case #(.RiseNs(4.0), .EnRiseNs(60.0), .FirstChangeNs(56.0), .FirstSetting(4'b0110),
                        .SecondChangeNs(65.0), .SecondSetting(4'b1001)) at_en_rise (.clk(clk));

    initial begin
        #(EndNs);
        $display("result bench=reset cases=%0d checks=%0d failures=%0d unknown=%0d released=%0d changes=%0d restarts=%0d",
                 Cases,
                 no_edge.checks + one_edge.checks + three_edges.checks + eleven_edges.checks
                     + at_ready.checks + in_settle.checks + in_reset.checks + en_low.checks + at_en_rise.checks,
                 no_edge.failures + one_edge.failures + three_edges.failures + eleven_edges.failures
                     + at_ready.failures + in_settle.failures + in_reset.failures + en_low.failures
                     + at_en_rise.failures,
                 no_edge.unknown + one_edge.unknown + three_edges.unknown + eleven_edges.unknown
                     + at_ready.unknown + in_settle.unknown + in_reset.unknown + en_low.unknown
                     + at_en_rise.unknown,
                 no_edge.released + one_edge.released + three_edges.released + eleven_edges.released
                     + at_ready.released + in_settle.released + in_reset.released + en_low.released
                     + at_en_rise.released,
                 at_ready.changes + in_settle.changes + in_reset.changes + en_low.changes + at_en_rise.changes,
                 at_ready.restarts + in_settle.restarts + in_reset.restarts + en_low.restarts
                     + at_en_rise.restarts);
        $finish;
    end

endmodule
