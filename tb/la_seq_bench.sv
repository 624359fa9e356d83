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

    // A setting change keeps this far from any move of en or bias_ok, since a
    // pin that moves as the reset is released may or may not be loaded by it,
    // and the model takes one order only.
    localparam int SeparationPs = 3000;

    integer seed = 1;
    integer state;
    int cycles = 20000;

    logic clk = 1'b0;
    logic en = 1'bx;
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
    int rate_changes_at_ready = 0;
    int trim_changes_at_ready = 0;
    int changes_in_settle = 0;
    int changes_en_low = 0;
    int changes_near_en_rise = 0;

    realtime last_release_by_en = -1.0e9;
    realtime last_change = -1.0e9;

    function automatic int draw(input int low, input int high);
        draw = low + $unsigned($random(state)) % (high - low + 1);
    endfunction

    function automatic logic level(input bit line);
        level = line ? bias_ok : en;
    endfunction

    function automatic bit near(input realtime first, input realtime second);
        near = second - first < PeriodPs / 1000.0;
    endfunction

    task automatic drive(input bit line, input logic value);
        if (value == 1'b0 && model_ready === 1'b1 && level(line) === 1'b1) begin
            if (line) bias_drops_at_ready++;
            else en_drops_at_ready++;
        end
        if (!line && value === 1'b1 && en !== 1'b1 && bias_ok === 1'b1) begin
            last_release_by_en = $realtime;
            if (near(last_change, $realtime)) changes_near_en_rise++;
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

    // a new rate, a new trim code, or both
    task automatic change_setting;
        int pick;
        logic [2:0] code;
        pick = draw(0, 9);
        if (model_ready === 1'b1) begin
            if (pick != 9 && pick % 2 == 0) rate_changes_at_ready++;
            else if (pick != 9) trim_changes_at_ready++;
        end else if (en === 1'b1 && bias_ok === 1'b1 && model_fast === 1'b1) begin
            changes_in_settle++;
        end
        if (en === 1'b0) changes_en_low++;
        if (near(last_release_by_en, $realtime)) changes_near_en_rise++;
        last_change = $realtime;

        code = trim + 3'(draw(1, 7));
        if (pick == 9) {rate, trim} = {!rate, code};
        else if (pick % 2 == 0) rate = !rate;
        else trim = code;
    endtask

    // stimulus
    initial begin : stimulus
        int start_ps;
        int pick;
        bit line;
        bit changed;
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
        state = seed;

        #1 en = 1'b0;
        bias_ok = 1'b0;

        forever begin
            @(posedge clk);

            // the setting first, then en and bias_ok a separation later; it
            // changes most often in reset and in the clock after a release by en
            #(WindowStartPs / 1000.0);
            if (near(last_release_by_en, $realtime)) changed = draw(0, 99) < 30;
            else if (en !== 1'b1 || bias_ok !== 1'b1) changed = draw(0, 99) < 10;
            else changed = draw(0, 99) < 2;
            if (changed) change_setting();
            start_ps = draw(changed ? WindowStartPs + SeparationPs : WindowStartPs, WindowEndPs);
            #((start_ps - WindowStartPs) / 1000.0);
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

    // the switches never move while ready is high and the sequencer runs
    always @(rate_q, trim_q)
        if (ready === 1'b1 && en === 1'b1 && bias_ok === 1'b1) begin
            failures++;
            if (failures <= MaxReports)
                $display("setting moved with ready high at %0.3f ns: rate_q %b, trim_q %b",
                         $realtime, rate_q, trim_q);
        end

    // check every clock, 2 ns before the next edge
    initial begin : checks_loop
        #1;
        forever begin
            @(posedge clk);
            #(CheckPs / 1000.0);
            compare("fast", fast, model_fast);
            compare("ready", ready, model_ready);
            compare("rate_q", rate_q, model_rate_q);
            for (int i = 0; i < 3; i++) compare($sformatf("trim_q[%0d]", i), trim_q[i], model_trim_q[i]);
            if (model_ready) ready_cycles++;
            checks++;
            if (checks == cycles) begin
                $display("result bench=random seed=%0d cycles=%0d failures=%0d unknown=%0d glitches_low=%0d glitches_high=%0d spanning=%0d ready_cycles=%0d en_drops_at_ready=%0d bias_drops_at_ready=%0d rate_changes_at_ready=%0d trim_changes_at_ready=%0d changes_in_settle=%0d changes_en_low=%0d changes_near_en_rise=%0d",
                         seed, checks, failures, unknown, glitches_low, glitches_high, spanning,
                         ready_cycles, en_drops_at_ready, bias_drops_at_ready, rate_changes_at_ready,
                         trim_changes_at_ready, changes_in_settle, changes_en_low, changes_near_en_rise);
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
