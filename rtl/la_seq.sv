module la_seq (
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

    localparam int FastClocks = 16;

    logic gated_clk;
    logic reset_n;
    logic restart;
    logic load;
    logic changed;
    logic settled;
    logic [1:0] sync;
    logic [$clog2(FastClocks) - 1:0] count;
    logic [3:0] setting;
    logic [3:0] setting_first;
    logic [3:0] setting_copy;
    logic [3:0] load_one_n;
    logic [3:0] load_zero_n;

    // with en low no register or clock buffer below the gate switches
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK(clk),
        .GATE(en),
        .GCLK(gated_clk)
    );

    // every register is held while either input is low, so a supply ramp
    // with en already high starts from reset until the bias is up
    assign reset_n = en & bias_ok;

    // release synchroniser, restarted at its second stage by a new setting
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) sync <= '0;
        else sync <= {sync[0] && !restart, 1'b1};

    // The count needs no reset of its own. It is cleared at every clock until
    // sync[1] is high, which takes two clocks after a release and one after a
    // restart. It wraps as fast settle ends, and only its first clocks after
    // that are read.
    always_ff @(posedge gated_clk)
        if (!sync[1]) count <= '0;
        else count <= count + 1'b1;

    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) settled <= 1'b0;
        else if (restart) settled <= 1'b0;
        else if (sync[1] && count == FastClocks - 1) settled <= 1'b1;

    // settled rises with the count at zero, so the first count with bit 0
    // set raises ready two clocks after fast falls
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) ready <= 1'b0;
        else if (restart) ready <= 1'b0;
        else if (settled && count[0]) ready <= 1'b1;

    assign fast = !settled;

    // setting synchroniser and the copies that drive the analog switches
    assign setting = {trim, rate};

    // The first stage needs no reset. The clock runs whenever en is high, so
    // after a release it has been refreshed by the time the copies load from
    // it or the change flag is read.
    always_ff @(posedge gated_clk)
        setting_first <= setting;

    // The copies are the second stage. They load at the second edge after a
    // release or restart, once ready is already low, and the change flag
    // skips that edge, where it would still compare against the old copy.
    assign load = sync == 2'b01;

    always_ff @(posedge gated_clk)
        changed <= !load && setting_first != setting_copy;

    assign restart = sync[1] && changed;

    // In reset each copy is set or cleared from its pin, clock or no clock,
    // so that a wake-up starts in the selected range and the release moves
    // none of them. The kit's scan flop is instantiated because it has both
    // asynchronous inputs, which the synthesis front end cannot infer, and
    // its scan multiplexer serves as the load select.
    assign load_one_n = ~setting | {4{reset_n}};
    assign load_zero_n = setting | {4{reset_n}};

    for (genvar i = 0; i < 4; i++) begin : setting_bit
        sky130_fd_sc_hd__sdfbbp_1 copy (
            .D(setting_copy[i]),
            .SCD(setting_first[i]),
            .SCE(load),
            .CLK(gated_clk),
            .SET_B(load_one_n[i]),
            .RESET_B(load_zero_n[i]),
            .Q(setting_copy[i]),
            .Q_N()
        );
    end

    assign {trim_q, rate_q} = setting_copy;

endmodule
