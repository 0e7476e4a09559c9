// ---------------------------------------------------------------------------
// phase_decode.sv        Sampler word to phase error and total phase
// ---------------------------------------------------------------------------

module phase_decode (
    input  logic [7:0] q,
    input  logic [5:0] count,
    input  logic       half,
    input  logic       late,
    input  logic [2:0] target,
    output logic [2:0] bin,
    output logic       valid,
    output logic [3:0] err,
    output logic [8:0] total
);

    // -----------------------------------------------------------------------
    // Legal words and distance
    // -----------------------------------------------------------------------

    function automatic logic [7:0] legal_word(input logic [2:0] b);
        logic [2:0] shift;
        shift      = b - 3'd3;
        legal_word = (8'b0000_1111 << shift) | (8'b0000_1111 >> (4'd8 - {1'b0, shift}));
    endfunction

    function automatic logic [3:0] ones(input logic [7:0] word);
        logic [3:0] n;
        n = '0;
        for (int k = 0; k < 8; k++)
            n = n + 4'(word[k]);
        ones = n;
    endfunction

    // -----------------------------------------------------------------------
    // Nearest bin
    // -----------------------------------------------------------------------
    // A word one bit from two legal words (a run of three or five ones) is
    // decoded to the earlier bin, the one whose predecessor is not also near.
    // An uncorrectable word gives the lowest bin of least distance and drops
    // valid.

    function automatic logic [3:0] nearest(input logic [7:0] word);
        logic [7:0][3:0] distance;
        logic [7:0]      difference;
        logic [2:0]      best;
        logic            found;

        for (int b = 0; b < 8; b++) begin
            difference  = word ^ legal_word(3'(b));
            distance[b] = ones(difference);
        end

        best = 3'd0;
        for (int b = 1; b < 8; b++)
            if (distance[b] < distance[best])
                best = 3'(b);

        found = 1'b0;
        for (int b = 0; b < 8; b++)
            if (distance[b] <= 4'd1 && distance[(b + 7) % 8] > 4'd1) begin
                found = 1'b1;
                best  = 3'(b);
            end

        nearest = {found, best};
    endfunction

    assign {valid, bin} = nearest(q);

    // -----------------------------------------------------------------------
    // Phase error in half-steps
    // -----------------------------------------------------------------------
    // The three-bit difference read as signed is the wrap to -4..3.

    logic [2:0] offset;

    assign offset = bin - target;
    assign err    = {offset, 1'b1};

    // -----------------------------------------------------------------------
    // Total phase in eighths
    // -----------------------------------------------------------------------
    // With late set the coarse estimate is two eighths later, for samplers
    // that decide up to half a cycle after the retimer instead of a quarter
    // cycle either side of it.

    logic [8:0] coarse;
    logic [2:0] correction;

    assign coarse     = {count, 3'b000} - (late ? (half ? 9'd4 : 9'd0) : (half ? 9'd6 : 9'd2));
    assign correction = bin - coarse[2:0];
    assign total      = coarse + {{6{correction[2]}}, correction};

endmodule
