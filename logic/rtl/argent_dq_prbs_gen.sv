// =============================================================================
// argent_dq_prbs_gen.sv : PRBS7 and PRBS31 words, 16 bits a cycle
// =============================================================================

// Bit 0 of a word goes out first. PRBS7 follows x^7 + x^6 + 1 and PRBS31
// x^31 + x^28 + 1, so s[n] = s[n-6] ^ s[n-7] or s[n-28] ^ s[n-31]. The last
// 31 bits are held oldest first, so PRBS31 needs no feedback inside a word
// and PRBS7 closes it in three slices of at most six bits. PRBS7 runs on the
// seven newest bits, so SEED must have one of its bits 30 to 24 set.

module argent_dq_prbs_gen #(
    parameter logic [30:0] SEED = 31'h4000_0001
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        enable,
    input  logic        prbs31,
    output logic [15:0] word
);

    logic [30:0] past;
    logic [15:0] long_word;
    logic [15:0] short_word;
    logic [15:0] next_word;

    assign long_word          = past[18:3] ^ past[15:0];
    assign short_word[5:0]    = past[30:25] ^ past[29:24];
    assign short_word[11:6]   = short_word[5:0] ^ {short_word[4:0], past[30]};
    assign short_word[15:12]  = short_word[9:6] ^ short_word[8:5];
    assign next_word          = prbs31 ? long_word : short_word;

    always_ff @(posedge clk) begin
        if (rst) begin
            past <= SEED;
            word <= '0;
        end else if (enable) begin
            past <= {next_word, past[30:16]};
            word <= next_word;
        end
    end

endmodule
