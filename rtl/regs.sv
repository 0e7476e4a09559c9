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
    input  logic [9:0]  kdco,
    input  logic [8:0]  total,
    input  logic [4:0]  error_set,

    output logic        soft_reset,
    output logic [5:0]  ctrl,
    output logic        enable,
    output logic        start,
    output logic        move,
    output logic [4:0]  n,
    output logic        band_override,
    output logic [6:0]  top_band,
    output logic [6:0]  band,
    output logic [6:0]  override_band,
    output logic        gain_override,
    output logic [2:0]  gain_shift,
    output logic [11:0] gain_kp,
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

    localparam logic [4:0] N_LOW  = 5'd8;
    localparam logic [4:0] N_HIGH = 5'd16;

    logic write;

    assign write = bus_en && bus_we;

    // -----------------------------------------------------------------------
    // Soft reset
    // -----------------------------------------------------------------------
    // The pulse is cleared by the hard reset only, because it resets every
    // other register here and in the rest of the logic on the next edge.

    logic reset;

    always_ff @(posedge clk)
        if (rst)
            soft_reset <= 1'b0;
        else
            soft_reset <= write && bus_addr == CTRL && bus_wdata[10];

    assign reset = rst || soft_reset;

    // -----------------------------------------------------------------------
    // Writes
    // -----------------------------------------------------------------------

    logic [15:0] band_field;
    logic [15:0] gain;
    logic [5:0]  error;

    // A refused write leaves its register and the loop as they were. BAND is
    // refused in automatic mode only, because manual mode drives the band as
    // written and ignores the top enabled band. An override beyond the top
    // enabled band that manual mode left in place is flagged at every start
    // and move, and the top enabled band is used in its place.

    logic n_refused;
    logic band_refused;
    logic beyond;
    logic enabling;
    logic check;
    logic request;

    assign n_refused    = bus_wdata[4:0] < N_LOW || bus_wdata[4:0] > N_HIGH;
    assign band_refused = enable && bus_wdata[15] && bus_wdata[6:0] > bus_wdata[14:8];
    assign beyond       = band_field[15] && band_field[6:0] > band_field[14:8];

    always_ff @(posedge clk)
        if (reset)
            enabling <= 1'b0;
        else
            enabling <= write && bus_addr == CTRL && bus_wdata[8] && !enable;

    assign check   = enable && beyond && (enabling || start || move);
    assign request = (write && bus_addr == N && n_refused) ||
                     (write && bus_addr == BAND && band_refused) || check;

    always_ff @(posedge clk)
        if (reset) begin
            ctrl          <= 6'd0;
            enable        <= 1'b0;
            n             <= N_HIGH;
            band_field    <= 16'h7f00;
            gain          <= 16'h2000;
            preset_fine   <= 16'h8000;
            preset_target <= 3'd0;
            kp            <= 16'h1000;
            ki            <= 16'h0040;
        end else if (write)
            case (bus_addr)
                CTRL: begin
                    ctrl   <= bus_wdata[5:0];
                    enable <= bus_wdata[8];
                end
                N:
                    if (!n_refused)
                        n <= bus_wdata[4:0];
                BAND:
                    if (!band_refused)
                        band_field <= bus_wdata & 16'hff7f;
                GAIN:          gain          <= bus_wdata;
                PRESET_FINE:   preset_fine   <= bus_wdata;
                PRESET_TARGET: preset_target <= bus_wdata[2:0];
                KP:            kp            <= bus_wdata;
                KI:            ki            <= bus_wdata;
                default:       ;
            endcase

    // An event in the same cycle as a clearing write stays flagged.
    always_ff @(posedge clk)
        if (reset)
            error <= 6'd0;
        else if (write && bus_addr == ERROR)
            error <= (error & ~bus_wdata[5:0]) | {request, error_set};
        else
            error <= error | {request, error_set};

    always_ff @(posedge clk)
        if (reset) begin
            start <= 1'b0;
            move  <= 1'b0;
        end else begin
            start <= write && bus_addr == CTRL && bus_wdata[9];
            move  <= write && ((bus_addr == N && !n_refused) || (bus_addr == BAND && !band_refused) ||
                               bus_addr == GAIN);
        end

    assign band_override = band_field[15];
    assign top_band      = band_field[14:8];
    assign band          = band_field[6:0];
    assign override_band = beyond ? band_field[14:8] : band_field[6:0];
    assign gain_override = gain[15];
    assign gain_shift    = gain[14:12];
    assign gain_kp       = gain[11:0];

    // -----------------------------------------------------------------------
    // Reads
    // -----------------------------------------------------------------------

    always_comb
        case (bus_addr)
            CTRL:          bus_rdata = {7'h00, enable, 2'b00, ctrl};
            N:             bus_rdata = {11'h000, n};
            BAND:          bus_rdata = band_field;
            GAIN:          bus_rdata = gain;
            STATUS:        bus_rdata = status;
            FINE:          bus_rdata = {8'h00, fine};
            ERROR:         bus_rdata = {10'h000, error};
            KDCO:          bus_rdata = {6'h00, kdco};
            PRESET_FINE:   bus_rdata = preset_fine;
            PRESET_TARGET: bus_rdata = {13'h0000, preset_target};
            KP:            bus_rdata = kp;
            KI:            bus_rdata = ki;
            PHASE:         bus_rdata = {7'h00, total};
            default:       bus_rdata = 16'h0000;
        endcase

endmodule
