`timescale 1ns / 1ps

// one supply ramp, with en high throughout and bias_ok unknown until the
// supply is up at 1 ns, then low until RiseNs
module la_seq_reset_case #(
    parameter real RiseNs = 4.0
) (
    input logic clk
);

    localparam real ResetNs = 1.0;
    localparam real CheckNs = 18.0;

    // a unit-delay netlist takes two gate delays to leave X after reset
    localparam real SettleNs = 5.0;

    logic en = 1'b1;
    logic bias_ok = 1'bx;
    wire fast;
    wire ready;
    wire model_fast;
    wire model_ready;

    bit watching = 1'b0;
    int released = 0;
    int checks = 0;
    int failures = 0;
    int unknown = 0;

    la_seq dut (
        .clk(clk),
        .en(en),
        .bias_ok(bias_ok),
        .fast(fast),
        .ready(ready)
    );

    la_seq_model model (
        .clk(clk),
        .en(en),
        .bias_ok(bias_ok),
        .fast(model_fast),
        .ready(model_ready)
    );

    initial begin
        #(ResetNs) bias_ok = 1'b0;
        #(RiseNs - ResetNs) bias_ok = 1'b1;
    end

    // unknown outputs at any time once reset has acted
    initial begin
        #(ResetNs + SettleNs) watching = 1'b1;
        note_unknown();
    end

    always @(fast, ready)
        if (watching) note_unknown();

    function automatic bit known(input logic value);
        known = value === 1'b0 || value === 1'b1;
    endfunction

    task automatic note_unknown;
        if (!known(fast) || !known(ready)) begin
            failures++;
            unknown++;
            if (unknown <= 4)
                $display("unknown output at %0.3f ns (bias_ok rise at %0.1f ns): fast %b, ready %b",
                         $realtime, RiseNs, fast, ready);
        end
    endtask

    // outputs against the model every clock, 2 ns before the next edge
    always @(posedge clk)
        if (watching) begin
            #(CheckNs);
            if ({fast, ready} !== {model_fast, model_ready}) begin
                failures++;
                if (failures <= 8)
                    $display("mismatch at %0.3f ns (bias_ok rise at %0.1f ns): fast %b, ready %b, model %b, %b",
                             $realtime, RiseNs, fast, ready, model_fast, model_ready);
            end
            if (model_ready) released = 1;
            checks++;
        end

endmodule

module la_seq_reset_bench;

    localparam real EndNs = 800.0;

    logic clk = 1'b0;

    always #10 clk = !clk;

    // bias_ok rises before the first edge, and 1, 3 and 11 edges later
    la_seq_reset_case #(.RiseNs(4.0)) no_edge (.clk(clk));
    la_seq_reset_case #(.RiseNs(23.5)) one_edge (.clk(clk));
    la_seq_reset_case #(.RiseNs(76.0)) three_edges (.clk(clk));
    la_seq_reset_case #(.RiseNs(237.0)) eleven_edges (.clk(clk));

    initial begin
        #(EndNs);
        $display("result bench=reset cases=4 checks=%0d failures=%0d unknown=%0d released=%0d",
                 no_edge.checks + one_edge.checks + three_edges.checks + eleven_edges.checks,
                 no_edge.failures + one_edge.failures + three_edges.failures + eleven_edges.failures,
                 no_edge.unknown + one_edge.unknown + three_edges.unknown + eleven_edges.unknown,
                 no_edge.released + one_edge.released + three_edges.released + eleven_edges.released);
        $finish;
    end

endmodule
