// ---------------------------------------------------------------------------
// ikadro_logic.sv        Ikadro logic top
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
    // Registers
    // -----------------------------------------------------------------------

    logic        reset;
    logic        soft_reset;
    logic [5:0]  ctrl;
    logic        automatic_mode;
    logic        start;
    logic        move;
    logic [4:0]  n;
    logic        band_override;
    logic [6:0]  top_band;
    logic [6:0]  manual_band;
    logic [6:0]  override_band;
    logic        gain_override;
    logic [2:0]  gain_shift;
    logic [11:0] gain_kp;
    logic [15:0] preset_fine;
    logic [2:0]  preset_target;
    logic [15:0] manual_kp;
    logic [15:0] manual_ki;
    logic [15:0] status;
    logic [9:0]  kdco;
    logic [8:0]  total;
    logic [4:0]  error_set;

    regs registers (
        .clk, .rst, .bus_en, .bus_we, .bus_addr, .bus_wdata, .bus_rdata,
        .status, .fine, .kdco, .total, .error_set,
        .soft_reset, .ctrl, .enable(automatic_mode), .start, .move, .n,
        .band_override, .top_band, .band(manual_band), .override_band,
        .gain_override, .gain_shift, .gain_kp,
        .preset_fine, .preset_target, .kp(manual_kp), .ki(manual_ki)
    );

    assign reset = rst || soft_reset;

    // -----------------------------------------------------------------------
    // Sample capture
    // -----------------------------------------------------------------------
    // The samplers decide on the rising edge, so their word is taken on the
    // falling edge. The decoder and the filter then have half a reference
    // cycle (2 ns) to the next rising edge. Reset holds a legal word (bin 3).

    logic [7:0] q_held;

    always_ff @(negedge clk)
        if (reset)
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
        if (reset) begin
            q_paired   <= 8'h0f;
            count_held <= '0;
            half_held  <= 1'b0;
        end else begin
            q_paired   <= q_held;
            count_held <= count;
            half_held  <= half;
        end

    // -----------------------------------------------------------------------
    // Phase detector
    // -----------------------------------------------------------------------

    logic [2:0] target;
    logic [2:0] loop_target;
    logic       valid;

    assign target = automatic_mode ? loop_target : preset_target;

    phase_decode decoder (
        .q(q_held), .count('0), .half(1'b0), .late(1'b0),
        .target, .bin, .valid, .err, .total()
    );

    // Total phase, one cycle behind the error. The samplers decide 39 to
    // 68 ps after the retimer at the corners (its lag after p0 plus their
    // offset), beyond the quarter cycle of the plain decode at ss above
    // 3.7 GHz, so automatic mode decodes for a lag of 0 to half a cycle.
    // Manual mode keeps the plain decode, so PHASE reads as it did there.
    phase_decode total_decoder (
        .q(q_paired), .count(count_held), .half(half_held), .late(automatic_mode),
        .target, .bin(), .valid(), .err(), .total
    );

    logic [8:0] advance;
    logic       good;

    phase_advance meter (
        .clk, .rst(reset), .cnt_en, .total, .advance, .good
    );

    // -----------------------------------------------------------------------
    // Automatic operation
    // -----------------------------------------------------------------------

    logic [5:0]  state;
    logic        auto_bias_en;
    logic        auto_rx_en;
    logic        auto_dco_en;
    logic        auto_cnt_en;
    logic        auto_out_en;
    logic [6:0]  auto_band;
    logic [7:0]  auto_fine;
    logic        sequencer_load;
    logic [6:0]  sequencer_band;
    logic [15:0] sequencer_code;
    logic        freq_run;
    logic [4:0]  loop_n;
    logic [10:0] freq_gain;
    logic        band_fixed;
    logic        track;
    logic        move_now;
    logic [15:0] auto_kp;
    logic [15:0] auto_ki;
    logic [2:0]  sequencer_errors;

    logic [6:0]  freq_band;
    logic [15:0] freq_code;
    logic [7:0]  freq_fine;
    logic        freq_settled;
    logic        freq_runout;
    logic        phase;
    logic        locked;
    logic        wake;
    logic        harmonic_fail;
    logic        lost;
    logic        too_many;
    logic [7:0]  filter_fine;
    logic signed [23:0] integ;
    logic [15:0] integ_code;

    assign integ_code = 16'(integ >>> 4);

    sequencer control (
        .clk, .rst(reset), .enable(automatic_mode), .start, .move, .n,
        .band_override, .override_band, .top_band,
        .gain_override, .gain_shift, .gain_kp,
        .advance, .good,
        .freq_band, .freq_code, .freq_fine, .freq_settled, .freq_runout,
        .phase, .locked, .wake, .filter_fine, .filter_code(integ_code),
        .state,
        .bias_en(auto_bias_en), .rx_en(auto_rx_en), .dco_en(auto_dco_en),
        .cnt_en(auto_cnt_en), .out_en(auto_out_en),
        .band(auto_band), .fine(auto_fine),
        .freq_load(sequencer_load), .freq_load_band(sequencer_band),
        .freq_load_code(sequencer_code), .freq_run, .loop_n, .freq_gain,
        .band_fixed, .track, .move_now,
        .kp(auto_kp), .ki(auto_ki), .kdco, .error_set(sequencer_errors)
    );

    // The frequency loop follows the phase loop's integrator while that
    // loop runs, so a hand-back starts from the code in use.

    logic        freq_load;
    logic [15:0] freq_load_code;

    assign freq_load      = sequencer_load || (track && phase);
    assign freq_load_code = sequencer_load ? sequencer_code : integ_code;

    freq_loop frequency (
        .clk, .rst(reset),
        .load(freq_load), .load_band(sequencer_load ? sequencer_band : freq_band),
        .load_code(freq_load_code), .run(freq_run), .n(loop_n), .top_band,
        .band_fixed, .gain(freq_gain), .advance, .good,
        .band(freq_band), .code(freq_code), .fine(freq_fine),
        .settled(freq_settled), .runout(freq_runout)
    );

    loop_select selector (
        .clk, .rst(reset),
        .active(track), .move(move_now), .ready(freq_settled),
        .err, .valid, .bin, .fine(filter_fine), .locked, .harmonic_fail,
        .phase, .target(loop_target), .leave(), .lost, .too_many
    );

    lock_detect lock (
        .clk, .rst(reset),
        .phase(run), .clear(automatic_mode && move), .err, .valid, .n(loop_n), .advance, .good,
        .locked, .wake, .harmonic_fail
    );

    assign error_set = {lost, too_many, sequencer_errors};

    // -----------------------------------------------------------------------
    // Phase loop
    // -----------------------------------------------------------------------
    // The filter follows the preset while the loop is stopped, so the DCO
    // already sits at the preset code when run rises. It is loaded once more
    // on that edge and steps from the next edge on. An uncorrectable sampler
    // word holds the codes. In automatic operation the preset is the
    // frequency loop's code and run is the selector's choice.

    logic        manual_run;
    logic        load;
    logic [15:0] preset;

    always_ff @(posedge clk)
        if (reset)
            manual_run <= 1'b0;
        else
            manual_run <= ctrl[5];

    assign run    = automatic_mode ? phase : manual_run;
    assign load   = !run;
    assign preset = automatic_mode ? freq_code : preset_fine;

    pi_filter filter (
        .clk, .rst(reset),
        .enable(run && valid),
        .load,
        .preset({preset, 4'h0}),
        .err,
        .kp(automatic_mode ? auto_kp : manual_kp),
        .ki(automatic_mode ? auto_ki : manual_ki),
        .fine(filter_fine), .integ
    );

    // -----------------------------------------------------------------------
    // Outputs
    // -----------------------------------------------------------------------

    assign band    = automatic_mode ? auto_band    : manual_band;
    assign fine    = automatic_mode ? auto_fine    : filter_fine;
    assign bias_en = automatic_mode ? auto_bias_en : ctrl[0];
    assign rx_en   = automatic_mode ? auto_rx_en   : ctrl[1];
    assign dco_en  = automatic_mode ? auto_dco_en  : ctrl[2];
    assign cnt_en  = automatic_mode ? auto_cnt_en  : ctrl[3];
    assign out_en  = automatic_mode ? auto_out_en  : ctrl[4];

    // The flag reads clear from the cycle after a write that starts a move,
    // while the DCO still runs at the old N
    assign status = {locked && !(automatic_mode && move), run, state, 1'b0, band};

endmodule
