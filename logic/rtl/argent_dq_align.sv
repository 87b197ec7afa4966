// =============================================================================
// argent_dq_align.sv : word boundary from the marker word
// =============================================================================

// The marker follows idle zeros and its first bit is 1, so the earliest
// match in time is its true place. Windows are searched in arrival order and
// the lowest shift of a window is the earliest. The previous word is cleared
// on every restart, so the first window of a burst holds no older data.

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

    always_ff @(posedge clk) begin
        if (rst) begin
            previous      <= '0;
            aligned       <= '0;
            aligned_valid <= 1'b0;
            found         <= '0;
            found_lag     <= '0;
        end else begin
            aligned_valid <= valid;
            if (!search)
                found <= '0;
            if (restart)
                previous <= '0;
            else if (valid) begin
                previous <= word;
                for (int b = 0; b < 8; b++) begin
                    aligned[b*16 +: 16] <= 16'({word[b*16 +: 16], previous[b*16 +: 16]} >> lag[b*4 +: 4]);
                    if (search && !found[b])
                        for (int s = 15; s >= 0; s--)
                            if (16'({word[b*16 +: 16], previous[b*16 +: 16]} >> s) == MARKER) begin
                                found[b]            <= 1'b1;
                                found_lag[b*4 +: 4] <= s[3:0];
                            end
                end
            end
        end
    end

endmodule
