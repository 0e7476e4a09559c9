// ---------------------------------------------------------------------------
// ikadro_logic_tb.sv     Self-checking testbench of the logic top
// ---------------------------------------------------------------------------

// Reads take 0.1 ns each, so that a run of them never reaches a clock edge.
`timescale 1ns / 1ps

module ikadro_logic_tb;

    `include "logic_tb.svh"

    int passed = 0;
    int failed = 0;

    // -----------------------------------------------------------------------
    // Helpers
    // -----------------------------------------------------------------------

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: fine=%0d run=%0d err=%0d bin=%0d band=%0d rdata=%h",
                     what, $time, fine, run, $signed(err), bin, band, bus_rdata);
        end
    endtask

    task automatic read(input logic [3:0] address, output logic [15:0] data);
        bus_en   = 1'b1;
        bus_we   = 1'b0;
        bus_addr = address;
        #0.1;
        data     = bus_rdata;
        bus_en   = 1'b0;
    endtask

    // counter and samplers at DCO phase phi, retimer 0.08 cycle after p0
    task automatic counter_sample(input real phase_now, output logic [5:0] c,
                                  output logic h);
        int  k0;
        real early;
        k0    = $rtoi($ceil(phase_now - 0.08));
        early = k0 + 0.08 - phase_now;
        c     = 6'(k0);
        h     = early > 0.5;
    endtask

    // fine-code model, integrator in LSB
    real model_integ;
    int  model_fine;
    real kp_value;
    real ki_value;

    function automatic int code_of(input real value);
        int rounded = $rtoi($floor(value + 0.5));
        return rounded < 0 ? 0 : (rounded > 255 ? 255 : rounded);
    endfunction

    task automatic model_step(input int error);
        model_integ = model_integ - ki_value * error;
        model_integ = model_integ < 0.0 ? 0.0 : (model_integ > 255.0 ? 255.0 : model_integ);
        model_fine  = code_of(model_integ - kp_value * error);
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    logic [15:0] data;
    logic [42:0] outputs;
    int          held;
    real         phi;
    int          expected;
    logic [15:0] written [12] = '{16'h0000, 16'h000c, 16'h8215, 16'h1234, 16'h0000,
                                  16'h0000, 16'h00a5, 16'h0321, 16'h6440, 16'h0002,
                                  16'h1000, 16'h0040};

    initial begin
        rst       = 1'b1;
        bus_en    = 1'b0;
        bus_we    = 1'b0;
        bus_addr  = '0;
        bus_wdata = '0;
        q         = word_of(3);
        count     = 6'd10;
        half      = 1'b0;
        cycle();
        cycle();

        // reset state
        // Icarus misjudges $isunknown of a concatenation, so the outputs are
        // gathered in one vector first.
        outputs = {bus_rdata, band, fine, bias_en, rx_en, dco_en, cnt_en, out_en,
                   err, bin, run};
        check(!$isunknown(outputs), "no unknown output in reset");
        check(fine == 8'd128 && !run && band == 7'd0, "reset codes");
        check({bias_en, rx_en, dco_en, cnt_en, out_en} == 5'b00000, "reset enables");
        rst = 1'b0;
        cycle();
        read(4'd1, data);  check(data == 16'd16,   "N after reset");
        read(4'd2, data);  check(data == 16'h7f00, "BAND after reset");
        read(4'd8, data);  check(data == 16'h8000, "PRESET_FINE after reset");
        read(4'd10, data); check(data == 16'h1000, "KP after reset");
        read(4'd11, data); check(data == 16'h0040, "KI after reset");
        read(4'd3, data);  check(data == 16'h2000, "GAIN after reset");
        read(4'd6, data);  check(data == 16'h0000, "ERROR after reset");
        read(4'd7, data);  check(data == 16'h0000, "KDCO before calibration");
        read(4'd4, data);  check(data == 16'h0000, "STATUS after reset");

        // register write and read back, CTRL run bit left clear
        for (int a = 1; a < 12; a++)
            if (a < 4 || a > 7)
                write(4'(a), written[a]);
        for (int a = 1; a < 12; a++)
            if (a < 4 || a > 7) begin
                read(4'(a), data);
                check(data == written[a], $sformatf("read back of register %0d", a));
            end
        write(4'd6, 16'h00ff);
        read(4'd6, data);  check(data == 16'h0000, "ERROR cleared by a write of ones");
        write(4'd7, 16'h0321);
        read(4'd7, data);  check(data == 16'h0000, "KDCO read only");
        write(4'd1, 16'h0007);
        read(4'd1, data);  check(data == 16'd12, "N = 7 refused");
        read(4'd6, data);  check(data == 16'h0020, "request flagged for N = 7");
        write(4'd6, 16'h0020);
        write(4'd1, 16'h0011);
        read(4'd1, data);  check(data == 16'd12, "N = 17 refused");
        read(4'd6, data);  check(data == 16'h0020, "request flagged for N = 17");
        write(4'd6, 16'h0020);
        write(4'd1, 16'h0110);
        read(4'd1, data);  check(data == 16'd16, "N field");
        write(4'd2, 16'hffff);
        read(4'd2, data);  check(data == 16'hff7f, "BAND field mask");
        check(band == 7'd127, "band follows BAND");
        write(4'd2, 16'h8215);
        check(band == 7'd21, "band follows BAND again");
        read(4'd6, data);  check(data == 16'h0000, "no request for BAND in manual mode");
        write(4'd9, 16'hfffe);
        read(4'd9, data);  check(data == 16'h0006, "PRESET_TARGET mask");
        write(4'd9, 16'h0002);

        // enables one by one
        for (int k = 0; k < 5; k++) begin
            write(4'd0, 16'(1 << k));
            check({out_en, cnt_en, dco_en, rx_en, bias_en} == 5'(1 << k),
                  $sformatf("enable bit %0d", k));
            check(!run, "run stays low");
        end
        write(4'd0, 16'hf8df);
        read(4'd0, data);  check(data == 16'h001f, "CTRL mask");

        // run rises: preset 100.25 loaded, no error applied
        // The word is bin 3 against target 2, an error of +3 half-steps.
        kp_value = 1.0;
        ki_value = 1.0 / 64.0;
        q        = word_of(3);
        write(4'd0, 16'h003f);
        check(!run && fine == 8'd100, "preset code before run");
        cycle();
        check(run && fine == 8'd100, "preset loaded on the edge where run rises");
        model_integ = 100.25;
        check($signed(err) == 3 && bin == 3'd3, "error +3");
        for (int n = 0; n < 5; n++) begin
            cycle();
            model_step(3);
            check(fine == 8'(model_fine), "steps at error +3");
        end

        // one reference cycle of latency
        // A word set just after a rising edge is captured on the falling edge
        // and acts on the next rising edge.
        q = word_of(1);
        cycle();
        model_step(-1);
        check(fine == 8'(model_fine) && $signed(err) == -1, "new word acts at the next edge");

        // A word set after the falling edge waits one more cycle.
        @(negedge clk);
        #0.5;
        q = word_of(6);
        @(posedge clk);
        #0.1;
        model_step(-1);
        check(fine == 8'(model_fine), "word after the falling edge not yet used");
        cycle();
        model_step(-7);
        check(fine == 8'(model_fine), "word used one cycle later");

        // uncorrectable word holds the codes
        q    = 8'b0101_0101;
        held = fine;
        repeat (4) cycle();
        check(fine == 8'(held) && !dut.valid, "invalid word holds the fine code");

        // single bubble still steps
        q = word_of(2) ^ 8'b0001_0000;
        cycle();
        cycle();
        model_step(1);
        check(dut.valid && fine == 8'(model_fine), "bubble corrected and applied");

        // status and total phase
        count = 6'd21;
        half  = 1'b1;
        q     = word_of(0);
        cycle();
        model_step(-3);
        read(4'd4, data);
        check(data == {1'b0, 1'b1, 6'd0, 1'b0, 7'd21}, "STATUS");
        read(4'd5, data);
        check(data == {8'h00, fine}, "FINE");
        read(4'd12, data);
        check(data == 16'd160, "PHASE total");

        // run cleared returns to the preset, set again restarts from it
        // run falls one edge after the write and the preset loads on the next
        write(4'd0, 16'h001f);
        cycle();
        cycle();
        check(!run && fine == 8'd100, "preset code after run clears");
        write(4'd8, 16'h2a80);
        cycle();
        check(fine == 8'd43, "preset 42.5 followed and rounded up");
        write(4'd0, 16'h003f);
        cycle();
        check(run && fine == 8'd43, "restart from the preset");
        cycle();
        model_integ = 42.5;
        model_step(-3);
        check(fine == 8'(model_fine), "first step after restart");

        // count read at the next rising edge
        // At the slowest band the count and half load after the falling edge.
        // Odd edges bring them one unit after the falling edge, even edges
        // straight after the rising edge with the word, as at the top band.
        // The total phase must pair each count with the word of its own edge
        // for the whole cycle, and an early count must not reach the edge
        // before its own.
        phi      = 203.3;
        bus_en   = 1'b1;
        bus_we   = 1'b0;
        bus_addr = 4'd12;
        for (int n = 0; n < 12; n++) begin
            q = word_of($rtoi($floor(phi * 8.0)) % 8);
            if (n % 2 == 0)
                counter_sample(phi, count, half);
            #0;
            if (n > 0)
                check(bus_rdata == 16'(expected), "late count paired with its word");
            @(negedge clk);
            #1;
            if (n > 0)
                check(bus_rdata == 16'(expected), "total kept after the next word");
            expected = $rtoi($floor(phi * 8.0)) % 512;
            if (n % 2 == 1)
                counter_sample(phi, count, half);
            cycle();
            phi = phi + 16.41;
        end
        check(bus_rdata == 16'(expected), "last late count paired with its word");
        bus_en = 1'b0;

        // soft reset returns every register to its reset value
        write(4'd0, 16'h0400);
        cycle();
        read(4'd0, data);  check(data == 16'h0000, "CTRL after soft reset");
        read(4'd2, data);  check(data == 16'h7f00, "BAND after soft reset");
        read(4'd8, data);  check(data == 16'h8000, "PRESET_FINE after soft reset");
        check(!run && fine == 8'd128 && band == 7'd0, "codes after soft reset");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

endmodule
