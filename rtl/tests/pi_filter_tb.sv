// ---------------------------------------------------------------------------
// pi_filter_tb.sv        Self-checking testbench of pi_filter
// ---------------------------------------------------------------------------

module pi_filter_tb;

    logic               clk = 1'b0;
    logic               rst;
    logic               enable;
    logic               load;
    logic        [19:0] preset;
    logic signed [3:0]  err;
    logic        [15:0] kp;
    logic        [15:0] ki;
    logic        [7:0]  fine;
    logic signed [23:0] integ;

    int passed = 0;
    int failed = 0;

    pi_filter dut (.*);

    always #2 clk = ~clk;

    // -----------------------------------------------------------------------
    // Reference model in real arithmetic
    // -----------------------------------------------------------------------
    // Integrator in fine-code LSB, stepped before the proportional term.

    real model_integ;
    int  model_fine;

    function automatic int code_of(input real value);
        int rounded = $rtoi($floor(value + 0.5));
        return rounded < 0 ? 0 : (rounded > 255 ? 255 : rounded);
    endfunction

    function automatic real limit(input real value);
        return value < 0.0 ? 0.0 : (value > 255.0 ? 255.0 : value);
    endfunction

    task automatic model_load(input real value);
        model_integ = limit(value);
        model_fine  = code_of(value);
    endtask

    task automatic model_step(input int error);
        model_integ = limit(model_integ - ki / 4096.0 * error);
        model_fine  = code_of(model_integ - kp / 4096.0 * error);
    endtask

    // -----------------------------------------------------------------------
    // Stimulus and checks
    // -----------------------------------------------------------------------
    // Inputs change half a period after the rising edge, and outputs are
    // compared just before the next one.

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: err=%0d fine=%0d integ=%0f, model fine=%0d integ=%0f",
                     what, $time, err, fine, integ / 4096.0, model_fine, model_integ);
        end
    endtask

    task automatic compare(input string what);
        check(fine == 8'(model_fine) && integ == $rtoi(model_integ * 4096.0), what);
    endtask

    task automatic cycle;
        @(posedge clk);
        #1;
    endtask

    task automatic preset_to(input real value, input string what);
        preset = 20'($rtoi(value * 4096.0));
        load   = 1'b1;
        cycle();
        load   = 1'b0;
        model_load(preset / 4096.0);
        compare(what);
    endtask

    task automatic run(input int error, input int cycles, input string what);
        err    = 4'(error);
        enable = 1'b1;
        for (int n = 0; n < cycles; n++) begin
            cycle();
            model_step(error);
            compare(what);
        end
        enable = 1'b0;
    endtask

    int seed = 7;
    int error;

    initial begin
        rst    = 1'b1;
        enable = 1'b0;
        load   = 1'b0;
        preset = '0;
        err    = 4'sd1;
        kp     = 16'h1000;
        ki     = 16'h0040;
        cycle();
        cycle();
        check(fine == 8'd128 && integ == 24'sd128 <<< 12, "reset to mid-scale");
        rst = 1'b0;

        // preset load and rounding
        preset_to(100.5,       "preset 100.5");
        preset_to(100.49,      "preset 100.49");
        preset_to(0.25,        "preset 0.25");
        preset_to(255.9375,    "preset above top");
        enable = 1'b1;
        err    = -4'sd7;
        preset_to(64.0,        "load over enable");
        enable = 1'b0;

        // hold while disabled
        err = 4'sd7;
        for (int n = 0; n < 3; n++) begin
            cycle();
            compare("hold");
        end

        // step responses
        kp = 16'h1000; ki = 16'h0040;
        preset_to(100.5, "step preset");
        run(-1, 40, "step -1/2, nominal gains");
        run( 3, 40, "step +3/2, nominal gains");
        kp = 16'h1d00; ki = 16'h0074;
        preset_to(77.25, "step preset");
        run( 5, 30, "step +5/2, high gains");
        run(-7, 30, "step -7/2, high gains");

        // bang-bang dither at lock
        kp = 16'h1000; ki = 16'h0040;
        preset_to(128.5, "dither preset");
        for (int n = 0; n < 200; n++)
            run((n % 3 == 0) ? -1 : 1, 1, "dither");

        // random errors
        kp = 16'h2400; ki = 16'h0090;
        preset_to(30.0, "random preset");
        for (int n = 0; n < 2000; n++) begin
            error = 2 * ($urandom(seed) % 8) - 7;
            seed  = seed + 1;
            run(error, 1, "random odd errors");
        end

        // saturation at the bottom, then immediate recovery
        kp = 16'h1000; ki = 16'h4000;
        preset_to(20.0, "low rail preset");
        run(7, 6, "drive to zero");
        check(integ == 0 && fine == 0, "integrator held at zero");
        run(-1, 1, "leave the low rail");
        check(fine == 8'd5, "no windup below zero");

        // saturation at the top, then immediate recovery
        preset_to(240.0, "high rail preset");
        run(-7, 6, "drive to 255");
        check(integ == 24'sd255 <<< 12 && fine == 8'd255, "integrator held at 255");
        run(1, 1, "leave the high rail");
        check(fine == 8'd250, "no windup above 255");

        // largest gains against both rails
        kp = 16'hffff; ki = 16'hffff;
        preset_to(128.0, "largest gain preset");
        run( 7, 3, "largest gains, positive");
        run(-7, 3, "largest gains, negative");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

endmodule
