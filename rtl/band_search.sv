// ---------------------------------------------------------------------------
// band_search.sv         Binary band search at mid-scale fine code
// ---------------------------------------------------------------------------

module band_search (
    input  logic       clk,
    input  logic       rst,
    input  logic       start,
    input  logic [4:0] n,
    input  logic [6:0] top_band,
    input  logic [8:0] advance,
    input  logic       good,
    output logic [6:0] band,
    output logic       busy,
    output logic       done,
    output logic [6:0] result
);

    // -----------------------------------------------------------------------
    // Step timing
    // -----------------------------------------------------------------------
    // A band set on edge P is judged on edge P + 4 from the advance between
    // edges P + 1 and P + 2, the first cycle clear of the band settling. A
    // step waits while the advance is not good.

    logic [1:0] cycle;
    logic       judge;

    assign judge = busy && cycle == 2'd3 && good;

    // -----------------------------------------------------------------------
    // Successive approximation
    // -----------------------------------------------------------------------
    // Seven steps set one bit each, from 64 down. The last band kept and the
    // last band rejected are neighbours, and both advances are kept. A trial
    // above the top enabled band is rejected without a measurement.

    logic [6:0] mask;
    logic [6:0] kept;
    logic [6:0] trial;
    logic [7:0] neighbour;
    logic       final_step;
    logic       low_seen;
    logic       high_seen;
    logic [8:0] low_advance;
    logic [8:0] high_advance;
    logic [6:0] high_band;
    logic [8:0] target;
    logic       fast;
    logic       choose;

    assign target     = {1'b0, n, 3'b000};
    assign neighbour  = {1'b0, kept} + 8'd1;
    assign final_step = mask == '0;
    assign trial      = kept | mask;
    assign fast       = advance > target;

    // -----------------------------------------------------------------------
    // Neighbour step
    // -----------------------------------------------------------------------
    // The eighth step measures the kept band if the search never kept one,
    // else the band above it, and the band of smaller fine offset wins.

    logic       keep;
    logic [6:0] next_kept;
    logic       next_low_seen;
    logic [7:0] next_neighbour;
    logic [6:0] next_trial;
    logic [6:0] last_band;
    logic       measure_low;
    logic [8:0] low_offset;
    logic [8:0] high_offset;

    assign keep           = trial <= top_band && !fast;
    assign next_kept      = keep ? trial : kept;
    assign next_low_seen  = low_seen || keep;
    assign next_neighbour = {1'b0, next_kept} + 8'd1;
    assign next_trial     = next_kept | (mask >> 1);
    assign last_band      = !next_low_seen ? next_kept :
                            (next_neighbour <= {1'b0, top_band} ? next_neighbour[6:0] : next_kept);
    assign measure_low    = band == kept;
    assign low_offset     = low_advance > target ? low_advance - target : target - low_advance;
    assign high_offset    = high_advance > target ? high_advance - target : target - high_advance;

    always_ff @(posedge clk)
        if (rst) begin
            busy         <= 1'b0;
            choose       <= 1'b0;
            done         <= 1'b0;
            cycle        <= '0;
            mask         <= '0;
            kept         <= '0;
            band         <= 7'd64;
            result       <= 7'd64;
            low_seen     <= 1'b0;
            high_seen    <= 1'b0;
            low_advance  <= '0;
            high_advance <= '0;
            high_band    <= '0;
        end else begin
            done <= 1'b0;

            if (start) begin
                busy      <= 1'b1;
                choose    <= 1'b0;
                cycle     <= '0;
                mask      <= 7'b100_0000;
                kept      <= '0;
                low_seen  <= 1'b0;
                high_seen <= 1'b0;
                band      <= top_band >= 7'd64 ? 7'd64 : top_band;
            end else if (choose) begin
                choose <= 1'b0;
                done   <= 1'b1;
                if (high_seen && {1'b0, high_band} == neighbour && high_offset < low_offset)
                    result <= high_band;
                else
                    result <= kept;
            end else if (busy && cycle != 2'd3)
                cycle <= cycle + 2'd1;
            else if (judge && !final_step) begin
                cycle    <= '0;
                mask     <= mask >> 1;
                kept     <= next_kept;
                low_seen <= next_low_seen;
                if (keep)
                    low_advance <= advance;
                else if (trial <= top_band) begin
                    high_seen    <= 1'b1;
                    high_advance <= advance;
                    high_band    <= trial;
                end

                // next band on the same edge
                if (mask != 7'd1) begin
                    if (next_trial <= top_band)
                        band <= next_trial;
                end else
                    band <= last_band;
            end else if (judge) begin
                busy   <= 1'b0;
                choose <= 1'b1;
                if (measure_low) begin
                    low_seen    <= 1'b1;
                    low_advance <= advance;
                end else begin
                    high_seen    <= 1'b1;
                    high_advance <= advance;
                    high_band    <= band;
                end
            end
        end

endmodule
