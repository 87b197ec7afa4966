// =============================================================================
// argent_dq_rx_fifo.sv : read words from rclk to the core clock
// =============================================================================

// restart holds the rclk side in reset without a clock. It is released only
// while div2 is still held, so the first rclk edge always comes after the
// release, and the write slot and both pointers start from their reset state.

module argent_dq_rx_fifo (
    input  logic         rclk,
    input  logic         clk_core,
    input  logic         rst_core,
    input  logic         restart,
    input  logic [31:0]  dq_rx,
    output logic [127:0] word,
    output logic         valid
);

    logic         rclk_rst;
    logic         core_rst;
    logic [31:0]  captured;
    logic [15:0]  write_slot;
    logic [31:0]  memory [16];
    logic [2:0]   write_pointer;
    logic [2:0]   write_gray;
    logic [2:0]   write_gray_core;
    logic [2:0]   read_pointer;
    logic [2:0]   read_gray;
    logic [127:0] raw;
    logic         last_quarter;

    assign rclk_rst = rst_core | restart;
    assign core_rst = rst_core | restart;

    // dq_rx lands in one capture register, so its input hold fixes load 32
    // flops and not every entry. Each captured word goes to its own entry
    // one rclk cycle later, four entries to a core word. The slot is a
    // one-hot ring, empty until the first word is captured, so every write
    // enable comes straight from a flop, because decoding a counter into
    // the enables misses 2 GHz at the slow corner.
    assign last_quarter = write_slot[3] | write_slot[7] | write_slot[11] | write_slot[15];

    always_ff @(posedge rclk or posedge rclk_rst) begin
        if (rclk_rst) begin
            write_slot    <= '0;
            write_pointer <= '0;
            write_gray    <= '0;
        end else begin
            write_slot <= {write_slot[14:0], write_slot[15] || write_slot == '0};
            if (last_quarter) begin
                write_pointer <= write_pointer + 1'b1;
                write_gray    <= (write_pointer + 1'b1) ^ ((write_pointer + 1'b1) >> 1);
            end
        end
    end

    always_ff @(posedge rclk) begin
        captured <= dq_rx;
        for (int slot = 0; slot < 16; slot++)
            if (write_slot[slot])
                memory[slot] <= captured;
    end

    // Core side
    argent_dq_sync #(.WIDTH(3)) write_sync (
        .clk (clk_core),
        .rst (core_rst),
        .d   (write_gray),
        .q   (write_gray_core)
    );

    assign read_gray = read_pointer ^ (read_pointer >> 1);

    always_ff @(posedge clk_core) begin
        if (core_rst) begin
            read_pointer <= '0;
            valid        <= 1'b0;
            raw          <= '0;
        end else if (write_gray_core != read_gray) begin
            read_pointer <= read_pointer + 1'b1;
            valid        <= 1'b1;
            raw          <= {memory[{read_pointer[1:0], 2'd3}], memory[{read_pointer[1:0], 2'd2}],
                             memory[{read_pointer[1:0], 2'd1}], memory[{read_pointer[1:0], 2'd0}]};
        end else begin
            valid <= 1'b0;
        end
    end

    // Lane b of rclk word k lands in bits 4k to 4k+3 of lane b's core word
    for (genvar b = 0; b < 8; b++) begin : lanes
        for (genvar k = 0; k < 4; k++) begin : quarters
            assign word[b*16 + k*4 +: 4] = raw[k*32 + b*4 +: 4];
        end
    end

endmodule
