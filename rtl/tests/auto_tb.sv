// ---------------------------------------------------------------------------
// auto_tb.sv             Automatic operation around a behavioural DCO
// ---------------------------------------------------------------------------

// The models act 0.5 ns after each edge, which needs a unit below the delay.
`timescale 1ns / 1ps

module auto_tb;

    `include "logic_tb.svh"

    int passed = 0;
    int failed = 0;

    // -----------------------------------------------------------------------
    // Behavioural DCO, samplers and counter
    // -----------------------------------------------------------------------
    // Band 0 runs at 0.93 GHz and band 127 at 6.85 GHz at mid-scale, in
    // equal ratios, and the fine code spans 10% of the frequency. The
    // counter holds while cnt_en is low and gives a wrong count at the first
    // two edges after a wake. The retimer samples 0.08 cycle after p0.

    localparam real F_REF          = 250.0e6;
    localparam real F_BOTTOM       = 0.93e9;
    localparam real F_TOP          = 6.85e9;
    localparam real FINE_SPAN      = 0.10;
    localparam real RETIMER_OFFSET = 0.08;

    real phase;
    real counted;
    real fine_gain;
    real drift_hz;
    real modulation;
    int  stopped;
    int  waking;
    int  seed = 11;
    int  code_band;
    int  code_fine;
    bit  counting;
    bit  ring_on;

    function automatic real frequency(input int b, input int f);
        real centre;
        centre = F_BOTTOM * $pow(F_TOP / F_BOTTOM, b / 127.0);
        return centre * (1.0 + fine_gain * FINE_SPAN * (f - 127.5) / 255.0);
    endfunction

    // One reference cycle with the codes of the cycle just ended, then the
    // samplers and counter at the new edge.
    always @(posedge clk) begin
        real cycles;
        real seen;
        int  k0;
        cycles = ring_on && stopped == 0 ? (frequency(code_band, code_fine) + drift_hz) / F_REF : 0.0;
        phase  = phase + cycles;
        if (counting)
            counted = counted + cycles;
        seen = counted + modulation;
        k0   = $rtoi($ceil(seen - RETIMER_OFFSET));
        #0.5;
        q = word_of($rtoi($floor((phase + modulation) * 8.0)) % 8);
        if (waking > 0) begin
            count  = 6'($urandom(seed));
            half   = 1'b0;
            waking = waking - 1;
        end else if (counting) begin
            count = 6'(k0);
            half  = (k0 + RETIMER_OFFSET - seen) > 0.5;
        end
        code_band = band;
        code_fine = fine;
        if (cnt_en && !counting)
            waking = 2;
        counting = cnt_en;
        ring_on  = dco_en;
    end

    // -----------------------------------------------------------------------
    // Helpers
    // -----------------------------------------------------------------------

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: band=%0d fine=%0d run=%0d state=%0d", what, $time,
                     band, fine, run, dut.state);
        end
    endtask

    task automatic read(input logic [3:0] address, output logic [15:0] data);
        bus_addr = address;
        #0.5;
        data     = bus_rdata;
    endtask

    // cycles until STATUS shows lock, or -1
    task automatic wait_lock(input int limit, output int cycles);
        logic [15:0] status;
        cycles = -1;
        for (int k = 0; k < limit; k++) begin
            read(4'd4, status);
            if (status[15]) begin
                cycles = k;
                break;
            end
            cycle();
        end
    endtask

    // write N and count the cycles to STATUS lock from the write
    task automatic move_to(input int n_value, output int cycles);
        write(4'd1, 16'(n_value));
        repeat (4) cycle();
        wait_lock(2000, cycles);
        cycles = cycles < 0 ? cycles : cycles + 5;
    endtask

    // output frequency error in lock, from the phase over a stretch
    task automatic phase_hold(input int cycles, input int n, output real worst);
        real start;
        real offset;
        start = phase;
        worst = 0.0;
        for (int k = 1; k <= cycles; k++) begin
            cycle();
            offset = phase - start - k * n;
            worst  = offset > worst ? offset : (-offset > worst ? -offset : worst);
        end
    endtask

    task automatic power_up(input real gain, input logic [15:0] band_field);
        rst        = 1'b1;
        fine_gain  = gain;
        drift_hz   = 0.0;
        modulation = 0.0;
        stopped    = 0;
        phase      = 0.0;
        counted    = 0.0;
        cycle();
        cycle();
        rst = 1'b0;
        write(4'd2, band_field);
        write(4'd0, 16'h0100);
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    logic [15:0] data;
    int          lock_cycles;
    int          worst_relock;
    real         worst;
    real         expected;
    real         ratio;
    int          code;
    int          worst_from;
    int          worst_to;

    initial begin
        bus_en    = 1'b0;
        bus_we    = 1'b0;
        bus_addr  = '0;
        bus_wdata = '0;
        q         = 8'h0f;
        count     = '0;
        half      = 1'b0;
        counting  = 1'b0;
        ring_on   = 1'b0;
        waking    = 0;
        code_band = 64;
        code_fine = 128;

        // start-up, calibration and lock at N = 16
        power_up(1.0, 16'h7f00);
        wait_lock(20000, lock_cycles);
        $display("start-up: lock after %0d cycles, band %0d fine %0d", lock_cycles, band, fine);
        check(lock_cycles > 0, "start-up lock");
        read(4'd6, data);
        check(data == 16'h0000, "no error after start-up");
        phase_hold(512, 16, worst);
        check(out_en && bias_en && rx_en && dco_en, "enables in lock");
        $display("start-up: phase within %0.3f cycle over 512 cycles", worst);
        check(worst < 0.25, "phase held in lock");
        check(!cnt_en || dut.lock.slot < 8'd8, "counter gated in lock");

        // trimmed gain of every N against the DCO
        for (int n = 8; n <= 16; n++) begin
            write(4'd1, 16'(n));
            read(4'd7, data);
            code     = dut.control.table_code[n - 8] >> 8;
            expected = (frequency(dut.control.table_band[n - 8], code + 32) -
                        frequency(dut.control.table_band[n - 8], code - 32)) * 32.0 * 8.0 / F_REF;
            ratio    = data / expected;
            $display("N = %0d: band %0d code %0d, D = %0d against %0.1f (%0.3f)", n,
                     dut.control.table_band[n - 8], code, data, expected, ratio);
            check(ratio > 0.9 && ratio < 1.1, $sformatf("trimmed D at N = %0d", n));
        end
        repeat (4) cycle();
        wait_lock(2000, lock_cycles);

        // every move between two N, each from lock
        worst_relock = 0;
        for (int from = 8; from <= 16; from++)
            for (int to = 8; to <= 16; to++)
                if (to != from) begin
                    move_to(from, lock_cycles);
                    move_to(to, lock_cycles);
                    phase_hold(128, to, worst);
                    check(lock_cycles > 0 && worst < 0.25,
                          $sformatf("move from N = %0d to %0d", from, to));
                    if (lock_cycles > worst_relock) begin
                        worst_relock = lock_cycles;
                        worst_from   = from;
                        worst_to     = to;
                    end
                end
        $display("moves: worst lock after %0d cycles, from N = %0d to %0d", worst_relock,
                 worst_from, worst_to);
        read(4'd6, data);
        check(data == 16'h0000, "no error after the moves");

        // frequency step of 60 MHz in lock: lost, then regained
        write(4'd1, 16'd16);
        repeat (4) cycle();
        wait_lock(2000, lock_cycles);
        phase_hold(64, 16, worst);
        drift_hz = 60.0e6;
        repeat (100) cycle();
        read(4'd6, data);
        check(data[4], "loss of lock flagged after a 60 MHz step");
        wait_lock(3000, lock_cycles);
        check(lock_cycles >= 0, "lock regained after a 60 MHz step");
        write(4'd6, 16'h001f);
        read(4'd6, data);
        check(data == 16'h0000, "errors cleared by writing ones");
        drift_hz = 0.0;
        wait_lock(3000, lock_cycles);

        // BAND write in lock that disables the band in use
        code = band;
        write(4'd2, {1'b0, 7'(code - 1), 8'h00});
        repeat (4) cycle();
        wait_lock(2000, lock_cycles);
        $display("top band lowered below the band in use: band %0d, lock after %0d cycles",
                 band, lock_cycles);
        check(band == 7'(code - 1) && lock_cycles > 0, "BAND write acts through a move");
        read(4'd6, data);
        check(data == 16'h0000, "no error after the BAND write");

        // DCO gain 40% low at calibration
        power_up(0.6, 16'h7f00);
        wait_lock(20000, lock_cycles);
        check(lock_cycles > 0, "lock with the DCO gain 40% low");
        for (int n = 8; n <= 16; n += 8) begin
            code     = dut.control.table_code[n - 8] >> 8;
            expected = (frequency(dut.control.table_band[n - 8], code + 32) -
                        frequency(dut.control.table_band[n - 8], code - 32)) * 32.0 * 8.0 / F_REF;
            ratio    = dut.control.table_d[n - 8] / expected;
            $display("gain 0.6, N = %0d: D = %0d against %0.1f (%0.3f)", n,
                     dut.control.table_d[n - 8], expected, ratio);
            check(ratio > 0.85 && ratio < 1.15, $sformatf("trim within 15%% at N = %0d", n));
        end

        // run-out: bands above 3.8 GHz disabled, N = 16 requested
        power_up(1.0, 16'h5800);
        repeat (6000) cycle();
        read(4'd6, data);
        check(data[0], "run-out flagged with the top bands disabled");
        check(band <= 7'd88, "band within the enabled bands");
        read(4'd4, data);
        check(!data[15], "no lock at run-out");

        // no oscillation
        rst = 1'b1;
        cycle();
        rst     = 1'b0;
        stopped = 1;
        write(4'd0, 16'h0100);
        repeat (200) cycle();
        read(4'd6, data);
        check(data[2], "no oscillation flagged");
        read(4'd4, data);
        check(data[13:8] == 6'd9, "stopped after no oscillation");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
