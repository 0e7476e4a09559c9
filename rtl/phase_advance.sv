// ---------------------------------------------------------------------------
// phase_advance.sv       Total-phase advance a reference cycle
// ---------------------------------------------------------------------------

module phase_advance (
    input  logic       clk,
    input  logic       rst,
    input  logic       cnt_en,
    input  logic [8:0] total,
    output logic [8:0] advance,
    output logic       good
);

    // -----------------------------------------------------------------------
    // Counter wake
    // -----------------------------------------------------------------------
    // The total in the cycle after edge k belongs to edge k - 1. Counts from
    // the first two edges after cnt_en rises are discarded, and so is the
    // edge of the enable itself, so a total is good once the enable has been
    // high for four edges. A total whose count was loaded after cnt_en fell
    // is bad, because awake is already 0 in its cycle.

    logic [2:0] awake;
    logic       total_good;
    logic       last_good;
    logic [8:0] last_total;

    always_ff @(posedge clk)
        if (rst) begin
            awake      <= '0;
            last_good  <= 1'b0;
            last_total <= '0;
        end else begin
            if (!cnt_en)
                awake <= '0;
            else if (awake != 3'd7)
                awake <= awake + 3'd1;
            last_good  <= total_good;
            last_total <= total;
        end

    assign total_good = awake >= 3'd4;

    // -----------------------------------------------------------------------
    // Advance
    // -----------------------------------------------------------------------
    // The DCO moves 0 to 211 eighths a reference cycle, so the difference
    // modulo 512 is read as unsigned.

    assign advance = total - last_total;
    assign good    = total_good && last_good;

endmodule
