`timescale 1ns / 1ps

module la_seq_bench;

    localparam int PeriodPs = 20000;
    localparam int CheckPs = 18000;
    localparam int MaxReports = 10;

    // inputs move only from 4 to 14 ns after a rising edge, so that the
    // release never meets an edge (the model has no metastability) and a
    // unit-delay netlist has settled by the check at 18 ns
    localparam int WindowStartPs = 4000;
    localparam int WindowEndPs = 14000;
    localparam int MinGlitchPs = 2000;

    integer seed = 1;
    integer state;
    int cycles = 20000;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic bias_ok = 1'bx;
    wire fast;
    wire ready;
    wire model_fast;
    wire model_ready;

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

    // tallies
    int checks = 0;
    int failures = 0;
    int unknown = 0;
    int glitches_low = 0;
    int glitches_high = 0;
    int spanning = 0;
    int ready_cycles = 0;
    int en_drops_at_ready = 0;
    int bias_drops_at_ready = 0;

    function automatic int draw(input int low, input int high);
        draw = low + $unsigned($random(state)) % (high - low + 1);
    endfunction

    function automatic logic level(input bit line);
        level = line ? bias_ok : en;
    endfunction

    task automatic drive(input bit line, input logic value);
        if (value == 1'b0 && model_ready === 1'b1 && level(line) === 1'b1) begin
            if (line) bias_drops_at_ready++;
            else en_drops_at_ready++;
        end
        if (line) bias_ok = value;
        else en = value;
    endtask

    // a pulse shorter than a clock, inside this window or ending in the next
    task automatic glitch(input bit line, input int start_ps);
        int end_ps;
        logic previous;
        if (start_ps >= WindowStartPs + MinGlitchPs && (start_ps > WindowEndPs - MinGlitchPs || draw(0, 1) == 1)) begin
            end_ps = PeriodPs + draw(WindowStartPs, start_ps - MinGlitchPs);
            spanning++;
        end else begin
            end_ps = draw(start_ps + MinGlitchPs, WindowEndPs);
        end
        previous = level(line);
        if (previous) glitches_low++;
        else glitches_high++;
        drive(line, !previous);
        #((end_ps - start_ps) / 1000.0);
        drive(line, previous);
    endtask

    // stimulus
    initial begin : stimulus
        int start_ps;
        int pick;
        bit line;
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
        state = seed;

        #1 en = 1'b0;
        bias_ok = 1'b0;

        forever begin
            @(posedge clk);
            start_ps = draw(WindowStartPs, WindowEndPs);
            #(start_ps / 1000.0);
            pick = draw(0, 999);
            line = draw(0, 1);

            // running: rare drops and low glitches, so that ready is often reached
            if (en && bias_ok) begin
                if (pick < 16) drive(line, 1'b0);
                else if (pick < 28) glitch(line, start_ps);

            // held in reset: raise a low input, or disturb either one
            end else begin
                if (level(line) && !level(!line)) line = !line;
                if (pick < 150) drive(line, 1'b1);
                else if (pick < 200) glitch(line, start_ps);
                else if (pick < 230) glitch(!line, start_ps);
                else if (pick < 250) drive(!line, 1'b0);
            end
        end
    end

    // check every clock, 2 ns before the next edge
    initial begin : checks_loop
        #1;
        forever begin
            @(posedge clk);
            #(CheckPs / 1000.0);
            compare("fast", fast, model_fast);
            compare("ready", ready, model_ready);
            if (model_ready) ready_cycles++;
            checks++;
            if (checks == cycles) begin
                $display("result bench=random seed=%0d cycles=%0d failures=%0d unknown=%0d glitches_low=%0d glitches_high=%0d spanning=%0d ready_cycles=%0d en_drops_at_ready=%0d bias_drops_at_ready=%0d",
                         seed, checks, failures, unknown, glitches_low, glitches_high, spanning,
                         ready_cycles, en_drops_at_ready, bias_drops_at_ready);
                $finish;
            end
        end
    end

    task automatic compare(input string name, input logic actual, input logic expected);
        if (actual !== 1'b0 && actual !== 1'b1) begin
            failures++;
            unknown++;
            if (failures <= MaxReports)
                $display("unknown at %0.3f ns: %s is %b (en %b, bias_ok %b)",
                         $realtime, name, actual, en, bias_ok);
        end else if (actual !== expected) begin
            failures++;
            if (failures <= MaxReports)
                $display("mismatch at %0.3f ns: %s is %b, model %b (en %b, bias_ok %b)",
                         $realtime, name, actual, expected, en, bias_ok);
        end
    endtask

    always #(PeriodPs / 2000.0) clk = !clk;

endmodule
