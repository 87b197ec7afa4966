// =============================================================================
// argent_dq_tx.sv : write gearbox, 16 bits at 500 MHz to 4 at 2 GHz
// =============================================================================

// The three clocks come from one source with rising edges aligned. Each
// faster stage loads when the toggle of the stage before it has changed, so
// a word is taken one fast cycle after it was launched and the stages need no
// common reset release.

module argent_dq_tx (
    input  logic         clk_core,
    input  logic         clk_mid,
    input  logic         clk_fast,
    input  logic         rst_core,
    input  logic         rst_mid,
    input  logic         rst_fast,
    input  logic [127:0] word,
    output logic [31:0]  dq_tx
);

    // Core stage
    logic [127:0] core_word;
    logic         core_toggle;

    always_ff @(posedge clk_core) begin
        if (rst_core) begin
            core_word   <= '0;
            core_toggle <= 1'b0;
        end else begin
            core_word   <= word;
            core_toggle <= ~core_toggle;
        end
    end

    // 16:8 at 1 GHz
    logic [63:0] mid_upper;
    logic [63:0] mid_word;
    logic        mid_seen;
    logic        mid_toggle;

    // Halves and quarters of every lane
    logic [63:0] core_lower_half, core_upper_half;
    logic [31:0] mid_lower_half, mid_upper_half;

    for (genvar b = 0; b < 8; b++) begin : lanes
        assign core_lower_half[b*8 +: 8] = core_word[b*16 +: 8];
        assign core_upper_half[b*8 +: 8] = core_word[b*16 + 8 +: 8];
        assign mid_lower_half[b*4 +: 4]  = mid_word[b*8 +: 4];
        assign mid_upper_half[b*4 +: 4]  = mid_word[b*8 + 4 +: 4];
    end

    always_ff @(posedge clk_mid) begin
        if (rst_mid) begin
            mid_upper  <= '0;
            mid_word   <= '0;
            mid_seen   <= 1'b0;
            mid_toggle <= 1'b0;
        end else begin
            mid_seen   <= core_toggle;
            mid_toggle <= ~mid_toggle;
            if (core_toggle != mid_seen) begin
                mid_word  <= core_lower_half;
                mid_upper <= core_upper_half;
            end else begin
                mid_word <= mid_upper;
            end
        end
    end

    // 8:4 at 2 GHz
    logic [31:0] fast_upper;
    logic        fast_seen;

    always_ff @(posedge clk_fast) begin
        if (rst_fast) begin
            fast_upper <= '0;
            dq_tx      <= '0;
            fast_seen  <= 1'b0;
        end else begin
            fast_seen <= mid_toggle;
            if (mid_toggle != fast_seen) begin
                dq_tx      <= mid_lower_half;
                fast_upper <= mid_upper_half;
            end else begin
                dq_tx <= fast_upper;
            end
        end
    end

endmodule
