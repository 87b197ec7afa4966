// =============================================================================
// argent_dq_prbs_check.sv : self-synchronising PRBS7 and PRBS31 checker
// =============================================================================

// Each bit is checked against the two earlier bits of the same stream, so the
// checker needs no seed and is blind to the word boundary. One flipped bit
// shows as up to three errors.

module argent_dq_prbs_check (
    input  logic        clk,
    input  logic        rst,
    input  logic        valid,
    input  logic        prbs31,
    input  logic        count_enable,
    input  logic        clear,
    input  logic [15:0] word,
    output logic        checked,
    output logic        error,
    output logic [15:0] count
);

    // Previous two words, bit 0 the oldest
    logic [31:0] previous;
    logic [47:0] stream;
    logic [15:0] wrong;
    logic        stuck;
    logic [4:0]  added;
    logic [5:0]  low_sum;
    logic [10:0] high_next;

    // A stuck stream satisfies both recurrences, but neither pattern holds a
    // run of 48 equal bits, so such a run counts as a failed word.
    assign stream = {word, previous};
    assign stuck  = (stream == '0) || (stream == '1);
    assign wrong  = word ^ (prbs31 ? stream[19:4] ^ stream[16:1] : stream[41:26] ^ stream[40:25]);

    // The upper eleven bits are incremented ahead of the popcount and only
    // selected by its carry, because a 16-bit carry chain behind the popcount
    // misses 500 MHz at the slow corner.
    assign added     = stuck ? 5'd16 : 5'($countones(wrong));
    assign low_sum   = {1'b0, count[4:0]} + {1'b0, added};
    assign high_next = low_sum[5] ? count[15:5] + 11'd1 : count[15:5];

    always_ff @(posedge clk) begin
        if (rst) begin
            previous <= '0;
            checked  <= 1'b0;
            error    <= 1'b0;
            count    <= '0;
        end else begin
            checked <= valid;
            if (valid) begin
                previous <= stream[47:16];
                error    <= (wrong != '0) || stuck;
            end
            if (clear)
                count <= '0;
            else if (valid && count_enable && (wrong != '0 || stuck))
                count <= (count > 16'hffff - 16'd16) ? 16'hffff : {high_next, low_sum[4:0]};
        end
    end

endmodule
