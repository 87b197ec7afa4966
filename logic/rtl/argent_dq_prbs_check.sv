// =============================================================================
// argent_dq_prbs_check.sv : per-sampler PRBS7 and PRBS31 checker of one bit
// =============================================================================

// The rising sampler fills the even bits of a word and the falling one the
// odd bits. Each half-rate stream of a PRBS obeys the same recurrence as the
// full-rate one, so each is checked against its own two earlier bits, with no
// seed and blind to the word boundary. One flipped bit fails up to three
// words of its own sampler and none of the other.

module argent_dq_prbs_check (
    input  logic        clk,
    input  logic        rst,
    input  logic        valid,
    input  logic        prbs31,
    input  logic        count_enable,
    input  logic        clear,
    input  logic [15:0] word,
    output logic        checked,
    output logic [1:0]  error,
    output logic [15:0] count
);

    logic [1:0] failed;

    for (genvar sampler = 0; sampler < 2; sampler++) begin : samplers
        logic [7:0]  own;
        logic [30:0] previous;
        logic [38:0] stream;
        logic [7:0]  wrong;
        logic        stuck;

        for (genvar i = 0; i < 8; i++) begin : bits
            assign own[i] = word[2*i + sampler];
        end

        // The last 31 bits of the sampler's own stream, bit 0 the oldest. A
        // stuck stream satisfies both recurrences, but neither pattern holds
        // a run of 39 equal bits, so such a run counts as a failed word.
        assign stream = {own, previous};
        assign stuck  = (stream == '0) || (stream == '1);
        assign wrong  = own ^ (prbs31 ? stream[10:3] ^ stream[7:0] : stream[32:25] ^ stream[31:24]);

        assign failed[sampler] = (wrong != '0) || stuck;

        always_ff @(posedge clk) begin
            if (rst)
                previous <= '0;
            else if (valid)
                previous <= stream[38:8];
        end
    end

    // Failed words, saturating
    always_ff @(posedge clk) begin
        if (rst) begin
            checked <= 1'b0;
            error   <= '0;
            count   <= '0;
        end else begin
            checked <= valid;
            if (valid)
                error <= failed;
            if (clear)
                count <= '0;
            else if (valid && count_enable && failed != '0 && count != 16'hffff)
                count <= count + 1'b1;
        end
    end

endmodule
