// ---------------------------------------------------------------------------
// loop_select.sv         Choice between the phase and frequency loops
// ---------------------------------------------------------------------------

module loop_select (
    input  logic              clk,
    input  logic              rst,
    input  logic              active,
    input  logic              move,
    input  logic              ready,
    input  logic signed [3:0] err,
    input  logic              valid,
    input  logic [2:0]        bin,
    input  logic [7:0]        fine,
    input  logic              locked,
    input  logic              harmonic_fail,
    output logic              phase,
    output logic [2:0]        target,
    output logic              leave,
    output logic              lost,
    output logic              too_many
);

    localparam logic [4:0]        BLANK_CYCLES = 5'd24;
    localparam logic [6:0]        LOCK_CYCLES  = 7'd64;
    localparam logic signed [7:0] BEYOND = 8'sd8;
    localparam logic [2:0]        TRIP_SAMPLES = 3'd4;
    localparam logic [2:0]        ROUND_TRIPS  = 3'd4;

    // -----------------------------------------------------------------------
    // Unwrapped phase error in half-steps
    // -----------------------------------------------------------------------
    // Cycle-to-cycle differences of the odd errors are even, so their low
    // four bits read as signed are the wrap to -4..+3.5 steps. The sum
    // saturates well beyond the trip level.

    logic signed [3:0] last_err;
    logic              started;
    logic signed [3:0] change;
    logic signed [6:0] unwrapped;
    logic signed [7:0] next_unwrapped;
    logic [2:0]        beyond;
    logic              far;

    assign change         = 4'(err - last_err);
    assign next_unwrapped = started ? 8'(unwrapped) + 8'(change) : 8'(err);
    assign far            = next_unwrapped > BEYOND || next_unwrapped < -BEYOND;

    // -----------------------------------------------------------------------
    // Trips out of the phase loop
    // -----------------------------------------------------------------------

    logic [4:0] blank;
    logic [6:0] since;
    logic [2:0] trips;
    logic       drift_trip;
    logic       rail_trip;
    logic       lock_trip;

    assign drift_trip = beyond == TRIP_SAMPLES && blank == '0;
    assign rail_trip  = (fine == 8'd0 || fine == 8'd255) && blank == '0;
    assign lock_trip  = since == LOCK_CYCLES && !locked;
    assign leave      = active && phase && !move &&
                        (drift_trip || rail_trip || lock_trip || harmonic_fail);

    always_ff @(posedge clk)
        if (rst) begin
            phase     <= 1'b0;
            target    <= '0;
            last_err  <= '0;
            started   <= 1'b0;
            unwrapped <= '0;
            beyond    <= '0;
            blank     <= '0;
            since     <= '0;
            trips     <= '0;
            lost      <= 1'b0;
            too_many  <= 1'b0;
        end else begin
            lost     <= 1'b0;
            too_many <= 1'b0;

            if (!active || move) begin
                phase <= 1'b0;
                trips <= '0;
            end else if (!phase) begin
                // hand-over to the threshold below the sampled phase
                if (ready) begin
                    phase   <= 1'b1;
                    target  <= bin;
                    started <= 1'b0;
                    beyond  <= '0;
                    blank   <= BLANK_CYCLES;
                    since   <= '0;
                end
            end else if (leave) begin
                phase <= 1'b0;
                lost  <= locked;
                if (trips == ROUND_TRIPS)
                    too_many <= 1'b1;
                if (trips != 3'd7)
                    trips <= trips + 3'd1;
            end else begin
                if (blank != '0)
                    blank <= blank - 5'd1;
                if (since != LOCK_CYCLES)
                    since <= since + 7'd1;
                if (locked)
                    trips <= '0;
                if (valid) begin
                    started  <= 1'b1;
                    last_err <= err;
                    if (next_unwrapped > 8'sd63)
                        unwrapped <= 7'sd63;
                    else if (next_unwrapped < -8'sd63)
                        unwrapped <= -7'sd63;
                    else
                        unwrapped <= 7'(next_unwrapped);
                    if (!far)
                        beyond <= '0;
                    else if (beyond != TRIP_SAMPLES)
                        beyond <= beyond + 3'd1;
                end
            end
        end

endmodule
