// ---------------------------------------------------------------------------
// pi_filter.sv           Type-II PI filter for the fine code
// ---------------------------------------------------------------------------

module pi_filter (
    input  logic               clk,
    input  logic               rst,
    input  logic               enable,
    input  logic               load,
    input  logic        [19:0] preset,
    input  logic signed [3:0]  err,
    input  logic        [15:0] kp,
    input  logic        [15:0] ki,
    output logic        [7:0]  fine,
    output logic signed [23:0] integ
);

    // -----------------------------------------------------------------------
    // Fixed-point limits, Q11.12 signed
    // -----------------------------------------------------------------------

    localparam logic signed [23:0] TOP      = 24'sd255 <<< 12;
    localparam logic signed [23:0] MIDSCALE = 24'sd128 <<< 12;
    localparam logic signed [23:0] HALF     = 24'sd1 <<< 11;

    function automatic logic signed [23:0] clamp(input logic signed [23:0] value);
        if (value < 0)
            clamp = '0;
        else if (value > TOP)
            clamp = TOP;
        else
            clamp = value;
    endfunction

    function automatic logic [7:0] code(input logic signed [23:0] value);
        logic signed [23:0] rounded;
        rounded = clamp(value + HALF);
        code    = 8'(rounded >>> 12);
    endfunction

    // -----------------------------------------------------------------------
    // Proportional and integral paths
    // -----------------------------------------------------------------------
    // The proportional term is taken about the updated integrator, so an
    // error captured in one reference cycle moves the code at the next edge.

    logic signed [23:0] integral_step;
    logic signed [23:0] proportional_step;
    logic signed [23:0] integ_next;

    assign integral_step     = 24'(signed'({1'b0, ki}) * err);
    assign proportional_step = 24'(signed'({1'b0, kp}) * err);
    assign integ_next        = clamp(integ - integral_step);

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------

    always_ff @(posedge clk)
        if (rst) begin
            integ <= MIDSCALE;
            fine  <= 8'd128;
        end else if (load) begin
            integ <= clamp(signed'({4'b0000, preset}));
            fine  <= code(signed'({4'b0000, preset}));
        end else if (enable) begin
            integ <= integ_next;
            fine  <= code(integ_next - proportional_step);
        end

endmodule
