// ---------------------------------------------------------------------------
// lock_detect.sv         Lock, counter gating and harmonic check
// ---------------------------------------------------------------------------

module lock_detect (
    input  logic              clk,
    input  logic              rst,
    input  logic              phase,
    input  logic              clear,
    input  logic signed [3:0] err,
    input  logic              valid,
    input  logic [4:0]        n,
    input  logic [8:0]        advance,
    input  logic              good,
    output logic              locked,
    output logic              wake,
    output logic              harmonic_fail
);

    localparam logic [5:0] LOCK_SAMPLES = 6'd32;
    localparam logic [7:0] WAKE_CYCLES  = 8'd6;
    localparam logic [7:0] CHECK_SLOT   = 8'd16;

    // -----------------------------------------------------------------------
    // Lock
    // -----------------------------------------------------------------------
    // Thirty-two valid errors of one half-step in a row. An invalid word
    // neither counts nor breaks the run. A move clears the flag at once,
    // because the phase loop leaves only two cycles later.

    logic [5:0] run_length;

    always_ff @(posedge clk)
        if (rst) begin
            run_length <= '0;
            locked     <= 1'b0;
        end else if (!phase || clear) begin
            run_length <= '0;
            locked     <= 1'b0;
        end else if (valid) begin
            if (err != 4'sd1 && err != -4'sd1)
                run_length <= '0;
            else if (run_length != LOCK_SAMPLES)
                run_length <= run_length + 6'd1;
            if (run_length == LOCK_SAMPLES - 6'd1 && (err == 4'sd1 || err == -4'sd1))
                locked <= 1'b1;
        end

    // -----------------------------------------------------------------------
    // Counter gating and harmonic check
    // -----------------------------------------------------------------------
    // In lock the counter runs for six cycles every 256, which leaves two
    // good advances once the first two counts are discarded. In lock the
    // total phase moves only with the sampled phase, less than four steps
    // over those cycles, so a drift of four steps or more from N cycles a
    // cycle is a count error or a wrong harmonic.

    logic [7:0]  slot;
    logic [10:0] sum;
    logic [1:0]  samples;
    logic [10:0] expected;
    logic signed [11:0] drift;

    assign wake = !locked || slot < WAKE_CYCLES;

    always_comb
        case (samples)
            2'd1:    expected = {3'b000, n, 3'b000};
            2'd2:    expected = {2'b00, n, 4'b0000};
            2'd3:    expected = {2'b00, n, 4'b0000} + {3'b000, n, 3'b000};
            default: expected = '0;
        endcase

    assign drift = signed'({1'b0, sum}) - signed'({1'b0, expected});

    always_ff @(posedge clk)
        if (rst) begin
            slot          <= '0;
            sum           <= '0;
            samples       <= '0;
            harmonic_fail <= 1'b0;
        end else begin
            harmonic_fail <= 1'b0;
            if (!locked) begin
                slot    <= '0;
                sum     <= '0;
                samples <= '0;
            end else begin
                slot <= slot + 8'd1;
                if (slot == CHECK_SLOT) begin
                    harmonic_fail <= samples != '0 && (drift >= 12'sd4 || drift <= -12'sd4);
                    sum           <= '0;
                    samples       <= '0;
                end else if (good && samples != 2'd3) begin
                    sum     <= sum + 11'(advance);
                    samples <= samples + 2'd1;
                end
            end
        end

endmodule
