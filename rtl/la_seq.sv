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

    logic reset_n;
    logic [1:0] sync;
    logic [$clog2(LastCount + 1) - 1:0] count;

    // every register is held while either input is low, so a supply ramp
    // with en already high starts from reset until the bias is up
    assign reset_n = en & bias_ok;

    // release synchroniser
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) sync <= '0;
        else sync <= {sync[0], 1'b1};

    // clocks since release, held at the last one
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) count <= '0;
        else if (sync[1] && count != LastCount) count <= count + 1'b1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            fast <= 1'b1;
            ready <= 1'b0;
        end else begin
            fast <= count < FastClocks - 1;
            ready <= count == LastCount;
        end

    always_ff @(posedge clk) begin
        rate_q <= rate;
        trim_q <= trim;
    end

endmodule
