// ---------------------------------------------------------------------------
// freq_loop.sv           Frequency loop on the total-phase advance
// ---------------------------------------------------------------------------

module freq_loop (
    input  logic        clk,
    input  logic        rst,
    input  logic        load,
    input  logic [6:0]  load_band,
    input  logic [15:0] load_code,
    input  logic        run,
    input  logic [4:0]  n,
    input  logic [6:0]  top_band,
    input  logic        band_fixed,
    input  logic [10:0] gain,
    input  logic [8:0]  advance,
    input  logic        good,
    output logic [6:0]  band,
    output logic [15:0] code,
    output logic [7:0]  fine,
    output logic        settled,
    output logic        runout
);

    // -----------------------------------------------------------------------
    // Fixed-point limits, code in Q8.8
    // -----------------------------------------------------------------------

    localparam int          WINDOW = 16;
    localparam logic [15:0]        TOP      = 16'hff00;
    localparam logic signed [26:0] TOP_WIDE = 27'sd65280;
    localparam logic [15:0]        MARGIN   = 16'h2000;

    assign fine = 8'((17'(code) + 17'h80) >> 8);

    // -----------------------------------------------------------------------
    // Windows of sixteen good advances
    // -----------------------------------------------------------------------
    // After a change of the code or the band the next three advances are
    // skipped, the last of them being the cycle in which the DAC settles.
    // Windows with no change between them are contiguous, so two of them
    // give the drift over 32 cycles to one step.

    logic [1:0]         settle;
    logic [4:0]         samples;
    logic [12:0]        sum;
    logic               judge;
    logic signed [13:0] drift;
    logic               paired;
    logic signed [13:0] last_drift;
    logic signed [14:0] pair_drift;
    logic               near;
    logic               pair_near;

    assign pair_drift = 15'(last_drift) + 15'(drift);
    assign near       = drift >= -14'sd1 && drift <= 14'sd1;
    assign pair_near  = pair_drift >= -15'sd1 && pair_drift <= 15'sd1;

    // -----------------------------------------------------------------------
    // Correction
    // -----------------------------------------------------------------------
    // The drift is in eighths over the window and the gain is 2^15 / D codes
    // in Q8, so their product is the code step in Q8.8 for a window of 16
    // cycles. A drift of one step is within the quantization of the total
    // phase, so a window within one step waits for the next, and the pair
    // hands over when its drift is within one step too, which bounds the
    // true drift below one step over 16 cycles. A correction that reverses
    // the last one is halved, down to an eighth, to stop the loop
    // alternating about the code it needs.

    logic signed [14:0] estimate;
    logic [2:0]         scale;
    logic signed [26:0] step;
    logic signed [26:0] wanted;
    logic               at_top;
    logic               at_bottom;
    logic               corrected;
    logic               last_sign;
    logic [1:0]         shift;
    logic [1:0]         next_shift;

    assign estimate   = near ? pair_drift : 15'(drift);
    assign next_shift = corrected && estimate[14] != last_sign && shift != 2'd3 ? shift + 2'd1 : shift;
    assign scale      = {1'b0, next_shift} + (near ? 3'd1 : 3'd0);
    assign step       = (estimate * signed'({1'b0, gain})) >>> scale;
    assign wanted     = signed'({11'b0, code}) - step;
    assign at_top     = code == TOP;
    assign at_bottom  = code == '0;

    // A code settled within 32 codes of a rail leaves the phase loop too
    // little room, so the band steps towards that rail where it can, and
    // the next windows move the code back by the measured band step. Such a
    // step is never taken against the previous one, so a band step wider
    // than the fine range less both margins cannot make the loop alternate.

    logic near_top;
    logic near_bottom;
    logic can_rise;
    logic can_fall;
    logic recentre;
    logic raised;
    logic lowered;

    assign near_top    = code > TOP - MARGIN;
    assign near_bottom = code < MARGIN;
    assign can_rise    = !band_fixed && band < top_band;
    assign can_fall    = !band_fixed && band != '0;
    assign recentre    = paired && ((near_top && can_rise && !lowered) ||
                                    (near_bottom && can_fall && !raised));

    // A rail is judged from a window measured at the rail: the band steps
    // if it can, else the loop has run out.

    always_ff @(posedge clk)
        if (rst) begin
            band       <= 7'd64;
            code       <= 16'h8000;
            settle     <= '0;
            samples    <= '0;
            sum        <= '0;
            judge      <= 1'b0;
            drift      <= '0;
            paired     <= 1'b0;
            last_drift <= '0;
            settled    <= 1'b0;
            runout     <= 1'b0;
            corrected  <= 1'b0;
            last_sign  <= 1'b0;
            shift      <= '0;
            raised     <= 1'b0;
            lowered    <= 1'b0;
        end else begin
            settled <= 1'b0;
            runout  <= 1'b0;
            judge   <= 1'b0;

            if (load) begin
                band      <= load_band;
                code      <= load_code > TOP ? TOP : load_code;
                settle    <= 2'd3;
                samples   <= '0;
                sum       <= '0;
                paired    <= 1'b0;
                corrected <= 1'b0;
                shift     <= '0;
                raised    <= 1'b0;
                lowered   <= 1'b0;
            end else if (!run) begin
                settle  <= 2'd3;
                samples <= '0;
                sum     <= '0;
                paired  <= 1'b0;
            end else if (judge && near && !(paired && !pair_near) && recentre) begin
                samples   <= '0;
                sum       <= '0;
                paired    <= 1'b0;
                settle    <= 2'd3;
                corrected <= 1'b0;
                shift     <= '0;
                if (near_top) begin
                    band   <= band + 7'd1;
                    raised <= 1'b1;
                end else begin
                    band    <= band - 7'd1;
                    lowered <= 1'b1;
                end
            end else if (judge && near && !(paired && !pair_near)) begin
                // no change, so the next window goes on from this cycle
                paired     <= 1'b1;
                last_drift <= drift;
                settled    <= paired;
                samples    <= good ? 5'd1 : 5'd0;
                sum        <= good ? 13'(advance) : '0;
            end else if (judge) begin
                samples   <= '0;
                sum       <= '0;
                paired    <= 1'b0;
                settle    <= 2'd3;
                corrected <= 1'b1;
                last_sign <= estimate[14];
                shift     <= next_shift;
                if (at_top && wanted > TOP_WIDE) begin
                    corrected <= 1'b0;
                    shift     <= '0;
                    if (can_rise)
                        band <= band + 7'd1;
                    else
                        runout <= 1'b1;
                end else if (at_bottom && wanted < 0) begin
                    corrected <= 1'b0;
                    shift     <= '0;
                    if (can_fall)
                        band <= band - 7'd1;
                    else
                        runout <= 1'b1;
                end else if (wanted > TOP_WIDE)
                    code <= TOP;
                else if (wanted < 0)
                    code <= '0;
                else
                    code <= wanted[15:0];
            end else if (settle != '0)
                settle <= settle - 2'd1;
            else if (good) begin
                sum     <= sum + 13'(advance);
                samples <= samples + 5'd1;
                if (samples == 5'(WINDOW - 1)) begin
                    judge <= 1'b1;
                    drift <= signed'({1'b0, sum + 13'(advance)}) - signed'(14'({n, 7'b0}));
                end
            end
        end

endmodule
