// ---------------------------------------------------------------------------
// ikadro_logic.sv        Ikadro logic top, phase loop only
// ---------------------------------------------------------------------------

module ikadro_logic (
    input  logic        clk,
    input  logic        rst,

    input  logic        bus_en,
    input  logic        bus_we,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,

    input  logic [7:0]  q,
    input  logic [5:0]  count,
    input  logic        half,

    output logic [6:0]  band,
    output logic [7:0]  fine,
    output logic        bias_en,
    output logic        rx_en,
    output logic        dco_en,
    output logic        cnt_en,
    output logic        out_en,

    output logic [3:0]  err,
    output logic [2:0]  bin,
    output logic        run
);

    // -----------------------------------------------------------------------
    // Sample capture
    // -----------------------------------------------------------------------
    // The samplers decide on the rising edge, so their word is taken on the
    // falling edge. The decoder and the filter then have half a reference
    // cycle (2 ns) to the next rising edge. Reset holds a legal word (bin 3).

    logic [7:0] q_held;

    always_ff @(negedge clk)
        if (rst)
            q_held <= 8'h0f;
        else
            q_held <= q;

    // The counter loads count and half one to two DCO periods after the
    // rising edge, up to about 3.5 ns at the lowest band, so they would
    // collide with the falling edge. They are read at the next rising edge
    // instead, ahead of the next load, and the word of the same edge goes
    // with them into the total phase.

    logic [7:0] q_paired;
    logic [5:0] count_held;
    logic       half_held;

    always_ff @(posedge clk)
        if (rst) begin
            q_paired   <= 8'h0f;
            count_held <= '0;
            half_held  <= 1'b0;
        end else begin
            q_paired   <= q_held;
            count_held <= count;
            half_held  <= half;
        end

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------

    logic [5:0]  ctrl;
    logic [15:0] preset_fine;
    logic [2:0]  preset_target;
    logic [15:0] kp;
    logic [15:0] ki;
    logic [15:0] status;
    logic        valid;
    logic [8:0]  total;

    assign status = {err, bin, valid, run, band};

    regs registers (
        .clk, .rst, .bus_en, .bus_we, .bus_addr, .bus_wdata, .bus_rdata,
        .status, .fine, .total, .ctrl, .band, .preset_fine, .preset_target,
        .kp, .ki
    );

    assign bias_en = ctrl[0];
    assign rx_en   = ctrl[1];
    assign dco_en  = ctrl[2];
    assign cnt_en  = ctrl[3];
    assign out_en  = ctrl[4];

    // -----------------------------------------------------------------------
    // Phase detector
    // -----------------------------------------------------------------------

    phase_decode decoder (
        .q(q_held), .count('0), .half(1'b0),
        .target(preset_target), .bin, .valid, .err, .total()
    );

    // total phase, one cycle behind the error
    phase_decode total_decoder (
        .q(q_paired), .count(count_held), .half(half_held),
        .target(preset_target), .bin(), .valid(), .err(), .total
    );

    // -----------------------------------------------------------------------
    // Phase loop
    // -----------------------------------------------------------------------
    // The filter follows the preset while the loop is stopped, so the DCO
    // already sits at the preset code when run rises. It is loaded once more
    // on that edge and steps from the next edge on. An uncorrectable sampler
    // word holds the codes.

    logic load;

    assign load = !run;

    always_ff @(posedge clk)
        if (rst)
            run <= 1'b0;
        else
            run <= ctrl[5];

    pi_filter filter (
        .clk, .rst,
        .enable(run && valid),
        .load,
        .preset({preset_fine, 4'h0}),
        .err,
        .kp, .ki,
        .fine, .integ()
    );

endmodule
