// ---------------------------------------------------------------------------
// phase_loop_tb.sv       Phase loop closed around a behavioural DCO
// ---------------------------------------------------------------------------

module phase_loop_tb;

    `include "logic_tb.svh"

    int passed = 0;
    int failed = 0;

    // -----------------------------------------------------------------------
    // Behavioural DCO, samplers and counter
    // -----------------------------------------------------------------------
    // N = 16 at 4.0 GHz with 1.5 MHz per fine-code LSB at nominal gain, so
    // one LSB moves the phase by 0.006 cycle per reference cycle. The
    // retimer samples 0.08 cycle (20 ps) after each p0 crossing.

    localparam real CYCLES_PER_LSB = 0.006;
    localparam real RETIMER_OFFSET = 0.08;

    real phase;
    real needed_fine;
    real gain;

    task automatic sample;
        int  k0;
        real early;
        k0    = $rtoi($ceil(phase - RETIMER_OFFSET));
        early = k0 + RETIMER_OFFSET - phase;
        q     = word_of($rtoi($floor(phase * 8.0)) % 8);
        count = 6'(k0);
        half  = early > 0.5;
    endtask

    task automatic advance;
        phase = phase + 16.0 + (fine - needed_fine) * gain * CYCLES_PER_LSB;
    endtask

    // -----------------------------------------------------------------------
    // Helpers
    // -----------------------------------------------------------------------

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: fine=%0d err=%0d phase=%0f", what, $time, fine,
                     $signed(err), phase - $floor(phase));
        end
    endtask

    // -----------------------------------------------------------------------
    // One acquisition
    // -----------------------------------------------------------------------
    // The samplers show the phase of the last rising edge, the logic answers
    // on the next one, and the DCO integrates the new code over the cycle
    // after that, so the loop has two cycles of delay. The loop starts from
    // a preset equal to the needed code, with a phase offset from the target
    // threshold. Lock is taken as 32 cycles in a row
    // with errors of one half-step, and the phase must then stay within one
    // bin of the threshold.

    task automatic acquire(input real start_offset, input real fine_needed,
                           input real dco_gain, input int target, input string what);
        int  settled;
        int  lock_cycle;
        real sampled;
        real offset;
        real worst;
        int  fine_low;
        int  fine_high;

        needed_fine = fine_needed;
        gain        = dco_gain;
        phase       = 1000.0 + target / 8.0 + start_offset;

        rst = 1'b1;
        cycle();
        rst = 1'b0;
        write(4'd9, 16'(target));
        write(4'd10, 16'h1333);
        write(4'd11, 16'h004d);
        write(4'd8, 16'($rtoi(fine_needed * 256.0)));
        sample();
        write(4'd0, 16'h003f);
        bus_addr = 4'd12;

        settled    = 0;
        lock_cycle = -1;
        worst      = 0.0;
        fine_low   = 255;
        fine_high  = 0;
        sampled = phase;
        for (int n = 0; n < 400; n++) begin
            advance();
            cycle();
            check(bus_rdata == 16'($rtoi($floor(sampled * 8.0)) % 512), "total phase");
            sample();
            sampled = phase;
            if (lock_cycle < 0) begin
                settled = ($signed(err) == 1 || $signed(err) == -1) ? settled + 1 : 0;
                if (settled == 32)
                    lock_cycle = n;
            end else begin
                offset = phase - $floor(phase) - target / 8.0;
                offset = offset - $floor(offset + 0.5);
                if (offset > worst || -offset > worst)
                    worst = offset > 0.0 ? offset : -offset;
                fine_low  = fine < fine_low ? fine : fine_low;
                fine_high = fine > fine_high ? fine : fine_high;
            end
        end

        $display("%s: lock at cycle %0d, phase within %0.4f cycle, fine %0d to %0d",
                 what, lock_cycle, worst, fine_low, fine_high);
        check(lock_cycle >= 0 && lock_cycle < 150, {what, ", lock within 150 cycles"});
        check(worst < 0.125, {what, ", phase within one bin after lock"});
        check(fine_low >= $rtoi(fine_needed) - 3 && fine_high <= $rtoi(fine_needed) + 4,
              {what, ", fine code near the needed value"});
    endtask

    initial begin
        bus_en    = 1'b0;
        bus_we    = 1'b0;
        bus_addr  = 4'd12;
        bus_wdata = '0;
        phase     = 0.0;
        needed_fine = 100.0;
        gain      = 1.0;
        sample();

        acquire( 0.25, 100.5, 1.00, 2, "quarter cycle ahead, fraction 0.5");
        acquire(-0.25, 100.5, 1.00, 2, "quarter cycle behind, fraction 0.5");
        acquire( 0.25,  60.0, 1.00, 5, "quarter cycle ahead, whole code");
        acquire( 0.25, 180.5, 0.75, 0, "gain -25%");
        acquire(-0.25, 180.5, 1.25, 7, "gain +25%");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

endmodule
