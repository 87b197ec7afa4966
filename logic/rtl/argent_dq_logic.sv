// =============================================================================
// argent_dq_logic.sv : DQ slice logic for eight bits and one strobe
// =============================================================================

module argent_dq_logic (
    // Clocks of one source: 500 MHz core, 1 GHz and 2 GHz
    input  logic         clk_core,
    input  logic         clk_mid,
    input  logic         clk_fast,
    input  logic         rst_n,

    // Register bus
    input  logic [4:0]   reg_address,
    input  logic         reg_write,
    input  logic [31:0]  reg_write_data,
    output logic [31:0]  reg_read_data,

    // Core words, bit b of DQ lane k at k*16 + b, bit 0 first on the wire
    input  logic [127:0] wdata,
    input  logic         wr_burst,
    input  logic         rd_burst,
    output logic [127:0] rdata,
    output logic         rvalid,

    // Write serialiser and driver
    output logic [31:0]  dq_tx,
    output logic         oe,
    output logic         odt,
    output logic [6:0]   pu,
    output logic [5:0]   pd,

    // Receivers, strobe path and ZQ
    output logic         cal,
    output logic [53:0]  trim,
    output logic [79:0]  sampler_trim,
    output logic [5:0]   zq_trim,
    output logic [5:0]   vref,
    output logic [6:0]   delay,
    output logic         inv,
    output logic [6:0]   duty,
    output logic         gate,
    output logic         div_rst,
    output logic         zq_clk,
    output logic         zq_sel,
    output logic         zq_chop,
    input  logic         rclk,
    input  logic [31:0]  dq_rx,
    input  logic         zq_q,
    input  logic         dqs_stat,

    // Read request to the DRAM side
    output logic         rd_req,
    output logic [1:0]   rd_pattern,

    // Sequencer status
    output logic         busy,
    output logic         done
);

    // -------------------------------------------------------------------------
    // Resets
    // -------------------------------------------------------------------------

    logic rst_core, rst_mid, rst_fast;

    argent_dq_reset core_reset (.clk (clk_core), .rst_n (rst_n), .rst (rst_core));
    argent_dq_reset mid_reset  (.clk (clk_mid),  .rst_n (rst_n), .rst (rst_mid));
    argent_dq_reset fast_reset (.clk (clk_fast), .rst_n (rst_n), .rst (rst_fast));

    // -------------------------------------------------------------------------
    // Registers and sequencer
    // -------------------------------------------------------------------------

    logic         start, check_prbs31, clear_counts;
    logic [3:0]   steps, settle_words, check_words, state_code;
    logic [1:0]   polarity, read_pattern, write_select;
    logic [15:0]  timeout, marker_limit;
    logic [7:0]   gate_delay, zq_settle, error, eye_width, clear_error;
    logic [5:0]   vref_low, vref_high;
    logic         load_zq, load_trim_low, load_trim_high, load_read, load_lag;
    logic [2:0]   load_sampler;
    logic [28:0]  trim_error, clear_trim_error;
    logic [31:0]  lag, found_lag;
    logic [127:0] counts;
    logic         zq_decision, dqs_decision;
    logic         fifo_valid, checked, search, training;
    logic [127:0] fifo_word;
    logic [15:0]  check_error;
    logic [7:0]   found;
    logic         train_rd_req;
    logic [1:0]   train_pattern;

    argent_dq_regs regs (
        .clk (clk_core), .rst (rst_core),
        .address (reg_address), .write (reg_write), .write_data (reg_write_data),
        .read_data (reg_read_data),
        .start (start), .steps (steps), .polarity (polarity), .read_pattern (read_pattern),
        .check_prbs31 (check_prbs31), .write_select (write_select), .clear_counts (clear_counts),
        .timeout (timeout), .marker_limit (marker_limit), .gate_delay (gate_delay),
        .settle_words (settle_words), .check_words (check_words), .zq_settle (zq_settle),
        .vref_low (vref_low), .vref_high (vref_high),
        .load_zq (load_zq), .load_trim_low (load_trim_low), .load_trim_high (load_trim_high),
        .load_read (load_read), .load_lag (load_lag), .load_sampler (load_sampler),
        .clear_error (clear_error), .clear_trim_error (clear_trim_error),
        .busy (busy), .done (done), .state_code (state_code), .error (error),
        .trim_error (trim_error), .pu (pu), .pd (pd), .zq_trim (zq_trim), .trim (trim),
        .sampler_trim (sampler_trim), .vref (vref), .delay (delay), .inv (inv), .duty (duty),
        .lag (lag), .eye_width (eye_width), .counts (counts)
    );

    argent_dq_train train (
        .clk (clk_core), .rst (rst_core),
        .start (start), .steps (steps), .polarity (polarity), .timeout (timeout),
        .marker_limit (marker_limit), .settle_words (settle_words), .check_words (check_words),
        .zq_settle (zq_settle), .vref_low (vref_low), .vref_high (vref_high),
        .zq_decision (zq_decision), .dqs_decision (dqs_decision),
        .rx_valid (fifo_valid), .rx_word (fifo_word),
        .check_valid (checked), .check_error (check_error),
        .found (found), .found_lag (found_lag),
        .load_zq (load_zq), .load_trim_low (load_trim_low), .load_trim_high (load_trim_high),
        .load_read (load_read), .load_lag (load_lag), .load_sampler (load_sampler),
        .load_data (reg_write_data), .clear_error (clear_error),
        .clear_trim_error (clear_trim_error),
        .pu (pu), .pd (pd), .zq_trim (zq_trim), .trim (trim), .sampler_trim (sampler_trim),
        .vref (vref), .delay (delay), .inv (inv), .duty (duty), .lag (lag), .cal (cal), .zq_sel (zq_sel),
        .zq_chop (zq_chop), .rd_req (train_rd_req),
        .rd_pattern (train_pattern), .search (search), .training (training),
        .busy (busy), .done (done), .error (error), .trim_error (trim_error),
        .eye_width (eye_width), .state_code (state_code)
    );

    argent_dq_sync #(.WIDTH(2)) decision_sync (
        .clk (clk_core), .rst (rst_core),
        .d   ({zq_q, dqs_stat}),
        .q   ({zq_decision, dqs_decision})
    );

    // -------------------------------------------------------------------------
    // ZQ sampler clock, core / 8
    // -------------------------------------------------------------------------

    logic [2:0] zq_count;

    always_ff @(posedge clk_core) begin
        if (rst_core) begin
            zq_count <= '0;
            zq_clk   <= 1'b0;
        end else begin
            zq_count <= zq_count + 1'b1;
            zq_clk   <= zq_count[2];
        end
    end

    // -------------------------------------------------------------------------
    // Read burst, strobe gate and div2 restart
    // -------------------------------------------------------------------------

    // The gate opens gate_delay cycles after the request, inside the driven
    // static preamble, and shuts as soon as the request falls, ahead of the
    // postamble. div2 and the FIFO stay in reset while the gate is shut,
    // so the first gated edge always finds them in their reset state.
    logic       want_read;
    logic [7:0] gate_count;
    logic       gate_next;

    assign want_read = busy ? train_rd_req : rd_burst;
    assign gate_next = want_read && (gate || gate_count == gate_delay);

    always_ff @(posedge clk_core) begin
        if (rst_core) begin
            rd_req     <= 1'b0;
            rd_pattern <= 2'd0;
            gate_count <= '0;
            gate       <= 1'b0;
            div_rst    <= 1'b1;
            oe         <= 1'b0;
            odt        <= 1'b0;
        end else begin
            rd_req     <= want_read;
            rd_pattern <= busy ? train_pattern : read_pattern;
            gate_count <= (want_read && !gate) ? gate_count + 1'b1 : 8'd0;
            gate       <= gate_next;
            div_rst    <= !(gate_next || cal);
            oe         <= wr_burst && !busy;
            odt        <= want_read && !(wr_burst && !busy);
        end
    end

    // -------------------------------------------------------------------------
    // Write path
    // -------------------------------------------------------------------------

    logic [127:0] tx_word;
    logic [127:0] prbs_word;

    for (genvar b = 0; b < 8; b++) begin : generators
        argent_dq_prbs_gen #(.SEED(31'h2545_f491 ^ (31'(b) << 3) ^ 31'(b + 1))) generator (
            .clk (clk_core), .rst (rst_core), .enable (write_select != 2'd0), .prbs31 (write_select[1]),
            .word (prbs_word[b*16 +: 16])
        );
    end

    assign tx_word = (write_select == 2'd0) ? wdata : prbs_word;

    argent_dq_tx tx (
        .clk_core (clk_core), .clk_mid (clk_mid), .clk_fast (clk_fast),
        .rst_core (rst_core), .rst_mid (rst_mid), .rst_fast (rst_fast),
        .word (tx_word), .dq_tx (dq_tx)
    );

    // -------------------------------------------------------------------------
    // Read path
    // -------------------------------------------------------------------------

    logic [2:0] restart_words;
    logic       count_enable;
    logic [7:0] checked_bits;

    argent_dq_rx_fifo fifo (
        .rclk (rclk), .clk_core (clk_core), .rst_core (rst_core), .restart (div_rst),
        .dq_rx (dq_rx), .word (fifo_word), .valid (fifo_valid)
    );

    // Error counts start six words into a burst, so that neither a checked
    // word nor its four words of history hold a preamble bit
    always_ff @(posedge clk_core) begin
        if (rst_core || div_rst)
            restart_words <= '0;
        else if (fifo_valid && restart_words != 3'd6)
            restart_words <= restart_words + 1'b1;
    end

    assign count_enable = restart_words == 3'd6 && !training;

    for (genvar b = 0; b < 8; b++) begin : checkers
        argent_dq_prbs_check check (
            .clk (clk_core), .rst (rst_core), .valid (fifo_valid),
            .prbs31 (training || check_prbs31), .count_enable (count_enable),
            .clear (clear_counts), .word (fifo_word[b*16 +: 16]),
            .checked (checked_bits[b]), .error ({check_error[8 + b], check_error[b]}),
            .count (counts[b*16 +: 16])
        );
    end

    assign checked = checked_bits[0];

    argent_dq_align align (
        .clk (clk_core), .rst (rst_core), .restart (div_rst), .valid (fifo_valid), .word (fifo_word),
        .lag (lag), .search (search), .aligned (rdata), .aligned_valid (rvalid),
        .found (found), .found_lag (found_lag)
    );

endmodule
