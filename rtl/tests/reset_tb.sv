// ---------------------------------------------------------------------------
// reset_tb.sv            Unknown outputs after reset
// ---------------------------------------------------------------------------

module reset_tb;

    `include "logic_tb.svh"

    // -----------------------------------------------------------------------
    // Unknown bits
    // -----------------------------------------------------------------------
    // Each output bit and each bit of every register read is marked once if
    // it is x or z at any check. Bits are tested one by one, because Icarus
    // misjudges $isunknown of a concatenation.

    localparam int OUTPUT_BITS = 28;

    logic [OUTPUT_BITS - 1:0] outputs;
    logic [OUTPUT_BITS - 1:0] output_unknown = '0;
    logic [15:0]              read_unknown [16];

    task automatic check_outputs;
        outputs = {band, fine, bias_en, rx_en, dco_en, cnt_en, out_en, err, bin, run};
        for (int k = 0; k < OUTPUT_BITS; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz)
                output_unknown[k] = 1'b1;
        for (int a = 0; a < 16; a++) begin
            bus_addr = 4'(a);
            #0.1;
            for (int k = 0; k < 16; k++)
                if (bus_rdata[k] === 1'bx || bus_rdata[k] === 1'bz)
                    read_unknown[a][k] = 1'b1;
        end
        bus_addr = '0;
    endtask

    function automatic int unknown_count;
        int total = 0;
        for (int k = 0; k < OUTPUT_BITS; k++)
            total += int'(output_unknown[k]);
        for (int a = 0; a < 16; a++)
            for (int k = 0; k < 16; k++)
                total += int'(read_unknown[a][k]);
        return total;
    endfunction

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    // Checked in reset after three edges, and twice after its release with
    // the bus idle and a legal sampler word.

    initial begin
        for (int a = 0; a < 16; a++)
            read_unknown[a] = '0;
        rst       = 1'b1;
        bus_en    = 1'b0;
        bus_we    = 1'b0;
        bus_addr  = '0;
        bus_wdata = '0;
        q         = 8'h0f;
        count     = '0;
        half      = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        check_outputs();
        rst = 1'b0;
        @(posedge clk);
        #1;
        check_outputs();
        @(negedge clk);
        #1;
        check_outputs();

        for (int k = 0; k < OUTPUT_BITS; k++)
            if (output_unknown[k])
                $display("unknown output bit %0d", k);
        for (int a = 0; a < 16; a++)
            if (read_unknown[a] != '0)
                $display("unknown bits %b in register %0d", read_unknown[a], a);
        $display("checked_bits = %0d", OUTPUT_BITS + 16 * 16);
        $display("unknown_outputs = %0d", unknown_count());
        $finish(0);
    end

endmodule
