// ---------------------------------------------------------------------------
// gain_trim.sv           DCO gain from a 64-code fine step
// ---------------------------------------------------------------------------

module gain_trim (
    input  logic        clk,
    input  logic        rst,
    input  logic        start,
    input  logic [4:0]  n,
    input  logic [15:0] centre,
    input  logic [8:0]  advance,
    input  logic        good,
    output logic [7:0]  fine,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [9:0]  d,
    output logic [19:0] reciprocal
);

    // -----------------------------------------------------------------------
    // Window about the centre
    // -----------------------------------------------------------------------
    // The 64-code window is shifted to stay inside the DAC range, so a
    // centre near a rail still gives a full step.

    logic [7:0] middle;
    logic [7:0] low_code;

    assign middle   = 8'((17'(centre) + 17'h80) >> 8);
    assign low_code = middle < 8'd32 ? 8'd0 : (middle > 8'd223 ? 8'd191 : middle - 8'd32);

    // -----------------------------------------------------------------------
    // Nominal gain and limits
    // -----------------------------------------------------------------------
    // D is nominally 5.75 N, rounded. A trimmed D outside half to twice the
    // nominal value is a failure, and D is clamped to the bound it crossed.
    // The clamped gain stays nearer the DCO's own than the nominal would.

    logic [9:0] nominal;

    assign nominal = (10'd23 * 10'(n) + 10'd2) >> 2;

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    typedef enum logic [2:0] {
        IDLE,
        LOW,
        HIGH,
        CHECK,
        DIVIDE,
        FINISH
    } state_t;

    state_t             state;
    logic [1:0]         settle;
    logic [5:0]         samples;
    logic [13:0]        sum;
    logic [13:0]        low_sum;
    logic signed [14:0] difference;
    logic [4:0]         bit_index;
    logic [9:0]         remainder;
    logic [10:0]        shifted;

    assign busy       = state != IDLE;
    assign difference = signed'({1'b0, sum}) - signed'({1'b0, low_sum});

    // Restoring division of 2^24 by D, one quotient bit a cycle. The
    // quotient stays below 2^20 because D is at least 23.
    assign shifted = {remainder, bit_index == 5'd24};

    always_ff @(posedge clk)
        if (rst) begin
            state      <= IDLE;
            fine       <= 8'd128;
            settle     <= '0;
            samples    <= '0;
            sum        <= '0;
            low_sum    <= '0;
            done       <= 1'b0;
            fail       <= 1'b0;
            d          <= '0;
            reciprocal <= '0;
            bit_index  <= '0;
            remainder  <= '0;
        end else begin
            done <= 1'b0;

            // A start restarts the trim from any state through the branch
            // of IDLE, so a calibration restarted mid-trim measures afresh.
            case (start ? IDLE : state)
                IDLE:
                    if (start) begin
                        state   <= LOW;
                        fine    <= low_code;
                        settle  <= 2'd3;
                        samples <= '0;
                        sum     <= '0;
                        fail    <= 1'b0;
                    end

                LOW, HIGH:
                    if (settle != '0)
                        settle <= settle - 2'd1;
                    else if (samples == 6'd32) begin
                        if (state == LOW) begin
                            state   <= HIGH;
                            fine    <= fine + 8'd64;
                            settle  <= 2'd3;
                            samples <= '0;
                            sum     <= '0;
                            low_sum <= sum;
                        end else
                            state <= CHECK;
                    end else if (good) begin
                        sum     <= sum + 14'(advance);
                        samples <= samples + 6'd1;
                    end

                CHECK: begin
                    state      <= DIVIDE;
                    bit_index  <= 5'd24;
                    remainder  <= '0;
                    reciprocal <= '0;
                    if (difference < signed'(15'(nominal >> 1))) begin
                        fail <= 1'b1;
                        d    <= nominal >> 1;
                    end else if (difference > signed'(15'(nominal << 1))) begin
                        fail <= 1'b1;
                        d    <= nominal << 1;
                    end else
                        d <= difference[9:0];
                end

                DIVIDE: begin
                    if (shifted >= {1'b0, d}) begin
                        remainder  <= 10'(shifted - {1'b0, d});
                        reciprocal <= {reciprocal[18:0], 1'b1};
                    end else begin
                        remainder  <= shifted[9:0];
                        reciprocal <= {reciprocal[18:0], 1'b0};
                    end
                    if (bit_index == '0)
                        state <= FINISH;
                    else
                        bit_index <= bit_index - 5'd1;
                end

                FINISH: begin
                    state <= IDLE;
                    done  <= 1'b1;
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
