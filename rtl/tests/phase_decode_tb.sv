// ---------------------------------------------------------------------------
// phase_decode_tb.sv     Self-checking testbench of phase_decode
// ---------------------------------------------------------------------------

module phase_decode_tb;

    logic [7:0] q;
    logic [5:0] count;
    logic       half;
    logic       late;
    logic [2:0] target;
    logic [2:0] bin;
    logic       valid;
    logic [3:0] err;
    logic [8:0] total;

    int passed = 0;
    int failed = 0;

    phase_decode dut (.*);

    // -----------------------------------------------------------------------
    // Reference helpers
    // -----------------------------------------------------------------------

    function automatic logic [7:0] word_of(input int b);
        logic [7:0] word = '0;
        for (int k = 0; k < 4; k++)
            word[(b - k + 8) % 8] = 1'b1;
        return word;
    endfunction

    function automatic int wrap(input int value);
        int result = ((value % 8) + 8) % 8;
        return result >= 4 ? result - 8 : result;
    endfunction

    function automatic int signed_err;
        return $signed(err);
    endfunction

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL %s: q=%b count=%0d half=%0d late=%0d target=%0d -> bin=%0d valid=%0d err=%0d total=%0d",
                     what, q, count, half, late, target, bin, valid, signed_err(), total);
        end
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    int expected_bin;
    int valid_words;
    int distance;
    logic [7:0] difference;
    int nearest;
    int phase;
    int true_eighths;
    real retimer_offsets [4] = '{-0.15, 0.0, 0.08, 0.15};
    real late_offsets [5] = '{0.06, 0.15, 0.27, 0.35, 0.44};
    real half_points [3] = '{0.45, 0.5, 0.55};
    real phi;
    real early;
    int  k0;

    initial begin
        count = 6'd0;
        half  = 1'b0;
        late  = 1'b0;

        // every bin against every target
        for (int b = 0; b < 8; b++)
            for (int t = 0; t < 8; t++) begin
                q      = word_of(b);
                target = 3'(t);
                #1;
                check(valid && bin == 3'(b), "legal word");
                check(signed_err() == 2 * wrap(b - t) + 1, "error");
            end

        // every single-bit bubble, ties to the earlier bin
        target = 3'd0;
        for (int b = 0; b < 8; b++)
            for (int k = 0; k < 8; k++) begin
                q = word_of(b) ^ (8'd1 << k);
                if (k == (b + 4) % 8 || k == b)
                    expected_bin = (b + 7) % 8;
                else
                    expected_bin = b;
                #1;
                check(valid && bin == 3'(expected_bin), "bubble");
            end

        // validity over every word
        // The difference is held in a variable first, because Icarus miscounts
        // $countones of a function result.
        valid_words = 0;
        for (int w = 0; w < 256; w++) begin
            q       = 8'(w);
            nearest = 8;
            for (int b = 0; b < 8; b++) begin
                difference = q ^ word_of(b);
                distance   = $countones(difference);
                if (distance < nearest)
                    nearest = distance;
            end
            #1;
            check(valid == (nearest <= 1), "validity");
            if (valid)
                valid_words++;
        end
        check(valid_words == 56, "count of valid words");

        // count change inside bin 0, retimer 20 ps after p0 at 4 GHz
        q = word_of(0);
        count = 6'd20; half = 1'b0; #1;
        check(total == 9'd160, "reference edge at 15 ps");
        count = 6'd21; half = 1'b1; #1;
        check(total == 9'd160, "reference edge at 25 ps");

        // wrap of the total phase
        q = word_of(7); count = 6'd0; half = 1'b0; #1;
        check(total == 9'd511, "wrap, last eighth");
        q = word_of(0); count = 6'd0; half = 1'b0; #1;
        check(total == 9'd0, "wrap, count 0 early");
        q = word_of(0); count = 6'd1; half = 1'b1; #1;
        check(total == 9'd0, "wrap, count 1 late");
        q = word_of(2); count = 6'd0; half = 1'b1; #1;
        check(total == 9'd506, "wrap, coarse estimate negative");
        q = word_of(5); count = 6'd63; half = 1'b0; #1;
        check(total == 9'd501, "top of count");

        // counter edge sweep
        // The retimer edge k lands at k + offset cycles, and half is set when
        // the reference came more than half_point before it.
        foreach (retimer_offsets[i])
            foreach (half_points[j])
                for (int step = 0; step < 80 * 64; step++) begin
                    phi          = (step + 0.5) / 64.0;
                    k0           = $rtoi($ceil(phi - retimer_offsets[i]));
                    early        = k0 + retimer_offsets[i] - phi;
                    true_eighths = $rtoi($floor(phi * 8.0));
                    phase        = true_eighths % 8;
                    q            = word_of(phase);
                    count        = 6'(k0);
                    half         = early > half_points[j];
                    #1;
                    check(total == 9'(true_eighths), "counter edge sweep");
                end

        // The same sweep for the late decode, with the samplers 0.06 to 0.44
        // cycle behind the retimer (0.08 to 0.27 measured at the corners
        // between 2.0 and 4.0 GHz).
        late = 1'b1;
        foreach (late_offsets[i])
            foreach (half_points[j])
                for (int step = 0; step < 80 * 64; step++) begin
                    phi          = (step + 0.5) / 64.0;
                    k0           = $rtoi($ceil(phi - late_offsets[i]));
                    early        = k0 + late_offsets[i] - phi;
                    true_eighths = $rtoi($floor(phi * 8.0));
                    phase        = true_eighths % 8;
                    q            = word_of(phase);
                    count        = 6'(k0);
                    half         = early > half_points[j];
                    #1;
                    check(total == 9'(true_eighths), "late counter edge sweep");
                end

        // the plain decode fails beyond a quarter cycle, the late one holds
        q = word_of(6); count = 6'd21; half = 1'b1;
        late = 1'b0; #1;
        check(total == 9'd158, "plain decode, samplers 0.27 cycle late");
        late = 1'b1; #1;
        check(total == 9'd166, "late decode, samplers 0.27 cycle late");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

endmodule
