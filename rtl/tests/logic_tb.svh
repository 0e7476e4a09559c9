// ---------------------------------------------------------------------------
// logic_tb.svh           Signals, clock and bus tasks of the logic testbenches
// ---------------------------------------------------------------------------

    logic        clk = 1'b0;
    logic        rst;
    logic        bus_en;
    logic        bus_we;
    logic [3:0]  bus_addr;
    logic [15:0] bus_wdata;
    logic [15:0] bus_rdata;
    logic [7:0]  q;
    logic [5:0]  count;
    logic        half;
    logic [6:0]  band;
    logic [7:0]  fine;
    logic        bias_en;
    logic        rx_en;
    logic        dco_en;
    logic        cnt_en;
    logic        out_en;
    logic [3:0]  err;
    logic [2:0]  bin;
    logic        run;

    ikadro_logic dut (.*);

    always #2 clk = ~clk;

    // Every input changes one time unit after a rising edge.
    task automatic cycle;
        @(posedge clk);
        #1;
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        bus_en    = 1'b1;
        bus_we    = 1'b1;
        bus_addr  = address;
        bus_wdata = data;
        cycle();
        bus_en    = 1'b0;
        bus_we    = 1'b0;
    endtask

    // legal sampler word of bin b
    function automatic logic [7:0] word_of(input int b);
        logic [7:0] word = '0;
        for (int k = 0; k < 4; k++)
            word[(b - k + 8) % 8] = 1'b1;
        return word;
    endfunction
