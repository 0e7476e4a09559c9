// ---------------------------------------------------------------------------
// loop_select_tb.sv      Trip rule of the loop selector in a closed loop
// ---------------------------------------------------------------------------

module loop_select_tb;

    logic              clk = 1'b0;
    logic              rst;
    logic [7:0]        q;
    logic [7:0]        q_held;
    logic [2:0]        target;
    logic [2:0]        bin;
    logic              valid;
    logic signed [3:0] err;
    logic [7:0]        fine;
    logic signed [23:0] integ;
    logic              phase;
    logic              leave;
    logic              lost;
    logic              too_many;
    logic              locked;
    logic              ready;

    int passed = 0;
    int failed = 0;

    always #2 clk = ~clk;

    always_ff @(negedge clk)
        q_held <= q;

    phase_decode decoder (
        .q(q_held), .count('0), .half(1'b0), .late(1'b0), .target, .bin, .valid, .err, .total()
    );

    pi_filter filter (
        .clk, .rst, .enable(phase && valid), .load(!phase), .preset(20'(100 << 12)),
        .err, .kp(16'h1333), .ki(16'h004d), .fine, .integ
    );

    loop_select selector (
        .clk, .rst, .active(1'b1), .move(1'b0), .ready, .err, .valid, .bin, .fine,
        .locked, .harmonic_fail(1'b0), .phase, .target, .leave, .lost, .too_many
    );

    lock_detect lock (
        .clk, .rst, .phase, .clear(1'b0), .err, .valid, .n(5'd16), .advance('0), .good(1'b0),
        .locked, .wake(), .harmonic_fail()
    );

    // -----------------------------------------------------------------------
    // Behavioural DCO at N = 16
    // -----------------------------------------------------------------------
    // One LSB moves the phase by 0.006 cycle a reference cycle (1.5 MHz at
    // 4.0 GHz). The reference phase modulation moves the sampling instant,
    // so it adds to the sampled phase.

    localparam real CYCLES_PER_LSB = 0.006;
    localparam real PI             = 3.14159265358979;

    real phase_now;
    real drift;
    real step;
    real amplitude;
    real rate;
    int  edge_count;
    int  leaves;

    function automatic logic [7:0] word_of(input int b);
        logic [7:0] word = '0;
        for (int k = 0; k < 4; k++)
            word[(b - k + 8) % 8] = 1'b1;
        return word;
    endfunction

    always @(posedge clk) begin
        real sampled;
        phase_now  = phase_now + 16.0 + (fine - 100.0) * CYCLES_PER_LSB + drift;
        edge_count = edge_count + 1;
        sampled    = phase_now + step + amplitude * $sin(2.0 * PI * rate * edge_count);
        #0.5;
        q = word_of($rtoi($floor(sampled * 8.0)) % 8);
        if (leave)
            leaves = leaves + 1;
    end

    // -----------------------------------------------------------------------
    // Helpers
    // -----------------------------------------------------------------------

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic cycle;
        @(posedge clk);
        #1;
    endtask

    // Hand-over with no frequency error, then lock, then the disturbance.
    task automatic start_locked;
        rst        = 1'b1;
        drift      = 0.0;
        step       = 0.0;
        amplitude  = 0.0;
        rate       = 0.0;
        phase_now  = 1000.3;
        edge_count = 0;
        ready      = 1'b0;
        cycle();
        cycle();
        rst   = 1'b0;
        ready = 1'b1;
        cycle();
        ready = 1'b0;
        repeat (100) cycle();
        check(locked, "locked before the disturbance");
        leaves = 0;
    endtask

    // cycles to the first trip, or -1
    int peak;

    task automatic watch(input int cycles, output int trip);
        trip = -1;
        peak = 0;
        for (int k = 0; k < cycles && trip < 0; k++) begin
            cycle();
            if (selector.unwrapped > peak)
                peak = selector.unwrapped;
            if (-selector.unwrapped > peak)
                peak = -selector.unwrapped;
            if (leaves != 0)
                trip = k;
        end
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    int  trip;
    real rates [3] = '{4.0e6, 5.5e6, 7.0e6};

    initial begin
        q = 8'h0f;

        // start step of 62.5 ps, two steps at 4.0 GHz
        start_locked();
        step = 0.25;
        watch(400, trip);
        $display("62.5 ps step: trip at %0d, unwrapped error peak %0d half-steps", trip, peak);
        check(trip < 0, "62.5 ps step does not trip");
        start_locked();
        step = -0.25;
        watch(400, trip);
        check(trip < 0, "-62.5 ps step does not trip");

        // two steps peak at 4 to 7 MHz
        foreach (rates[k]) begin
            start_locked();
            amplitude = 0.25;
            rate      = rates[k] / 250.0e6;
            watch(2000, trip);
            $display("two steps peak at %0.1f MHz: trip at %0d, unwrapped error peak %0d half-steps",
                     rates[k] / 1.0e6, trip, peak);
            check(trip < 0, $sformatf("sinusoid at %0.1f MHz does not trip", rates[k] / 1.0e6));
        end

        // frequency steps beyond the proportional path's reach
        start_locked();
        drift = 20.0e6 / 250.0e6;
        watch(400, trip);
        $display("20 MHz step: trip at %0d, loss of lock %0d", trip, lost || !phase);
        check(trip >= 0, "20 MHz step trips");
        start_locked();
        drift = -60.0e6 / 250.0e6;
        watch(400, trip);
        $display("-60 MHz step: trip at %0d", trip);
        check(trip >= 0, "60 MHz step trips");
        start_locked();
        drift = 60.0e6 / 250.0e6;
        watch(400, trip);
        check(trip >= 0, "+60 MHz step trips");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
