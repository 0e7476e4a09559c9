// ---------------------------------------------------------------------------
// sequencer.sv           Power-up, calibration of every N, and moves
// ---------------------------------------------------------------------------

module sequencer (
    input  logic        clk,
    input  logic        rst,
    input  logic        enable,
    input  logic        start,
    input  logic        move,
    input  logic [4:0]  n,
    input  logic        band_override,
    input  logic [6:0]  override_band,
    input  logic [6:0]  top_band,
    input  logic        gain_override,
    input  logic [2:0]  gain_shift,
    input  logic [11:0] gain_kp,

    input  logic [8:0]  advance,
    input  logic        good,

    input  logic [6:0]  freq_band,
    input  logic [15:0] freq_code,
    input  logic [7:0]  freq_fine,
    input  logic        freq_settled,
    input  logic        freq_runout,
    input  logic        phase,
    input  logic        locked,
    input  logic        wake,
    input  logic [7:0]  filter_fine,
    input  logic [15:0] filter_code,

    output logic [5:0]  state,
    output logic        bias_en,
    output logic        rx_en,
    output logic        dco_en,
    output logic        cnt_en,
    output logic        out_en,
    output logic [6:0]  band,
    output logic [7:0]  fine,

    output logic        freq_load,
    output logic [6:0]  freq_load_band,
    output logic [15:0] freq_load_code,
    output logic        freq_run,
    output logic [4:0]  loop_n,
    output logic [10:0] freq_gain,
    output logic        band_fixed,
    output logic        track,
    output logic        move_now,
    output logic [15:0] kp,
    output logic [15:0] ki,
    output logic [9:0]  kdco,
    output logic [2:0]  error_set
);

    // -----------------------------------------------------------------------
    // States, as read in STATUS
    // -----------------------------------------------------------------------

    localparam logic [5:0] IDLE   = 6'd0;
    localparam logic [5:0] POWER  = 6'd1;
    localparam logic [5:0] START  = 6'd2;
    localparam logic [5:0] SEARCH = 6'd3;
    localparam logic [5:0] CENTRE = 6'd4;
    localparam logic [5:0] TRIM   = 6'd5;
    localparam logic [5:0] STORE  = 6'd6;
    localparam logic [5:0] MOVE   = 6'd7;
    localparam logic [5:0] TRACK  = 6'd8;
    localparam logic [5:0] FAULT  = 6'd9;

    localparam logic [4:0] N_LOW        = 5'd8;
    localparam logic [4:0] N_HIGH       = 5'd16;
    localparam logic [6:0] CHECK_BAND   = 7'd96;
    localparam logic [8:0] MIN_ADVANCE  = 9'd32;
    localparam logic [5:0] POWER_CYCLES = 6'd32;
    localparam logic [5:0] START_CYCLES = 6'd63;
    localparam logic [9:0] CENTRE_LIMIT = 10'd1023;

    // Kp in Q4.12 is 0.13 * 8 * 32 * 64 / 16 * 4096 / D, applied as the
    // reciprocal 2^24 / D times this constant, shifted down by 24. The 0.13
    // DCO cycle a cycle of error is set on the model's transfer from one to
    // two TDC steps peak, where the detector's gain is below its linear gain.
    localparam logic [19:0] KP_SCALE = 20'd545260;

    // -----------------------------------------------------------------------
    // Nominal frequency-loop gain before the trim
    // -----------------------------------------------------------------------
    // 2^15 / D in Q8 codes a step of drift, with D = 5.75 N rounded.

    function automatic logic [10:0] nominal_gain(input logic [4:0] value);
        case (value)
            5'd8:    nominal_gain = 11'd712;
            5'd9:    nominal_gain = 11'd630;
            5'd10:   nominal_gain = 11'd565;
            5'd11:   nominal_gain = 11'd520;
            5'd12:   nominal_gain = 11'd475;
            5'd13:   nominal_gain = 11'd437;
            5'd14:   nominal_gain = 11'd405;
            5'd15:   nominal_gain = 11'd381;
            default: nominal_gain = 11'd356;
        endcase
    endfunction

    // -----------------------------------------------------------------------
    // Table of band, code and gain for each N
    // -----------------------------------------------------------------------

    logic [6:0]  table_band       [9];
    logic [15:0] table_code       [9];
    logic [9:0]  table_d          [9];
    logic [19:0] table_reciprocal [9];

    logic [4:0]  cal_n;
    logic [4:0]  run_n;
    logic [3:0]  cal_index;
    logic [3:0]  run_index;
    logic [3:0]  n_index;

    assign cal_index = 4'(cal_n - N_LOW);
    assign run_index = 4'(run_n - N_LOW);
    assign n_index   = 4'(n - N_LOW);
    assign kdco      = table_d[n_index];

    // -----------------------------------------------------------------------
    // Calibration blocks
    // -----------------------------------------------------------------------

    logic        search_start;
    logic [6:0]  search_band;
    logic        search_done;
    logic [6:0]  search_result;
    logic        trim_start;
    logic [7:0]  trim_fine;
    logic        trim_done;
    logic        trim_fail;
    logic [9:0]  trim_d;
    logic [19:0] trim_reciprocal;

    band_search search (
        .clk, .rst,
        .start(search_start), .n(cal_n), .top_band, .advance, .good,
        .band(search_band), .busy(), .done(search_done), .result(search_result)
    );

    gain_trim trim (
        .clk, .rst,
        .start(trim_start), .n(cal_n), .centre(freq_code), .advance, .good,
        .fine(trim_fine), .busy(), .done(trim_done), .fail(trim_fail),
        .d(trim_d), .reciprocal(trim_reciprocal)
    );

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    logic [9:0]  timer;
    logic [1:0]  oscillating;
    logic [6:0]  check_band;
    logic [6:0]  move_band;
    logic [19:0] reciprocal;
    logic        override_held;
    logic [2:0]  shift_held;
    logic [11:0] kp_held;
    logic        restart;

    assign check_band = band_override ? override_band :
                        (top_band < CHECK_BAND ? top_band : CHECK_BAND);
    assign move_band  = band_override ? override_band :
                        (table_band[n_index] > top_band ? top_band : table_band[n_index]);

    always_ff @(posedge clk)
        if (rst) begin
            state          <= IDLE;
            timer          <= '0;
            oscillating    <= '0;
            cal_n          <= N_LOW;
            run_n          <= N_HIGH;
            search_start   <= 1'b0;
            trim_start     <= 1'b0;
            freq_load      <= 1'b0;
            freq_load_band <= 7'd64;
            freq_load_code <= 16'h8000;
            move_now       <= 1'b0;
            reciprocal     <= '0;
            override_held  <= 1'b0;
            shift_held     <= 3'd2;
            kp_held        <= '0;
            freq_gain      <= nominal_gain(N_HIGH);
            error_set      <= '0;
            out_en         <= 1'b0;
            restart        <= 1'b0;
            for (int k = 0; k < 9; k++) begin
                table_band[k]       <= 7'd64;
                table_code[k]       <= 16'h8000;
                table_d[k]          <= '0;
                table_reciprocal[k] <= '0;
            end
        end else begin
            search_start <= 1'b0;
            trim_start   <= 1'b0;
            freq_load    <= 1'b0;
            move_now     <= 1'b0;
            error_set    <= '0;
            restart      <= start;

            if (!enable) begin
                state  <= IDLE;
                out_en <= 1'b0;
            end else if (restart && state != IDLE && state != POWER) begin
                state       <= START;
                timer       <= '0;
                oscillating <= '0;
            end else
                case (state)
                    IDLE: begin
                        state <= POWER;
                        timer <= '0;
                    end

                    POWER: begin
                        timer <= timer + 10'd1;
                        if (timer == 10'(POWER_CYCLES)) begin
                            state       <= START;
                            timer       <= '0;
                            oscillating <= '0;
                        end
                    end

                    // at least four counts a cycle in two good cycles running
                    START: begin
                        timer <= timer + 10'd1;
                        if (good)
                            oscillating <= advance >= MIN_ADVANCE ?
                                           (oscillating == 2'd2 ? 2'd2 : oscillating + 2'd1) : 2'd0;
                        if (oscillating == 2'd2) begin
                            cal_n     <= N_LOW;
                            freq_gain <= nominal_gain(N_LOW);
                            timer     <= '0;
                            if (band_override) begin
                                state          <= CENTRE;
                                freq_load      <= 1'b1;
                                freq_load_band <= override_band;
                                freq_load_code <= 16'h8000;
                            end else begin
                                state        <= SEARCH;
                                search_start <= 1'b1;
                            end
                        end else if (timer == 10'(START_CYCLES)) begin
                            state        <= FAULT;
                            error_set[2] <= 1'b1;
                        end
                    end

                    // A done in the cycle of search_start ends the search
                    // that this start replaces, so it is ignored.
                    SEARCH:
                        if (search_done && !search_start) begin
                            state          <= CENTRE;
                            timer          <= '0;
                            freq_load      <= 1'b1;
                            freq_load_band <= search_result;
                            freq_load_code <= 16'h8000;
                        end

                    CENTRE: begin
                        timer <= timer + 10'd1;
                        if (freq_runout)
                            error_set[0] <= 1'b1;
                        if (freq_settled || freq_runout || timer == CENTRE_LIMIT) begin
                            state      <= TRIM;
                            trim_start <= 1'b1;
                        end
                    end

                    // A done in the cycle of trim_start ends the trim that
                    // this start replaces, so it is ignored.
                    TRIM:
                        if (trim_done && !trim_start) begin
                            state        <= STORE;
                            error_set[1] <= trim_fail;
                        end

                    STORE: begin
                        table_band[cal_index]       <= freq_band;
                        table_code[cal_index]       <= freq_code;
                        table_d[cal_index]          <= trim_d;
                        table_reciprocal[cal_index] <= trim_reciprocal;
                        timer <= '0;
                        if (cal_n == N_HIGH)
                            state <= MOVE;
                        else begin
                            cal_n     <= cal_n + 5'd1;
                            freq_gain <= nominal_gain(cal_n + 5'd1);
                            if (band_override) begin
                                state          <= CENTRE;
                                freq_load      <= 1'b1;
                                freq_load_band <= override_band;
                                freq_load_code <= 16'h8000;
                            end else begin
                                state        <= SEARCH;
                                search_start <= 1'b1;
                            end
                        end
                    end

                    // the stored band is checked against the enabled bands
                    MOVE: begin
                        state          <= TRACK;
                        run_n          <= n;
                        freq_load      <= 1'b1;
                        freq_load_band <= move_band;
                        freq_load_code <= table_code[n_index];
                        reciprocal     <= table_reciprocal[n_index];
                        override_held  <= gain_override;
                        shift_held     <= gain_shift;
                        kp_held        <= gain_kp;
                        freq_gain      <= 11'(table_reciprocal[n_index] >> 9);
                        move_now       <= 1'b1;
                    end

                    // The entry follows the locked integrator and band, so a
                    // later move to this N starts from the pair last in use.
                    // Both are skipped on a move request, which covers the
                    // write that clears an override while its band is still
                    // in use. Under an override the band is never stored and
                    // the code only when it belongs to the stored band, so
                    // clearing the override finds a matched pair. They are
                    // also skipped in the first cycle after a move, where
                    // the lock flag and the pair are still the old N's.
                    TRACK: begin
                        if (freq_runout)
                            error_set[0] <= 1'b1;
                        if (locked) begin
                            out_en <= 1'b1;
                            if (!move && !move_now && (!band_override || table_band[run_index] == freq_band))
                                table_code[run_index] <= filter_code;
                            if (!band_override && !move && !move_now)
                                table_band[run_index] <= freq_band;
                        end
                        if (move)
                            state <= MOVE;
                    end

                    default: ;
                endcase

            // A restart stops the output and leaves the phase loop a cycle
            // before the codes change, because the output buffer passes one
            // or two DCO edges after out_en falls, and the lock flag then
            // drops with the codes.
            if (start)
                out_en <= 1'b0;
        end

    // -----------------------------------------------------------------------
    // Gains in use
    // -----------------------------------------------------------------------
    // The GAIN fields are taken at a move. Kp is registered from the
    // product and Ki from Kp, because the constant product is deep, and the
    // phase loop starts many cycles after a move.

    logic [38:0] product;
    logic [15:0] kp_next;

    assign product = 39'(reciprocal) * 39'(KP_SCALE);
    assign kp_next = override_held ? {kp_held, 4'b0000} : 16'(product >> 24);

    always_ff @(posedge clk)
        if (rst) begin
            kp <= 16'h1000;
            ki <= 16'h0040;
        end else begin
            kp <= kp_next;
            ki <= kp >> (5'd4 + 5'(shift_held));
        end

    // -----------------------------------------------------------------------
    // Enables and codes
    // -----------------------------------------------------------------------

    logic powered;
    logic running;

    assign powered = state != IDLE;
    assign running = state != IDLE && state != POWER;

    always_ff @(posedge clk)
        if (rst) begin
            bias_en <= 1'b0;
            rx_en   <= 1'b0;
            dco_en  <= 1'b0;
            cnt_en  <= 1'b0;
        end else begin
            bias_en <= enable && powered;
            rx_en   <= enable && powered;
            dco_en  <= enable && running;
            cnt_en  <= enable && running && (state != TRACK || !phase || wake);
        end

    assign track      = state == TRACK && !start && !restart;
    assign loop_n     = state == TRACK ? run_n : cal_n;
    assign freq_run   = state == CENTRE || (state == TRACK && !phase);
    assign band_fixed = band_override;

    always_comb begin
        case (state)
            START:   band = check_band;
            SEARCH:  band = search_band;
            default: band = freq_band;
        endcase

        case (state)
            START, SEARCH: fine = 8'd128;
            TRIM:          fine = trim_fine;
            TRACK:         fine = phase ? filter_fine : freq_fine;
            default:       fine = freq_fine;
        endcase
    end

endmodule
