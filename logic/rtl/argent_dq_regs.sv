// =============================================================================
// argent_dq_regs.sv : register block on a synchronous bus
// =============================================================================

module argent_dq_regs (
    input  logic         clk,
    input  logic         rst,

    // Bus
    input  logic [4:0]   address,
    input  logic         write,
    input  logic [31:0]  write_data,
    output logic [31:0]  read_data,

    // Control and limits
    output logic         start,
    output logic [3:0]   steps,
    output logic [1:0]   polarity,
    output logic [1:0]   read_pattern,
    output logic         check_prbs31,
    output logic [1:0]   write_select,
    output logic         clear_counts,
    output logic [15:0]  timeout,
    output logic [15:0]  marker_limit,
    output logic [7:0]   gate_delay,
    output logic [3:0]   settle_words,
    output logic [3:0]   check_words,
    output logic [7:0]   zq_settle,
    output logic [5:0]   vref_low,
    output logic [5:0]   vref_high,

    // Code writes and flag clears
    output logic         load_zq,
    output logic         load_trim_low,
    output logic         load_trim_high,
    output logic         load_read,
    output logic         load_lag,
    output logic [2:0]   load_sampler,
    output logic [7:0]   clear_error,
    output logic [28:0]  clear_trim_error,

    // Status and codes
    input  logic         busy,
    input  logic         done,
    input  logic [3:0]   state_code,
    input  logic [7:0]   error,
    input  logic [28:0]  trim_error,
    input  logic [6:0]   pu,
    input  logic [5:0]   pd,
    input  logic [5:0]   zq_trim,
    input  logic [53:0]  trim,
    input  logic [79:0]  sampler_trim,
    input  logic [5:0]   vref,
    input  logic [6:0]   delay,
    input  logic         inv,
    input  logic [6:0]   duty,
    input  logic [31:0]  lag,
    input  logic [7:0]   eye_width,
    input  logic [127:0] counts
);

    // -------------------------------------------------------------------------
    // Map
    // -------------------------------------------------------------------------

    localparam logic [4:0] CONTROL    = 5'd0;
    localparam logic [4:0] STATUS     = 5'd1;
    localparam logic [4:0] ERROR      = 5'd2;
    localparam logic [4:0] TRIM_ERROR = 5'd3;
    localparam logic [4:0] ZQ         = 5'd4;
    localparam logic [4:0] TRIM_LOW   = 5'd5;
    localparam logic [4:0] TRIM_HIGH  = 5'd6;
    localparam logic [4:0] READ       = 5'd7;
    localparam logic [4:0] LAG        = 5'd8;
    localparam logic [4:0] LIMITS     = 5'd9;
    localparam logic [4:0] TIMING     = 5'd10;
    localparam logic [4:0] VREF_RANGE = 5'd11;
    localparam logic [4:0] EYE        = 5'd12;
    localparam logic [4:0] COUNT_0    = 5'd13;
    localparam logic [4:0] SAMPLER_0  = 5'd17;
    localparam logic [4:0] SAMPLER_1  = 5'd18;
    localparam logic [4:0] SAMPLER_2  = 5'd19;

    // Vref codes that training searches from reset, 0.14 to 0.22 V over the
    // supply range. A mismatched rx_comp can hold several mV of hysteresis
    // at 0.13 V when cold, and its tail leaves saturation above 0.22 V.
    localparam logic [5:0] VREF_WINDOW_LOW  = 6'd14;
    localparam logic [5:0] VREF_WINDOW_HIGH = 6'd42;

    logic pass;

    assign pass = done && error == '0 && trim_error == '0;

    // -------------------------------------------------------------------------
    // Writes
    // -------------------------------------------------------------------------

    // Ten settle words cover the FIFO's four entries, the word being
    // gathered with its capture register, the checker's own stage and its
    // four words of history, so a checked word never holds a bit from before
    // a code change.
    always_ff @(posedge clk) begin
        if (rst) begin
            start        <= 1'b0;
            clear_counts <= 1'b0;
            steps        <= 4'hf;
            polarity     <= 2'd0;
            read_pattern <= 2'd1;
            check_prbs31 <= 1'b0;
            write_select <= 2'd0;
            timeout      <= 16'd1024;
            marker_limit <= 16'd256;
            gate_delay   <= 8'd12;
            settle_words <= 4'd10;
            check_words  <= 4'd2;
            zq_settle    <= 8'd64;
            vref_low     <= VREF_WINDOW_LOW;
            vref_high    <= VREF_WINDOW_HIGH;
        end else begin
            start        <= write && address == CONTROL && write_data[0];
            clear_counts <= write && address == CONTROL && write_data[12];
            if (write) begin
                case (address)
                    CONTROL: begin
                        steps        <= write_data[4:1];
                        polarity     <= write_data[6:5];
                        read_pattern <= write_data[8:7];
                        check_prbs31 <= write_data[9];
                        write_select <= write_data[11:10];
                    end
                    LIMITS: begin
                        timeout      <= write_data[15:0];
                        marker_limit <= write_data[31:16];
                    end
                    TIMING: begin
                        gate_delay   <= write_data[7:0];
                        settle_words <= write_data[11:8];
                        check_words  <= write_data[15:12];
                        zq_settle    <= write_data[23:16];
                    end
                    VREF_RANGE: begin
                        vref_low     <= write_data[5:0];
                        vref_high    <= write_data[13:8];
                    end
                    default: ;
                endcase
            end
        end
    end

    assign load_zq          = write && address == ZQ;
    assign load_trim_low    = write && address == TRIM_LOW;
    assign load_trim_high   = write && address == TRIM_HIGH;
    assign load_read        = write && address == READ;
    assign load_lag         = write && address == LAG;
    assign load_sampler     = {write && address == SAMPLER_2, write && address == SAMPLER_1,
                               write && address == SAMPLER_0};
    assign clear_error      = (write && address == ERROR) ? write_data[7:0] : 8'd0;
    assign clear_trim_error = (write && address == TRIM_ERROR) ? write_data[28:0] : 29'd0;

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------

    always_ff @(posedge clk) begin
        if (rst) begin
            read_data <= '0;
        end else begin
            case (address)
                CONTROL:    read_data <= {19'd0, 1'b0, write_select, check_prbs31, read_pattern,
                                          polarity, steps, 1'b0};
                STATUS:     read_data <= {24'd0, state_code, 1'b0, pass, done, busy};
                ERROR:      read_data <= {24'd0, error};
                TRIM_ERROR: read_data <= {3'd0, trim_error};
                ZQ:         read_data <= {10'd0, zq_trim, 2'd0, pd, 1'b0, pu};
                TRIM_LOW:   read_data <= {2'd0, trim[29:0]};
                TRIM_HIGH:  read_data <= {8'd0, trim[53:30]};
                READ:       read_data <= {1'b0, duty, 7'd0, inv, 1'b0, delay, 2'd0, vref};
                LAG:        read_data <= lag;
                LIMITS:     read_data <= {marker_limit, timeout};
                TIMING:     read_data <= {8'd0, zq_settle, check_words, settle_words, gate_delay};
                VREF_RANGE: read_data <= {18'd0, vref_high, 2'd0, vref_low};
                EYE:        read_data <= {24'd0, eye_width};
                5'd13, 5'd14, 5'd15, 5'd16:
                            read_data <= counts[(address - COUNT_0) * 32 +: 32];
                SAMPLER_0:  read_data <= {2'd0, sampler_trim[29:0]};
                SAMPLER_1:  read_data <= {2'd0, sampler_trim[59:30]};
                SAMPLER_2:  read_data <= {12'd0, sampler_trim[79:60]};
                default:    read_data <= '0;
            endcase
        end
    end

endmodule
