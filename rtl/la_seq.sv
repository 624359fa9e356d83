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
    localparam int ReadyDelay = 2;
    localparam int LastCount = FastClocks + ReadyDelay - 1;

    logic gated_clk;
    logic reset_n;
    logic restart;
    logic [1:0] sync;
    logic [$clog2(LastCount + 1) - 1:0] count;
    logic [3:0] setting;
    logic [3:0] setting_first;
    logic [3:0] setting_second;
    logic [3:0] setting_copy;
    logic [3:0] setting_next;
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
        else if (restart) sync <= 2'b01;
        else sync <= {sync[0], 1'b1};

    // clocks since release, held at the last one
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) count <= '0;
        else if (restart) count <= '0;
        else if (sync[1] && count != LastCount) count <= count + 1'b1;

    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            fast <= 1'b1;
            ready <= 1'b0;
        end else if (restart) begin
            fast <= 1'b1;
            ready <= 1'b0;
        end else begin
            fast <= count < FastClocks - 1;
            ready <= count == LastCount;
        end

    // setting synchroniser and the copies that drive the analog switches
    assign setting = {trim, rate};
    assign restart = sync[1] && setting_second != setting_copy;

    // In reset each setting register is set or cleared from its pin, clock or
    // no clock, so that a wake-up starts in the selected range and the release
    // moves none of them. The kit's flop with both asynchronous inputs is
    // instantiated because the synthesis front end takes only one.
    assign load_one_n = ~setting | {4{reset_n}};
    assign load_zero_n = setting | {4{reset_n}};

    // the copies load one edge after a restart, once ready is already low
    assign setting_next = sync == 2'b01 ? setting_second : setting_copy;

    for (genvar i = 0; i < 4; i++) begin : setting_bit
        sky130_fd_sc_hd__dfbbp_1 first (
            .D(setting[i]),
            .CLK(gated_clk),
            .SET_B(load_one_n[i]),
            .RESET_B(load_zero_n[i]),
            .Q(setting_first[i]),
            .Q_N()
        );

        sky130_fd_sc_hd__dfbbp_1 second (
            .D(setting_first[i]),
            .CLK(gated_clk),
            .SET_B(load_one_n[i]),
            .RESET_B(load_zero_n[i]),
            .Q(setting_second[i]),
            .Q_N()
        );

        sky130_fd_sc_hd__dfbbp_1 copy (
            .D(setting_next[i]),
            .CLK(gated_clk),
            .SET_B(load_one_n[i]),
            .RESET_B(load_zero_n[i]),
            .Q(setting_copy[i]),
            .Q_N()
        );
    end

    assign {trim_q, rate_q} = setting_copy;

endmodule
