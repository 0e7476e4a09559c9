// ---------------------------------------------------------------------------
// regs.sv                Control and status registers on the bus
// ---------------------------------------------------------------------------

module regs (
    input  logic        clk,
    input  logic        rst,
    input  logic        bus_en,
    input  logic        bus_we,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,

    input  logic [15:0] status,
    input  logic [7:0]  fine,
    input  logic [8:0]  total,

    output logic [5:0]  ctrl,
    output logic [6:0]  band,
    output logic [15:0] preset_fine,
    output logic [2:0]  preset_target,
    output logic [15:0] kp,
    output logic [15:0] ki
);

    // -----------------------------------------------------------------------
    // Addresses
    // -----------------------------------------------------------------------

    localparam logic [3:0] CTRL          = 4'd0;
    localparam logic [3:0] N             = 4'd1;
    localparam logic [3:0] BAND          = 4'd2;
    localparam logic [3:0] GAIN          = 4'd3;
    localparam logic [3:0] STATUS        = 4'd4;
    localparam logic [3:0] FINE          = 4'd5;
    localparam logic [3:0] ERROR         = 4'd6;
    localparam logic [3:0] KDCO          = 4'd7;
    localparam logic [3:0] PRESET_FINE   = 4'd8;
    localparam logic [3:0] PRESET_TARGET = 4'd9;
    localparam logic [3:0] KP            = 4'd10;
    localparam logic [3:0] KI            = 4'd11;
    localparam logic [3:0] PHASE         = 4'd12;

    // -----------------------------------------------------------------------
    // Writes
    // -----------------------------------------------------------------------

    logic [15:0] n;
    logic [15:0] band_field;
    logic [15:0] gain;
    logic [15:0] error;
    logic [15:0] kdco;

    always_ff @(posedge clk)
        if (rst) begin
            ctrl          <= 6'd0;
            n             <= 16'd16;
            band_field    <= 16'h7f00;
            gain          <= 16'h0000;
            error         <= 16'h0000;
            kdco          <= 16'h0000;
            preset_fine   <= 16'h8000;
            preset_target <= 3'd0;
            kp            <= 16'h1000;
            ki            <= 16'h0040;
        end else if (bus_en && bus_we)
            case (bus_addr)
                CTRL:          ctrl          <= bus_wdata[5:0];
                N:             n             <= bus_wdata;
                BAND:          band_field    <= bus_wdata & 16'hff7f;
                GAIN:          gain          <= bus_wdata;
                ERROR:         error         <= bus_wdata;
                KDCO:          kdco          <= bus_wdata;
                PRESET_FINE:   preset_fine   <= bus_wdata;
                PRESET_TARGET: preset_target <= bus_wdata[2:0];
                KP:            kp            <= bus_wdata;
                KI:            ki            <= bus_wdata;
                default:       ;
            endcase

    assign band = band_field[6:0];

    // -----------------------------------------------------------------------
    // Reads
    // -----------------------------------------------------------------------

    always_comb
        case (bus_addr)
            CTRL:          bus_rdata = {10'h000, ctrl};
            N:             bus_rdata = n;
            BAND:          bus_rdata = band_field;
            GAIN:          bus_rdata = gain;
            STATUS:        bus_rdata = status;
            FINE:          bus_rdata = {8'h00, fine};
            ERROR:         bus_rdata = error;
            KDCO:          bus_rdata = kdco;
            PRESET_FINE:   bus_rdata = preset_fine;
            PRESET_TARGET: bus_rdata = {13'h0000, preset_target};
            KP:            bus_rdata = kp;
            KI:            bus_rdata = ki;
            PHASE:         bus_rdata = {7'h00, total};
            default:       bus_rdata = 16'h0000;
        endcase

endmodule
