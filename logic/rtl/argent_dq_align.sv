// =============================================================================
// argent_dq_align.sv : word boundary from the marker word
// =============================================================================

// The marker follows at least 64 idle zeros and its first bit is 1, so the
// first 1 after the idle bits marks its place. The search takes the lowest 1
// of a word as the candidate shift and compares the next window at that
// shift, through the same shifter that aligns the data. A failed compare
// takes the next word's lowest 1, and the idle bits ahead of the marker clear
// any earlier stray candidate. The previous word is cleared on every restart,
// so the first window of a burst holds no older data.

module argent_dq_align #(
    parameter logic [15:0] MARKER = 16'hb5c3
) (
    input  logic         clk,
    input  logic         rst,
    input  logic         restart,
    input  logic         valid,
    input  logic [127:0] word,
    input  logic [31:0]  lag,
    input  logic         search,
    output logic [127:0] aligned,
    output logic         aligned_valid,
    output logic [7:0]   found,
    output logic [31:0]  found_lag
);

    logic [127:0] previous;
    logic [127:0] window;
    logic [31:0]  candidate;
    logic [7:0]   armed;
    logic [31:0]  lowest_one;

    for (genvar b = 0; b < 8; b++) begin : lanes
        logic [3:0] shift;

        assign shift                = search ? candidate[b*4 +: 4] : lag[b*4 +: 4];
        assign window[b*16 +: 16]   = 16'({word[b*16 +: 16], previous[b*16 +: 16]} >> shift);

        always_comb begin
            lowest_one[b*4 +: 4] = '0;
            for (int i = 15; i >= 0; i--)
                if (word[b*16 + i])
                    lowest_one[b*4 +: 4] = 4'(i);
        end
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            previous      <= '0;
            aligned       <= '0;
            aligned_valid <= 1'b0;
            found         <= '0;
            found_lag     <= '0;
            candidate     <= '0;
            armed         <= '0;
        end else begin
            aligned_valid <= valid;
            if (!search) begin
                found <= '0;
                armed <= '0;
            end
            if (restart) begin
                previous <= '0;
                armed    <= '0;
            end else if (valid) begin
                previous <= word;
                aligned  <= window;
                for (int b = 0; b < 8; b++)
                    if (search && !found[b]) begin
                        if (armed[b] && window[b*16 +: 16] == MARKER) begin
                            found[b]            <= 1'b1;
                            found_lag[b*4 +: 4] <= candidate[b*4 +: 4];
                        end else begin
                            armed[b]            <= word[b*16 +: 16] != '0;
                            candidate[b*4 +: 4] <= lowest_one[b*4 +: 4];
                        end
                    end
            end
        end
    end

endmodule
