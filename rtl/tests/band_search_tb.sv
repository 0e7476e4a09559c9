// ---------------------------------------------------------------------------
// band_search_tb.sv      Band search on a behavioural band table
// ---------------------------------------------------------------------------

module band_search_tb;

    logic       clk = 1'b0;
    logic       rst;
    logic       start;
    logic [4:0] n;
    logic [6:0] top_band;
    logic [8:0] advance;
    logic       good;
    logic [6:0] band;
    logic       busy;
    logic       done;
    logic [6:0] result;

    int passed = 0;
    int failed = 0;

    band_search dut (.*);

    always #2 clk = ~clk;

    // -----------------------------------------------------------------------
    // Band table and total phase
    // -----------------------------------------------------------------------
    // Bands in equal ratios from 0.93 to 6.85 GHz at mid-scale, with a
    // wobble of 1% so that the steps are uneven. The advance seen on edge X
    // is the one between edges X - 3 and X - 2, as in the logic top, and the
    // first 0.5 ns after a band change still runs at the old band.

    localparam real F_REF    = 250.0e6;
    localparam real F_BOTTOM = 0.93e9;
    localparam real F_TOP    = 6.85e9;

    real phase;
    real total [4];
    int  band_then;

    function automatic real frequency(input int b);
        return F_BOTTOM * $pow(F_TOP / F_BOTTOM, b / 127.0) * (1.0 + 0.01 * $sin(b * 1.7));
    endfunction

    always @(posedge clk) begin
        phase    = phase + (0.125 * frequency(band_then) + 0.875 * frequency(band)) / F_REF;
        total[3] = total[2];
        total[2] = total[1];
        total[1] = total[0];
        total[0] = $floor(phase * 8.0);
        band_then = band;
        #0.5;
        advance = 9'($rtoi(total[1] - total[2]) % 512);
        good    = 1'b1;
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

    // The best band is the one nearest the target at mid-scale among the
    // enabled bands. The search may pick its neighbour when the two lie
    // within one eighth a cycle (31.25 MHz) of each other's distance.
    task automatic search(input int n_value, input int top, output int cycles);
        real target;
        real best_distance;
        real distance;
        int  best;
        n        = 5'(n_value);
        top_band = 7'(top);
        start    = 1'b1;
        cycle();
        start  = 1'b0;
        cycles = 1;
        while (!done) begin
            cycle();
            cycles++;
        end
        target        = n_value * F_REF;
        best          = 0;
        best_distance = 1.0e12;
        for (int b = 0; b <= top; b++) begin
            distance = frequency(b) > target ? frequency(b) - target : target - frequency(b);
            if (distance < best_distance) begin
                best_distance = distance;
                best          = b;
            end
        end
        distance = frequency(result) > target ? frequency(result) - target : target - frequency(result);
        if (distance - best_distance > 31.25e6 || result > top)
            $display("N = %0d top %0d: band %0d, best %0d", n_value, top, result, best);
        check(distance - best_distance <= 31.25e6 && result <= top,
              $sformatf("N = %0d with top band %0d", n_value, top));
    endtask

    int cycles;
    int worst_cycles;

    initial begin
        rst       = 1'b1;
        start     = 1'b0;
        n         = 5'd16;
        top_band  = 7'd127;
        advance   = '0;
        good      = 1'b0;
        phase     = 0.0;
        band_then = 64;
        total     = '{0.0, 0.0, 0.0, 0.0};
        cycle();
        cycle();
        rst = 1'b0;
        repeat (4) cycle();

        // every N with every band enabled, then with the top lowered
        worst_cycles = 0;
        for (int value = 8; value <= 16; value++) begin
            search(value, 127, cycles);
            worst_cycles = cycles > worst_cycles ? cycles : worst_cycles;
        end
        $display("search_cycles = %0d", worst_cycles);
        for (int value = 8; value <= 16; value++)
            search(value, 100, cycles);
        search(16, 80, cycles);
        check(result == 7'd80, "run-out case ends on the top enabled band");
        search(8, 40, cycles);
        search(12, 63, cycles);
        search(8, 0, cycles);
        check(result == 7'd0, "only band 0 enabled");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
