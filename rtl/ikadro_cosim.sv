// ---------------------------------------------------------------------------
// ikadro_cosim.sv        Vector wrapper of ikadro_logic for d_cosim
// ---------------------------------------------------------------------------

// The d_cosim node lists read as one 39-bit input and one 28-bit output,
// most significant bit first. The input is split in two because the vlnggen
// shim sets input bits with a 32-bit shift, and both halves are wider than
// 16 bits so that Verilator keeps them in declaration order.
//
//   nodes   din     signal             nodes   dout    signal
//   0       38      clk                0-6     27:21   band[6:0]
//   1       37      rst                7-14    20:13   fine[7:0]
//   2       36      bus_en             15      12      bias_en
//   3       35      bus_we             16      11      rx_en
//   4-7     34:31   bus_addr[3:0]      17      10      dco_en
//   8-23    30:15   bus_wdata[15:0]    18      9       cnt_en
//   24-31   14:7    q[7:0]             19      8       out_en
//   32-37   6:1     count[5:0]         20-23   7:4     err[3:0]
//   38      0       half               24-26   3:1     bin[2:0]
//                                      27      0       run

module ikadro_cosim (
    input  logic [21:0] din_high,
    input  logic [16:0] din_low,
    output logic [27:0] dout
);

    logic [38:0] din;

    assign din = {din_high, din_low};

    ikadro_logic core (
        .clk       (din[38]),
        .rst       (din[37]),
        .bus_en    (din[36]),
        .bus_we    (din[35]),
        .bus_addr  (din[34:31]),
        .bus_wdata (din[30:15]),
        .q         (din[14:7]),
        .count     (din[6:1]),
        .half      (din[0]),
        .bus_rdata (),
        .band      (dout[27:21]),
        .fine      (dout[20:13]),
        .bias_en   (dout[12]),
        .rx_en     (dout[11]),
        .dco_en    (dout[10]),
        .cnt_en    (dout[9]),
        .out_en    (dout[8]),
        .err       (dout[7:4]),
        .bin       (dout[3:1]),
        .run       (dout[0])
    );

endmodule
