// =============================================================================
// argent_dq_train.sv : calibration and read training sequencer
// =============================================================================

module argent_dq_train (
    input  logic         clk,
    input  logic         rst,

    // Control and limits
    input  logic         start,
    input  logic [3:0]   steps,
    input  logic [1:0]   polarity,
    input  logic [15:0]  timeout,
    input  logic [15:0]  marker_limit,
    input  logic [3:0]   settle_words,
    input  logic [3:0]   check_words,
    input  logic [7:0]   zq_settle,
    input  logic [5:0]   vref_low,
    input  logic [5:0]   vref_high,

    // Decisions
    input  logic         zq_decision,
    input  logic         dqs_decision,
    input  logic         rx_valid,
    input  logic [127:0] rx_word,
    input  logic         check_valid,
    input  logic [15:0]  check_error,
    input  logic [7:0]   found,
    input  logic [31:0]  found_lag,

    // Register writes
    input  logic         load_zq,
    input  logic         load_trim_low,
    input  logic         load_trim_high,
    input  logic         load_read,
    input  logic         load_lag,
    input  logic [2:0]   load_sampler,
    input  logic [31:0]  load_data,
    input  logic [7:0]   clear_error,
    input  logic [28:0]  clear_trim_error,

    // Codes
    output logic [6:0]   pu,
    output logic [5:0]   pd,
    output logic [5:0]   zq_trim,
    output logic [53:0]  trim,
    output logic [79:0]  sampler_trim,
    output logic [5:0]   vref,
    output logic [6:0]   delay,
    output logic         inv,
    output logic [6:0]   duty,
    output logic [31:0]  lag,

    // Mode and status
    output logic         cal,
    output logic         zq_sel,
    output logic         zq_chop,
    output logic         rd_req,
    output logic [1:0]   rd_pattern,
    output logic         search,
    output logic         training,
    output logic         busy,
    output logic         done,
    output logic [7:0]   error,
    output logic [28:0]  trim_error,
    output logic [7:0]   eye_width,
    output logic [3:0]   state_code
);

    // -------------------------------------------------------------------------
    // Error flags
    // -------------------------------------------------------------------------

    localparam int ZQ_TRIM_END   = 0;
    localparam int ZQ_PU_ENDS    = 1;
    localparam int ZQ_PD_ENDS    = 2;
    localparam int RX_TRIM_END   = 3;
    localparam int READ_TIMEOUT  = 4;
    localparam int NO_EYE        = 5;
    localparam int NO_MARKER     = 6;
    localparam int DUTY_EDGE     = 7;

    localparam int RISING_RUN    = 26;
    localparam int EARLY_EDGE    = 27;
    localparam int LATE_EDGE     = 28;

    localparam logic [1:0] PATTERN_PRBS31 = 2'd0;
    localparam logic [1:0] PATTERN_MARKER = 2'd1;
    localparam int         BURST_GAP      = 64;

    // -------------------------------------------------------------------------
    // States
    // -------------------------------------------------------------------------

    typedef enum logic [3:0] {
        IDLE,
        ZQ_START, ZQ_SETTLE, ZQ_NEXT,
        TRIM_START, TRIM_SETTLE, TRIM_NEXT,
        EYE_START, EYE_SETTLE, EYE_CHECK, EYE_EVAL, EYE_END,
        GAP,
        MARK_START, MARK_SEARCH,
        FINISH
    } state_t;

    state_t      state;
    logic [2:0]  zq_phase;
    logic [1:0]  trim_phase;
    logic [15:0] count;
    logic [15:0] waiting;
    logic [3:0]  words;

    assign state_code = state;
    assign busy       = state != IDLE;

    // -------------------------------------------------------------------------
    // Searches
    // -------------------------------------------------------------------------

    logic        zq_trim_start, pu_start, pd_start, rx_start, dqs_start;
    logic        zq_trim_sample, pu_sample, pd_sample, rx_sample;
    logic [5:0]  zq_trim_code, pd_code;
    logic [6:0]  pu_code, zq_first;
    logic        zq_trim_busy, pu_busy, pd_busy;
    logic        zq_trim_fail, pu_fail, pd_fail;
    logic [53:0] rx_code;
    logic [8:0]  rx_busy, rx_fail, rx_decision;
    logic [47:0] rise_code, comparator_mean;
    logic [15:0] sampler_decision, sampler_flags;
    logic [79:0] sampler_next;
    logic        sampler_pass, falling_trim;

    argent_dq_search #(.WIDTH(6), .SIGNED(1'b1)) zq_trim_search (
        .clk (clk), .rst (rst), .start (zq_trim_start), .sample (zq_trim_sample),
        .decision (zq_decision), .invert (1'b0),
        .code (zq_trim_code), .busy (zq_trim_busy), .error (zq_trim_fail)
    );

    // The ZQ node rises with the pull-up code, so its decision is inverted.
    // zq_chop swaps the comparator's inputs and inverts the decision again.
    argent_dq_search #(.WIDTH(7), .SIGNED(1'b0)) pu_search (
        .clk (clk), .rst (rst), .start (pu_start), .sample (pu_sample),
        .decision (zq_decision), .invert (!zq_chop),
        .code (pu_code), .busy (pu_busy), .error (pu_fail)
    );

    argent_dq_search #(.WIDTH(6), .SIGNED(1'b0)) pd_search (
        .clk (clk), .rst (rst), .start (pd_start), .sample (pd_sample),
        .decision (zq_decision), .invert (zq_chop),
        .code (pd_code), .busy (pd_busy), .error (pd_fail)
    );

    // Majority of each sampler's slots in cal, where every slot reads the
    // same level. The rising sampler fills the even bits of a lane's word.
    for (genvar b = 0; b < 8; b++) begin : majority
        logic [7:0] rise_bits, fall_bits;
        for (genvar i = 0; i < 8; i++) begin : slots
            assign rise_bits[i] = rx_word[b*16 + 2*i];
            assign fall_bits[i] = rx_word[b*16 + 2*i + 1];
        end
        assign sampler_decision[2*b]     = $countones(rise_bits) >= 4;
        assign sampler_decision[2*b + 1] = $countones(fall_bits) >= 4;
        assign rx_decision[b]            = sampler_decision[2*b + trim_phase[0]];
    end

    assign rx_decision[8] = dqs_decision;

    // Comparators on the rising flip, then on the falling flip, then the
    // rising and the falling samplers, all on the same searches
    logic [8:0] rx_starts;

    assign rx_starts = {dqs_start, {8{rx_start}}};

    for (genvar k = 0; k < 9; k++) begin : rx_searches
        argent_dq_search #(.WIDTH(6), .SIGNED(1'b1)) rx_search (
            .clk (clk), .rst (rst), .start (rx_starts[k]), .sample (rx_sample),
            .decision (rx_decision[k]), .invert (1'b0),
            .code (rx_code[k*6 +: 6]), .busy (rx_busy[k]), .error (rx_fail[k])
        );
    end

    // Mean of both flips, rounded down: floor((a + b) / 2)
    for (genvar b = 0; b < 8; b++) begin : means
        logic [6:0] sum;
        assign sum                      = {rise_code[b*6 + 5], rise_code[b*6 +: 6]}
                                        + {rx_code[b*6 + 5], rx_code[b*6 +: 6]};
        assign comparator_mean[b*6 +: 6] = sum[6:1];
    end

    // A sampler code spans two search codes, so a sampler pass settles on an
    // even code, twice the sampler's, and its end codes are the sampler's.
    assign sampler_pass = trim_phase[1];
    assign falling_trim = trim_phase == 2'd3;

    for (genvar b = 0; b < 8; b++) begin : samplers
        assign sampler_next[b*10 +: 10] = falling_trim ? {rx_code[b*6 + 1 +: 5], sampler_trim[b*10 +: 5]}
                                                       : {sampler_trim[b*10 + 5 +: 5], rx_code[b*6 + 1 +: 5]};
        assign sampler_flags[2*b]       = trim_error[10 + 2*b] || (!falling_trim && rx_fail[b]);
        assign sampler_flags[2*b + 1]   = falling_trim && rx_fail[b];
    end

    // ZQ codes of the two chop states, rounded down
    logic [7:0] pu_sum;
    logic [6:0] pd_sum;

    assign pu_sum = {1'b0, zq_first} + {1'b0, pu_code};
    assign pd_sum = {1'b0, zq_first[5:0]} + {1'b0, pd_code};

    // -------------------------------------------------------------------------
    // Eye search
    // -------------------------------------------------------------------------

    // Loops on the read burst: the eye search over Vref, polarity and delay,
    // the rising samplers' run about its centre at duty code 0, and the
    // falling samplers' duty edges at the first and the last code of that
    // run. The run may not reach code 0 or 127, where the scan would cut it.
    typedef enum logic [1:0] {EYE, RISING, EARLY, LATE} loop_t;

    loop_t       loop;
    logic [5:0]  eye_vref;
    logic [6:0]  eye_delay;
    logic        eye_inv;
    logic [15:0] failing;
    logic        point_pass;
    logic        rising_pass;
    logic        falling_pass;
    logic [5:0]  best_vref;
    logic [6:0]  best_delay;
    logic        best_inv;
    logic        last_inv;
    logic        last_point;
    logic        edge_loop;
    logic        window_clear, window_evaluate, window_improved, window_around;
    logic [7:0]  window_width;
    logic [6:0]  window_centre, around_first, around_last, around_centre;
    logic        run_cut;
    logic        duty_start, duty_sample, duty_busy, duty_fail;
    logic [6:0]  duty_code;

    // Rising samplers in the low byte of failing, falling ones in the high byte
    assign rising_pass  = failing[7:0] == 8'd0;
    assign falling_pass = failing[15:8] == 8'd0;
    assign point_pass   = rising_pass && falling_pass;
    assign last_inv     = (polarity != 2'd0) || eye_inv;
    assign last_point   = (eye_delay == 7'd127) && last_inv && (eye_vref >= vref_high);
    assign edge_loop    = loop == EARLY || loop == LATE;
    assign run_cut      = around_first == 7'd0 || around_last == 7'd127;

    assign window_clear    = state == EYE_START || (state == EYE_END && loop == EYE);
    assign window_evaluate = state == EYE_EVAL && !edge_loop;
    assign duty_start      = state == EYE_END
                             && (loop == RISING ? window_around && !run_cut
                                                : loop == EARLY && !duty_busy && !duty_fail);
    assign duty_sample     = state == EYE_EVAL && edge_loop;

    argent_dq_window window (
        .clk (clk), .rst (rst), .clear (window_clear), .evaluate (window_evaluate),
        .pass (loop == RISING ? rising_pass : point_pass), .code (eye_delay),
        .target (best_delay), .improved (window_improved), .width (window_width),
        .centre (window_centre), .around (window_around), .around_first (around_first),
        .around_last (around_last), .around_centre (around_centre)
    );

    argent_dq_duty duty_search (
        .clk (clk), .rst (rst), .start (duty_start), .late (loop == EARLY), .sample (duty_sample),
        .pass (falling_pass), .code (duty_code), .busy (duty_busy), .error (duty_fail)
    );

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    function automatic state_t step_after(input int finished);
        if (finished < 1 && steps[1]) return TRIM_START;
        if (finished < 2 && steps[2]) return EYE_START;
        if (finished < 3 && steps[3]) return MARK_START;
        return FINISH;
    endfunction

    // ZQ phases: comparator trim, pull-up plain and chopped, pull-down plain
    // and chopped. Trim phases: comparators on the rising samplers, on the
    // falling samplers, then the samplers themselves.
    logic zq_due, trim_due;

    assign zq_due   = state == ZQ_SETTLE && count == {8'd0, zq_settle};
    assign trim_due = state == TRIM_SETTLE && rx_valid && words == settle_words;

    always_comb begin
        zq_trim_start  = state == ZQ_START && zq_phase == 3'd0;
        pu_start       = state == ZQ_START && (zq_phase == 3'd1 || zq_phase == 3'd2);
        pd_start       = state == ZQ_START && (zq_phase == 3'd3 || zq_phase == 3'd4);
        zq_trim_sample = zq_due && zq_phase == 3'd0;
        pu_sample      = zq_due && (zq_phase == 3'd1 || zq_phase == 3'd2);
        pd_sample      = zq_due && (zq_phase == 3'd3 || zq_phase == 3'd4);
        rx_start       = state == TRIM_START;
        dqs_start      = state == TRIM_START && trim_phase == 2'd0;
        rx_sample      = trim_due;
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            state         <= IDLE;
            zq_phase      <= '0;
            trim_phase    <= '0;
            zq_first      <= '0;
            rise_code     <= '0;
            count         <= '0;
            waiting       <= '0;
            words         <= '0;
            pu            <= '0;
            pd            <= '0;
            zq_trim       <= '0;
            trim          <= '0;
            sampler_trim  <= '0;
            vref          <= '0;
            delay         <= '0;
            inv           <= 1'b0;
            duty          <= '0;
            lag           <= '0;
            cal           <= 1'b0;
            zq_sel        <= 1'b0;
            zq_chop       <= 1'b0;
            rd_req        <= 1'b0;
            rd_pattern    <= PATTERN_PRBS31;
            search        <= 1'b0;
            training      <= 1'b0;
            done          <= 1'b0;
            error         <= '0;
            trim_error    <= '0;
            eye_width     <= '0;
            eye_vref      <= '0;
            eye_delay     <= '0;
            eye_inv       <= 1'b0;
            failing       <= '0;
            loop          <= EYE;
            best_vref     <= '0;
            best_delay    <= '0;
            best_inv      <= 1'b0;
        end else begin
            error      <= error & ~clear_error;
            trim_error <= trim_error & ~clear_trim_error;

            case (state)

                // Idle: codes may be written from the bus
                IDLE: begin
                    if (load_zq) begin
                        pu      <= load_data[6:0];
                        pd      <= load_data[13:8];
                        zq_trim <= load_data[21:16];
                    end
                    if (load_trim_low)
                        trim[29:0] <= load_data[29:0];
                    if (load_trim_high)
                        trim[53:30] <= load_data[23:0];
                    if (load_sampler[0])
                        sampler_trim[29:0] <= load_data[29:0];
                    if (load_sampler[1])
                        sampler_trim[59:30] <= load_data[29:0];
                    if (load_sampler[2])
                        sampler_trim[79:60] <= load_data[19:0];
                    if (load_read) begin
                        vref  <= load_data[5:0];
                        delay <= load_data[14:8];
                        inv   <= load_data[16];
                        duty  <= load_data[30:24];
                    end
                    if (load_lag)
                        lag <= load_data;
                    if (start) begin
                        done       <= 1'b0;
                        error      <= '0;
                        trim_error <= '0;
                        zq_phase   <= '0;
                        trim_phase <= '0;
                        if (steps[0])
                            state <= ZQ_START;
                        else
                            state <= step_after(0);
                    end
                end

                // ZQ: comparator trim at VDDQ/4, pull-up, then pull-down
                ZQ_START: begin
                    cal     <= zq_phase == 3'd0;
                    zq_sel  <= zq_phase == 3'd3 || zq_phase == 3'd4;
                    zq_chop <= zq_phase == 3'd2 || zq_phase == 3'd4;
                    count   <= '0;
                    state   <= ZQ_SETTLE;
                end

                ZQ_SETTLE: begin
                    case (zq_phase)
                        3'd0:       zq_trim <= zq_trim_code;
                        3'd1, 3'd2: pu      <= pu_code;
                        default:    pd      <= pd_code;
                    endcase
                    count <= count + 1'b1;
                    if (count == {8'd0, zq_settle})
                        state <= ZQ_NEXT;
                end

                ZQ_NEXT: begin
                    count <= '0;
                    case (zq_phase)
                        3'd0: begin
                            zq_trim <= zq_trim_code;
                            if (zq_trim_busy)
                                state <= ZQ_SETTLE;
                            else if (zq_trim_fail) begin
                                error[ZQ_TRIM_END]  <= 1'b1;
                                trim_error[9]       <= 1'b1;
                                state               <= FINISH;
                            end else begin
                                zq_phase <= 3'd1;
                                state    <= ZQ_START;
                            end
                        end
                        3'd1, 3'd2: begin
                            pu <= pu_code;
                            if (pu_busy)
                                state <= ZQ_SETTLE;
                            else if (pu_fail) begin
                                pu                <= '0;
                                error[ZQ_PU_ENDS] <= 1'b1;
                                state             <= FINISH;
                            end else begin
                                if (zq_phase == 3'd2)
                                    pu <= pu_sum[7:1];
                                zq_first <= pu_code;
                                zq_phase <= zq_phase + 1'b1;
                                state    <= ZQ_START;
                            end
                        end
                        default: begin
                            pd <= pd_code;
                            if (pd_busy)
                                state <= ZQ_SETTLE;
                            else if (pd_fail) begin
                                pd                <= '0;
                                error[ZQ_PD_ENDS] <= 1'b1;
                                state             <= FINISH;
                            end else if (zq_phase == 3'd3) begin
                                zq_first <= {1'b0, pd_code};
                                zq_phase <= 3'd4;
                                state    <= ZQ_START;
                            end else begin
                                pd      <= pd_sum[6:1];
                                zq_sel  <= 1'b0;
                                zq_chop <= 1'b0;
                                state   <= step_after(0);
                            end
                        end
                    endcase
                end

                // Receiver trims, read through the samplers on ck_cal
                TRIM_START: begin
                    cal     <= 1'b1;
                    words   <= '0;
                    waiting <= '0;
                    if (trim_phase == 2'd0)
                        sampler_trim <= '0;
                    state   <= TRIM_SETTLE;
                end

                TRIM_SETTLE: begin
                    if (sampler_pass)
                        sampler_trim <= sampler_next;
                    else
                        trim <= rx_code;
                    waiting <= rx_valid ? 16'd0 : waiting + 1'b1;
                    if (rx_valid) begin
                        words <= words + 1'b1;
                        if (words == settle_words)
                            state <= TRIM_NEXT;
                    end
                    if (waiting == timeout) begin
                        error[READ_TIMEOUT] <= 1'b1;
                        state               <= FINISH;
                    end
                end

                TRIM_NEXT: begin
                    words <= '0;
                    if (sampler_pass) begin
                        sampler_trim <= sampler_next;
                        if (rx_busy != 9'd0)
                            state <= TRIM_SETTLE;
                        else begin
                            trim_error[25:10] <= sampler_flags;
                            if (!falling_trim) begin
                                trim_phase <= 2'd3;
                                state      <= TRIM_START;
                            end else if (sampler_flags != 16'd0) begin
                                error[RX_TRIM_END] <= 1'b1;
                                state              <= FINISH;
                            end else begin
                                cal   <= 1'b0;
                                state <= step_after(1);
                            end
                        end
                    end else begin
                        trim <= rx_code;
                        if (rx_busy != 9'd0)
                            state <= TRIM_SETTLE;
                        else if (rx_fail != 9'd0) begin
                            trim_error[8:0]    <= rx_fail;
                            error[RX_TRIM_END] <= 1'b1;
                            state              <= FINISH;
                        end else begin
                            if (trim_phase == 2'd0)
                                rise_code <= rx_code[47:0];
                            else
                                trim[47:0] <= comparator_mean;
                            trim_phase <= trim_phase + 1'b1;
                            state      <= TRIM_START;
                        end
                    end
                end

                // Read eye over Vref, strobe polarity and delay, on PRBS31
                EYE_START: begin
                    cal        <= 1'b0;
                    training   <= 1'b1;
                    rd_req     <= 1'b1;
                    rd_pattern <= PATTERN_PRBS31;
                    eye_vref   <= vref_low;
                    eye_inv    <= polarity == 2'd2;
                    eye_delay  <= '0;
                    eye_width  <= '0;
                    vref       <= vref_low;
                    inv        <= polarity == 2'd2;
                    delay      <= '0;
                    duty       <= '0;
                    loop       <= EYE;
                    words      <= '0;
                    waiting    <= '0;
                    failing    <= '0;
                    state      <= EYE_SETTLE;
                end

                EYE_SETTLE: begin
                    waiting <= check_valid ? 16'd0 : waiting + 1'b1;
                    if (check_valid) begin
                        words <= words + 1'b1;
                        if (words + 1'b1 == settle_words) begin
                            words <= '0;
                            state <= EYE_CHECK;
                        end
                    end
                    if (waiting == timeout) begin
                        error[READ_TIMEOUT] <= 1'b1;
                        state               <= FINISH;
                    end
                end

                EYE_CHECK: begin
                    waiting <= check_valid ? 16'd0 : waiting + 1'b1;
                    if (check_valid) begin
                        failing <= failing | check_error;
                        words   <= words + 1'b1;
                        if (words + 1'b1 == check_words)
                            state <= EYE_EVAL;
                    end
                    if (waiting == timeout) begin
                        error[READ_TIMEOUT] <= 1'b1;
                        state               <= FINISH;
                    end
                end

                EYE_EVAL: begin
                    failing <= '0;
                    words   <= '0;
                    case (loop)
                        EYE: begin
                            if (window_improved) begin
                                best_vref <= eye_vref;
                                best_inv  <= eye_inv;
                            end
                            if (last_point) begin
                                state <= EYE_END;
                            end else begin
                                if (eye_delay != 7'd127) begin
                                    eye_delay <= eye_delay + 1'b1;
                                    delay     <= eye_delay + 1'b1;
                                end else begin
                                    eye_delay <= '0;
                                    delay     <= '0;
                                    if (!last_inv) begin
                                        eye_inv <= 1'b1;
                                        inv     <= 1'b1;
                                    end else begin
                                        eye_inv  <= polarity == 2'd2;
                                        inv      <= polarity == 2'd2;
                                        eye_vref <= eye_vref + 1'b1;
                                        vref     <= eye_vref + 1'b1;
                                    end
                                end
                                state <= EYE_SETTLE;
                            end
                        end
                        EARLY, LATE:
                            state <= EYE_END;
                        // The scan stops once the run about the centre has ended
                        default:
                            if (eye_delay == 7'd127 || window_around) begin
                                state <= EYE_END;
                            end else begin
                                eye_delay <= eye_delay + 1'b1;
                                delay     <= eye_delay + 1'b1;
                                state     <= EYE_SETTLE;
                            end
                    endcase
                end

                // A failed duty loop leaves duty code 0 and the rising run's centre
                EYE_END: begin
                    eye_delay <= '0;
                    case (loop)
                        EYE:
                            if (window_width == 8'd0) begin
                                error[NO_EYE] <= 1'b1;
                                state         <= FINISH;
                            end else begin
                                eye_width  <= window_width;
                                best_delay <= window_centre;
                                vref       <= best_vref;
                                inv        <= best_inv;
                                delay      <= '0;
                                loop       <= RISING;
                                state      <= EYE_SETTLE;
                            end
                        RISING:
                            if (!window_around || run_cut) begin
                                delay                  <= window_around ? around_centre : best_delay;
                                error[DUTY_EDGE]       <= 1'b1;
                                trim_error[RISING_RUN] <= 1'b1;
                                state                  <= FINISH;
                            end else begin
                                delay <= around_first;
                                loop  <= EARLY;
                                state <= EYE_SETTLE;
                            end
                        default: begin
                            duty <= duty_code;
                            if (duty_busy) begin
                                state <= EYE_SETTLE;
                            end else if (duty_fail) begin
                                delay            <= around_centre;
                                error[DUTY_EDGE] <= 1'b1;
                                if (loop == EARLY)
                                    trim_error[EARLY_EDGE] <= 1'b1;
                                else
                                    trim_error[LATE_EDGE] <= 1'b1;
                                state <= FINISH;
                            end else if (loop == EARLY) begin
                                delay <= around_last;
                                loop  <= LATE;
                                state <= EYE_SETTLE;
                            end else begin
                                delay    <= around_centre;
                                rd_req   <= 1'b0;
                                training <= 1'b0;
                                count    <= '0;
                                if (steps[3])
                                    state <= GAP;
                                else
                                    state <= FINISH;
                            end
                        end
                    endcase
                end

                // Bursts are kept apart so the DRAM side ends its postamble
                GAP: begin
                    count <= count + 1'b1;
                    if (count == BURST_GAP[15:0])
                        state <= MARK_START;
                end

                // Word boundary from the marker word
                MARK_START: begin
                    cal        <= 1'b0;
                    rd_req     <= 1'b1;
                    rd_pattern <= PATTERN_MARKER;
                    words      <= '0;
                    count      <= '0;
                    waiting    <= '0;
                    state      <= MARK_SEARCH;
                end

                MARK_SEARCH: begin
                    search  <= 1'b1;
                    waiting <= rx_valid ? 16'd0 : waiting + 1'b1;
                    if (rx_valid)
                        count <= count + 1'b1;
                    if (search && found == 8'hff) begin
                        lag    <= found_lag;
                        search <= 1'b0;
                        state  <= FINISH;
                    end else if (count == marker_limit) begin
                        error[NO_MARKER] <= 1'b1;
                        search           <= 1'b0;
                        state            <= FINISH;
                    end
                    if (waiting == timeout) begin
                        error[READ_TIMEOUT] <= 1'b1;
                        search              <= 1'b0;
                        state               <= FINISH;
                    end
                end

                FINISH: begin
                    cal      <= 1'b0;
                    zq_sel   <= 1'b0;
                    zq_chop  <= 1'b0;
                    rd_req   <= 1'b0;
                    search   <= 1'b0;
                    training <= 1'b0;
                    done     <= 1'b1;
                    state    <= IDLE;
                end

                default: state <= IDLE;

            endcase
        end
    end

endmodule
