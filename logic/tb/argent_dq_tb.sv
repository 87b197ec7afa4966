// =============================================================================
// argent_dq_tb.sv : self-checking testbench around the model tables
// =============================================================================

`timescale 1ps / 1ps

module argent_dq_tb;

    // -------------------------------------------------------------------------
    // Bench constants
    // -------------------------------------------------------------------------

    localparam int READ_LATENCY_TICKS = 160;   // 20 ns from rd_req to the preamble
    localparam int STATIC_TICKS       = 32;    // driven-low preamble, 4 ns
    localparam int TOGGLE_PREAMBLE    = 4;
    localparam int POSTAMBLE          = 4;
    localparam int IDLE_BITS          = 64;
    localparam int GATE_DELAY         = 11;
    localparam int ORDINARY_WORDS     = 32;
    localparam int RING               = 1024;
    localparam logic [15:0] MARKER    = 16'hb5c3;

    localparam int ZQ_PU_ENDS   = 1;
    localparam int RX_TRIM_END  = 3;
    localparam int READ_TIMEOUT = 4;
    localparam int DUTY_EDGE    = 7;
    localparam int RISING_RUN   = 26;

    // -------------------------------------------------------------------------
    // Model tables
    // -------------------------------------------------------------------------

    integer meta          [0:3];
    integer vref_uv       [0:63];
    integer zq_pu_node    [0:383];
    integer zq_pd_node    [0:8191];
    integer trim_shift    [0:63];
    integer sampler_shift [0:63];
    integer sample_time   [0:511];
    integer eye_window    [0:2895];
    integer duty_shift    [0:255];

    string folder;
    string scenario;

    integer buffer [0:8191];

    task automatic load(input string name, input int count, output int ok);
        integer handle, status, value;
        ok = 1;
        handle = $fopen({folder, "/", name}, "r");
        if (handle == 0) begin
            $display("table error: cannot open %s/%s", folder, name);
            ok = 0;
            return;
        end
        for (int i = 0; i < count; i++) begin
            status = $fscanf(handle, "%d", value);
            if (status != 1) begin
                $display("table error: %s holds %0d values, %0d expected", name, i, count);
                ok = 0;
                break;
            end
            buffer[i] = value;
        end
        if (ok) begin
            status = $fscanf(handle, "%d", value);
            if (status == 1) begin
                $display("table error: %s holds more than %0d values", name, count);
                ok = 0;
            end
        end
        $fclose(handle);
    endtask

    // The ZQ loop reads meta, both ZQ node tables and the trim table alone
    task automatic load_zq_tables(output int ok);
        int good;
        ok = 1;
        load("meta.mem", 4, good);
        ok &= good;
        foreach (meta[i]) meta[i] = buffer[i];
        load("zq_pu_node_uv.mem", 384, good);
        ok &= good;
        foreach (zq_pu_node[i]) zq_pu_node[i] = buffer[i];
        load("zq_pd_node_uv.mem", 8192, good);
        ok &= good;
        foreach (zq_pd_node[i]) zq_pd_node[i] = buffer[i];
        load("trim_shift_uv.mem", 64, good);
        ok &= good;
        foreach (trim_shift[i]) trim_shift[i] = buffer[i];
    endtask

    task automatic load_tables(output int ok);
        int good;
        load_zq_tables(ok);
        load("vref_uv.mem", 64, good);
        ok &= good;
        foreach (vref_uv[i]) vref_uv[i] = buffer[i];
        load("sampler_shift_uv.mem", 64, good);
        ok &= good;
        foreach (sampler_shift[i]) sampler_shift[i] = buffer[i];
        load("sample_time_fs.mem", 512, good);
        ok &= good;
        foreach (sample_time[i]) sample_time[i] = buffer[i];
        load("eye_window_fs.mem", 2896, good);
        ok &= good;
        foreach (eye_window[i]) eye_window[i] = buffer[i];
        load("duty_shift_fs.mem", 256, good);
        ok &= good;
        foreach (duty_shift[i]) duty_shift[i] = buffer[i];
        if (ok && (duty_shift[64] != 0 || duty_shift[192] != 0)) begin
            $display("table error: duty shift at code 0 is %0d and %0d fs, not 0",
                     duty_shift[64], duty_shift[192]);
            ok = 0;
        end
        if (ok && meta[1] <= 0) begin
            $display("table error: unit interval %0d fs", meta[1]);
            ok = 0;
        end
    endtask

    // -------------------------------------------------------------------------
    // Clocks from one source
    // -------------------------------------------------------------------------

    logic       clk_core = 1'b0, clk_mid = 1'b0, clk_fast = 1'b0;
    logic [2:0] phase = 3'b111;

    always #250 begin
        phase    = phase + 1'b1;
        clk_fast = ~phase[0];
        clk_mid  = ~phase[1];
        clk_core = ~phase[2];
    end

    // -------------------------------------------------------------------------
    // Device
    // -------------------------------------------------------------------------

    logic         rst_n = 1'b0;
    logic [4:0]   reg_address = '0;
    logic         reg_write = 1'b0;
    logic [31:0]  reg_write_data = '0;
    logic [31:0]  reg_read_data;
    logic [127:0] wdata = '0;
    logic         wr_burst = 1'b0;
    logic         rd_burst = 1'b0;
    logic [127:0] rdata;
    logic         rvalid;
    logic [31:0]  dq_tx;
    logic         oe, odt, cal, inv, gate, div_rst, zq_clk, zq_sel, zq_chop, rd_req, busy, done;
    logic [6:0]   pu, delay, duty;
    logic [5:0]   pd, zq_trim, vref;
    logic [53:0]  trim;
    logic [79:0]  sampler_trim;
    logic [1:0]   rd_pattern;
    logic         rclk = 1'b0;
    wire  [31:0]  dq_rx;
    logic         zq_q = 1'b0;
    logic         dqs_stat = 1'b0;

    argent_dq_logic dut (.*);

    // -------------------------------------------------------------------------
    // Scenario settings
    // -------------------------------------------------------------------------

    integer raw_uv [0:9];          // DQ0..DQ7, DQS, ZQ; positive raises the threshold
    integer sampler_raw_uv [0:15]; // 2b rising, 2b + 1 falling, referred to the comparator input
    integer zq_left_uv   = 0;      // ZQ comparator offset that its trim in cal does not see
    integer falling_skew_fs = 0;   // duty error, added to the falling sampler's instant
    int     rzq          = 0;      // 0: 240 ohm, 1: open, 2: shorted
    bit     no_strobe    = 1'b0;
    bit     div2_start   = 1'b0;
    int     flip_rate    = 0;      // extra flips, one in flip_rate slots
    integer seed_flip    = 11;
    integer seed_data    = 23;
    integer seed_spurious = 37;
    integer seed_offset  = 41;

    // pu values driven after the ZQ trim, as a set of {0, 127, other}
    logic [2:0] pu_codes_seen = '0;

    always @(posedge clk_core)
        if (rst_n && busy && !cal)
            pu_codes_seen |= (pu == 0) ? 3'b001 : (pu == 127) ? 3'b010 : 3'b100;

    int failures = 0;
    int checks   = 0;

    task automatic check(input string name, input bit ok, input string reason);
        checks++;
        if (ok)
            $display("check %s ok", name);
        else begin
            failures++;
            $display("check %s MISS %s", name, reason);
        end
    endtask

    // -------------------------------------------------------------------------
    // Comparator model
    // -------------------------------------------------------------------------

    function int trim_pattern(input int k);
        if (k == 9)
            return zq_trim;
        return (trim >> (6 * k)) & 6'h3f;
    endfunction

    function integer residual_at(input int k, input int pattern);
        return raw_uv[k] + trim_shift[pattern & 63];
    endfunction

    function integer residual(input int k);
        return residual_at(k, trim_pattern(k));
    endfunction

    // With both inputs at vcal, outp is high when the threshold lies below zero
    function bit cal_decision(input int k);
        return residual(k) < 0;
    endfunction

    // Samplers: index 2b rising and 2b + 1 falling of DQ bit b
    function int sampler_pattern(input int s);
        return (sampler_trim >> (5 * s)) & 5'h1f;
    endfunction

    function integer sampler_residual_at(input int s, input int pattern, input int own_pattern);
        return raw_uv[s / 2] + trim_shift[pattern & 63] + sampler_raw_uv[s]
               + sampler_shift[(s % 2) * 32 + (own_pattern & 31)];
    endfunction

    function integer sampler_residual(input int s);
        return sampler_residual_at(s, trim_pattern(s / 2), sampler_pattern(s));
    endfunction

    // zq_chop high puts ref_quarter on inp and the ZQ node on inn
    function bit zq_decision_now();
        integer node, offset;
        if (cal)
            return cal_decision(9);
        node   = zq_sel ? zq_pd_node[pu * 64 + pd] : zq_pu_node[rzq * 128 + pu];
        offset = residual(9) + zq_left_uv;
        return zq_chop ? meta[3] - node > offset : node - meta[3] > offset;
    endfunction

    always @(posedge zq_clk)
        zq_q <= zq_decision_now();

    // -------------------------------------------------------------------------
    // Read timing model
    // -------------------------------------------------------------------------

    function longint floor_div(input longint a, input longint b);
        longint q;
        q = a / b;
        if ((a % b != 0) && ((a < 0) != (b < 0)))
            q = q - 1;
        return q;
    endfunction

    // Decision instant of a sampler, duty_code signed
    function longint instant(input int sampler, input int inv_code, input int delay_code,
                             input int duty_code);
        return sample_time[inv_code * 256 + sampler * 128 + delay_code]
               + duty_shift[sampler * 128 + duty_code + 64] + (sampler == 1 ? falling_skew_fs : 0);
    endfunction

    // Pass and lag of one bit and sampler at a setting, as {pass, lag}
    function logic [32:0] timing(input int bit_index, input int sampler,
                                           input int vref_code, input int inv_code,
                                           input int delay_code, input int duty_code = 0);
        integer level, lo, hi, lag;
        longint t, offset;
        real    pad;
        pad   = (vref_uv[vref_code] + sampler_residual(2 * bit_index + sampler) - 100000) / 1000.0;
        level = $rtoi(pad + 0.5 + 1000.0) - 1000;
        if (level < 0 || level > 180)
            return '0;
        lo = eye_window[(bit_index * 181 + level) * 2];
        hi = eye_window[(bit_index * 181 + level) * 2 + 1];
        if (lo > hi)
            return '0;
        t      = instant(sampler, inv_code, delay_code, duty_code);
        offset = t - lo;
        lag    = floor_div(offset, meta[1]);
        return {offset - longint'(lag) * meta[1] <= hi - lo, lag};
    endfunction

    // Lanes that share a lag are read together. A group holds one lag and a
    // mask over the four slots of a demux word, slot-major (slot i in byte i).
    logic [7:0]  cache_fail [0:1];
    logic [31:0] cache_fail_slots;
    integer      cache_lag  [0:7][0:1];
    integer      cache_most;
    integer      group_lag  [0:15];
    logic [31:0] group_mask [0:15];
    int          groups;
    bit          cache_dirty = 1'b1;

    always @(vref or delay or inv or duty or trim or sampler_trim)
        cache_dirty = 1'b1;

    task refresh_cache();
        logic [32:0] result;
        int          found;
        cache_dirty = 1'b0;
        cache_most  = 0;
        groups     = 0;
        for (int s = 0; s < 2; s++) begin
            cache_fail[s] = '0;
            for (int b = 0; b < 8; b++) begin
                result           = timing(b, s, vref, inv, delay, signed_of(duty, 7));
                cache_fail[s][b] = !result[32];
                cache_lag[b][s]  = result[31:0];
                if (cache_lag[b][s] > cache_most)
                    cache_most = cache_lag[b][s];
                found = -1;
                for (int g = 0; g < groups; g++)
                    if (group_lag[g] == cache_lag[b][s])
                        found = g;
                if (found < 0) begin
                    found             = groups;
                    group_lag[found]  = cache_lag[b][s];
                    group_mask[found] = '0;
                    groups++;
                end
                group_mask[found][b + 8 * s]      = 1'b1;
                group_mask[found][b + 8 * s + 16] = 1'b1;
            end
        end
        cache_fail_slots = {cache_fail[1], cache_fail[0], cache_fail[1], cache_fail[0]};
    endtask

    // Common pass of all eight bits at one setting
    function bit common_pass(input int vref_code, input int inv_code, input int delay_code,
                             input int duty_code = 0);
        logic [32:0] rise, fall;
        for (int b = 0; b < 8; b++) begin
            rise = timing(b, 0, vref_code, inv_code, delay_code, duty_code);
            fall = timing(b, 1, vref_code, inv_code, delay_code, duty_code);
            if (!rise[32] || !fall[32] || rise[31:0] != fall[31:0])
                return 1'b0;
        end
        return 1'b1;
    endfunction

    // -------------------------------------------------------------------------
    // DRAM side: patterns
    // -------------------------------------------------------------------------

    // All eight lanes sit side by side, one byte a bit time, so the
    // recurrences run on whole bytes. Data bit d is kept at position d + LEAD,
    // so the preamble and early lags read the zeros ahead of it.
    localparam int LEAD = 256;

    logic [7:0] sent [0:RING-1];
    logic [7:0] ordinary_bits [0:65535];
    int         generated;
    int         pattern_now;

    task start_pattern(input int pattern);
        pattern_now = pattern;
        generated   = 0;
    endtask

    task generate_to(input int position);
        logic [7:0] value;
        int         d;
        while (generated <= position) begin
            d = generated - LEAD;
            if (d < 0)
                value = '0;
            else if (pattern_now == 0)
                value = (d < 31) ? 8'(d * 149 + 61) | {7'd0, d == 0}
                                 : sent[(generated - 28) % RING] ^ sent[(generated - 31) % RING];
            else if (pattern_now == 2)
                value = (d < 7) ? 8'(d * 89 + 7) | {7'd0, d == 0}
                                : sent[(generated - 6) % RING] ^ sent[(generated - 7) % RING];
            else if (d < IDLE_BITS)
                value = '0;
            else if (d < IDLE_BITS + 16)
                value = {8{MARKER[d - IDLE_BITS]}};
            else begin
                value = $random(seed_data);
                if (d - IDLE_BITS - 16 < 65536)
                    ordinary_bits[d - IDLE_BITS - 16] = value;
            end
            sent[generated % RING] = value;
            generated++;
        end
    endtask

    function logic [15:0] ordinary_word(input int b, input int w);
        logic [15:0] word;
        for (int i = 0; i < 16; i++)
            word[i] = ordinary_bits[w * 16 + i][b];
        return word;
    endfunction

    // -------------------------------------------------------------------------
    // DRAM side: strobe, gate, samplers, div2 and demux2
    // -------------------------------------------------------------------------

    typedef enum int {UNDRIVEN, STATIC, TOGGLE} drive_t;

    drive_t     drive = UNDRIVEN;
    int         tick = 0;
    bit         dqs_level = 1'b0;
    int         start_tick = -1;
    int         stop_tick = -1;
    int         drive_count = 0;
    int         edge_index = 0;
    int         post_left = 0;
    int         spurious_left = 0;
    int         next_spurious = 0;
    logic [7:0] slot0 = '0, slot1 = '0, slot2 = '0, slot3 = '0;
    int         data_run = 0;
    int         newest_index = 0;
    bit         div_state = 1'b0;
    bit         rclk_rose = 1'b0;
    bit         steady = 1'b0;
    int         gate_violations = 0;
    int         gate_openings = 0;
    int         bursts = 0;

    // Read requests reach the DRAM after the read latency
    always @(posedge rd_req) begin
        #1;
        start_tick = tick + READ_LATENCY_TICKS;
        stop_tick  = -1;
        start_pattern(rd_pattern);
    end

    always @(negedge rd_req)
        if (rst_n)
            stop_tick = tick + READ_LATENCY_TICKS;

    // The gate may open only inside a driven static preamble, and must be
    // shut before the strobe is released
    always @(posedge gate) begin
        gate_openings++;
        if (drive != STATIC)
            gate_violations++;
    end

    // div2 is held in its known state
    always @(div_rst or div2_start)
        if (div_rst) begin
            div_state = div2_start;
            rclk      = div2_start;
        end

    initial rclk = div2_start;

    // DQS comparator seen through dqs_buf
    always @(cal or trim)
        dqs_stat = cal && (raw_uv[8] + trim_shift[trim[53:48]] < 0);

    // demux2 output word, slot-major, and its lane-major wiring to dq_rx
    logic [31:0] slots = '0;

    for (genvar b = 0; b < 8; b++) begin : demux_lanes
        for (genvar i = 0; i < 4; i++) begin : demux_slots
            assign dq_rx[b*4 + i] = slots[i*8 + b];
        end
    end

    // Bits of one data edge, for the first edges of a burst
    function logic [7:0] edge_bits(input int index, input int sampler);
        logic [7:0] bits;
        for (int b = 0; b < 8; b++)
            bits[b] = sent[(index + cache_lag[b][sampler] + LEAD) % RING][b];
        return bits ^ (cache_fail[sampler] & 8'($random(seed_flip)));
    endfunction

    // Four data edges from n on, the first on the rising sampler, all lanes
    task demux_data(input int n);
        logic [31:0] word, noise, extra;
        int          at;
        word = '0;
        for (int g = 0; g < groups; g++) begin
            at   = n + group_lag[g] + LEAD;
            word = word | ({sent[(at + 3) % RING], sent[(at + 2) % RING],
                            sent[(at + 1) % RING], sent[at % RING]} & group_mask[g]);
        end
        noise = $random(seed_flip);
        word  = word ^ (cache_fail_slots & noise);
        if (flip_rate != 0) begin
            extra = '1;
            for (int k = 1; k < flip_rate; k = k * 2)
                extra = extra & $random(seed_flip);
            word = word ^ extra;
        end
        slots = word;
    endtask

    // A clk rising edge steps div2. rclk rises on every second one and takes
    // the four slots decided before it, q[0] the oldest, from the rising
    // sampler. rclk moves 1 ps late so dq_rx has settled through its wiring.
    task clk_rise();
        if (div_rst)
            return;
        div_state = ~div_state;
        if (div_state) begin
            if (data_run >= 4)
                demux_data(newest_index - 3);
            else
                slots = {slot3, slot2, slot1, slot0};
            rclk_rose = 1'b1;
            rclk <= #1 1'b1;
        end else begin
            rclk <= #1 1'b0;
        end
    endtask

    task push_slot(input logic [7:0] bits);
        slot0 = slot1;
        slot1 = slot2;
        slot2 = slot3;
        slot3 = bits;
    endtask

    // The slot registers follow only the first data edges of a run, which
    // demux_data cannot read yet. The newest three are filled in when an edge
    // of another kind follows a longer run.
    task strobe_edge(input bit driven, input int index);
        bit last;
        dqs_level = ~dqs_level;
        if (!gate || cal)
            return;
        if (dqs_level ^ inv)
            clk_rise();
        if (driven) begin
            if (cache_dirty)
                refresh_cache();
            if (generated <= index + cache_most + LEAD + 8)
                generate_to(index + cache_most + LEAD + 64);
            newest_index = index;
            if (data_run < 4) begin
                data_run++;
                push_slot(edge_bits(index, (dqs_level ^ inv) ? 0 : 1));
            end
        end else begin
            if (data_run >= 4) begin
                last  = ~dqs_level ^ inv;
                slot1 = edge_bits(newest_index - 2, last ? 0 : 1);
                slot2 = edge_bits(newest_index - 1, last ? 1 : 0);
                slot3 = edge_bits(newest_index, last ? 0 : 1);
            end
            data_run = 0;
            push_slot($random(seed_flip));
        end
    endtask

    // On ck_cal the rising sampler decides on a rising edge, the falling one
    // on a falling edge, each through the comparator held at vcal
    task cal_edge(input bit rising);
        logic [7:0] bits;
        if (rising)
            clk_rise();
        for (int b = 0; b < 8; b++)
            bits[b] = sampler_residual(2 * b + (rising ? 0 : 1)) < 0;
        data_run = 0;
        push_slot(bits);
    endtask

    task tick_step();
        tick++;
        case (drive)
            UNDRIVEN: begin
                if (start_tick >= 0 && tick >= start_tick && !no_strobe) begin
                    start_tick  = -1;
                    drive       = STATIC;
                    drive_count = 0;
                    bursts++;
                    if (dqs_level)
                        strobe_edge(1'b0, 0);
                end else if (spurious_left > 0 && tick >= next_spurious) begin
                    spurious_left--;
                    next_spurious = tick + 2 + ($unsigned($random(seed_spurious)) % 7);
                    strobe_edge(1'b0, 0);
                end
            end
            STATIC: begin
                drive_count++;
                if (drive_count == STATIC_TICKS) begin
                    drive      = TOGGLE;
                    edge_index = -TOGGLE_PREAMBLE;
                    post_left  = -1;
                end
            end
            default: begin
                strobe_edge(1'b1, edge_index);
                edge_index++;
                if (post_left < 0 && stop_tick >= 0 && tick >= stop_tick) begin
                    stop_tick = -1;
                    post_left = POSTAMBLE;
                end else if (post_left > 0) begin
                    post_left--;
                    if (post_left == 0) begin
                        drive = UNDRIVEN;
                        if (gate)
                            gate_violations++;
                    end
                end
            end
        endcase

        // ck_cal clocks the samplers in cal, 2 GHz on the same source
        if (cal && (tick & 1) == 0)
            cal_edge((tick & 3) == 0);
    endtask

    // In the middle of a burst nothing but the data changes from one rclk
    // period to the next, so the bench then steps four bit times at once.
    // It enters on an rclk rising edge and schedules each falling edge itself.
    function bit burst_steady();
        return drive == TOGGLE && gate && !cal && !div_rst && data_run >= 4
               && post_left < 0 && stop_tick < 0;
    endfunction

    task steady_step();
        tick       += 4;
        edge_index += 4;
        if (!burst_steady()) begin
            steady = 1'b0;
            return;
        end
        if (cache_dirty)
            refresh_cache();
        if (generated <= edge_index + cache_most + LEAD + 8)
            generate_to(edge_index + cache_most + LEAD + 64);
        demux_data(edge_index - 5);
        newest_index = edge_index - 1;
        rclk <= #1 1'b1;
        rclk <= #251 1'b0;
    endtask

    initial begin
        #37;
        forever begin
            if (steady) begin
                #500;
                steady_step();
            end else begin
                #125;
                rclk_rose = 1'b0;
                tick_step();
                if (rclk_rose && burst_steady()) begin
                    steady = 1'b1;
                    rclk <= #251 1'b0;
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Bus and run helpers
    // -------------------------------------------------------------------------

    task automatic write_register(input int address, input logic [31:0] data);
        @(negedge clk_core);
        reg_address    = address;
        reg_write_data = data;
        reg_write      = 1'b1;
        @(negedge clk_core);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input int address, output logic [31:0] data);
        @(negedge clk_core);
        reg_address = address;
        @(negedge clk_core);
        @(negedge clk_core);
        data = reg_read_data;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk_core);
    endtask

    task automatic reset_device();
        rst_n = 1'b0;
        wait_cycles(8);
        @(negedge clk_core);
        rst_n = 1'b1;
        wait_cycles(8);
    endtask

    int vref_first, vref_last;

    // Read training searches the Vref window that the logic holds from reset
    task automatic configure(input logic [31:0] control);
        logic [31:0] window;
        read_register(11, window);
        vref_first = window[5:0];
        vref_last  = window[13:8];
        if (scenario != "zq")
            $display("reset Vref window: codes %0d to %0d, %0d to %0d uV", vref_first, vref_last,
                     vref_uv[vref_first], vref_uv[vref_last]);
        write_register(9, {16'd256, 16'd1024});
        write_register(10, {8'd0, 8'd64, 4'd2, 4'd10, 8'(GATE_DELAY)});
        write_register(0, control);
    endtask

    task automatic run_sequence(input logic [3:0] steps, input logic [1:0] polarity,
                                output bit finished);
        int cycles;
        write_register(0, {20'd0, 2'd0, 1'b0, 2'd1, polarity, steps, 1'b1});
        wait_cycles(4);
        cycles   = 0;
        finished = 1'b0;
        while (cycles < 400000 && !finished) begin
            @(posedge clk_core);
            cycles++;
            finished = done && !busy;
        end
        $display("sequence steps %b polarity %0d took %0d core cycles", steps, polarity, cycles);
    endtask

    // -------------------------------------------------------------------------
    // Codes
    // -------------------------------------------------------------------------

    logic [31:0] status_word, error_word, trim_error_word, lag_word, eye_word;
    logic [31:0] zq_word, trim_low_word, trim_high_word, read_word;
    logic [31:0] sampler_word;
    logic [95:0] sampler_words;

    task automatic read_codes(input bit print);
        read_register(1, status_word);
        read_register(2, error_word);
        read_register(3, trim_error_word);
        read_register(4, zq_word);
        read_register(5, trim_low_word);
        read_register(6, trim_high_word);
        read_register(7, read_word);
        read_register(8, lag_word);
        read_register(12, eye_word);
        for (int k = 0; k < 3; k++) begin
            read_register(17 + k, sampler_word);
            sampler_words[k*32 +: 32] = sampler_word;
        end
        if (print) begin
            $display("code zq_trim = %0d", zq_word[21:16]);
            $display("code pu = %0d", zq_word[6:0]);
            $display("code pd = %0d", zq_word[13:8]);
            for (int k = 0; k < 9; k++)
                $display("code trim%0d = %0d", k, ({trim_high_word[23:0], trim_low_word[29:0]} >> (6 * k)) & 6'h3f);
            for (int k = 0; k < 16; k++)
                $display("code sampler_trim%0d = %0d", k,
                         ({sampler_words[83:64], sampler_words[61:32], sampler_words[29:0]} >> (5 * k)) & 5'h1f);
            $display("code vref = %0d", read_word[5:0]);
            $display("code delay = %0d", read_word[14:8]);
            $display("code inv = %0d", read_word[16]);
            $display("code duty = %0d", signed_of(read_word[30:24], 7));
            for (int b = 0; b < 8; b++)
                $display("code lag%0d = %0d", b, (lag_word >> (4 * b)) & 4'hf);
            $display("code error = %0d", error_word[7:0]);
            $display("code trim_error = %0d", trim_error_word[28:0]);
            $display("code eye_width = %0d", eye_word[7:0]);
        end
    endtask

    // -------------------------------------------------------------------------
    // Checks against the tables
    // -------------------------------------------------------------------------

    function automatic int signed_of(input int pattern, input int width);
        return pattern >= (1 << (width - 1)) ? pattern - (1 << width) : pattern;
    endfunction

    // Lowest comparator code at which sampler s reads 0 with its own code at 0
    function automatic int comparator_flip(input int s);
        for (int code = -32; code < 32; code++)
            if (sampler_residual_at(s, code & 63, 0) >= 0)
                return code;
        return 32;
    endfunction

    // DQ comparators at the mean of their samplers' flips, the strobe at its flip
    task automatic check_trims(input int first, input int last, input int skip);
        for (int k = first; k <= last; k++) begin
            int pattern, signed_code, below, rise, fall, mean;
            integer at_code, at_below;
            if (k == skip)
                continue;
            pattern     = trim_pattern(k);
            signed_code = signed_of(pattern, 6);
            if (k < 8) begin
                rise = comparator_flip(2 * k);
                fall = comparator_flip(2 * k + 1);
                mean = (rise + fall) >>> 1;
                check($sformatf("trim_%0d_mean", k), signed_code == mean,
                      $sformatf("code %0d, flips at %0d and %0d give %0d (raw %0d uV)",
                                signed_code, rise, fall, mean, raw_uv[k]));
            end else begin
                below    = (signed_code - 1) & 63;
                at_code  = residual_at(k, pattern);
                at_below = residual_at(k, below);
                check($sformatf("trim_%0d_brackets", k),
                      signed_code > -32 && at_code >= 0 && at_below < 0,
                      $sformatf("code %0d leaves %0d uV, code below leaves %0d uV (raw %0d uV)",
                                signed_code, at_code, at_below, raw_uv[k]));
            end
        end
    endtask

    // Each sampler at its own flip with its comparator code held. The
    // residual must lie in [0, SAMPLER_BOUND_UV), one step of a 1 mV trim.
    localparam int SAMPLER_BOUND_UV = 1000;

    task automatic check_sampler_trims(input int skip_bit);
        for (int s = 0; s < 16; s++) begin
            int own, comparator;
            integer at_code, at_below;
            if (s / 2 == skip_bit)
                continue;
            own        = signed_of(sampler_pattern(s), 5);
            comparator = trim_pattern(s / 2);
            at_code    = sampler_residual_at(s, comparator, own & 31);
            at_below   = sampler_residual_at(s, comparator, (own - 1) & 31);
            check($sformatf("sampler_%0d_brackets", s),
                  own > -16 && at_code >= 0 && at_below < 0 && at_code < SAMPLER_BOUND_UV,
                  $sformatf("code %0d leaves %0d uV, code below leaves %0d uV (raw %0d uV)",
                            own, at_code, at_below, sampler_raw_uv[s]));
        end
    endtask

    // ZQ codes the chopped loop must reach, as the mean of the plain and the
    // chopped search, and the plain search alone for comparison
    function automatic int pullup_flip(input integer offset, input bit chopped);
        for (int code = 0; code < 128; code++)
            if (chopped ? zq_pu_node[rzq * 128 + code] - meta[3] >= -offset
                        : zq_pu_node[rzq * 128 + code] - meta[3] > offset)
                return code;
        return -1;
    endfunction

    function automatic int pulldown_flip(input int pullup_code, input integer offset, input bit chopped);
        for (int code = 0; code < 64; code++)
            if (chopped ? zq_pd_node[pullup_code * 64 + code] - meta[3] < -offset
                        : zq_pd_node[pullup_code * 64 + code] - meta[3] <= offset)
                return code;
        return -1;
    endfunction

    function automatic int chopped_pulldown(input int pullup_code, input integer offset);
        int plain, chopped;
        plain   = pulldown_flip(pullup_code, offset, 1'b0);
        chopped = pulldown_flip(pullup_code, offset, 1'b1);
        return plain < 0 || chopped < 0 ? -1 : (plain + chopped) >> 1;
    endfunction

    task automatic expected_zq(input integer offset, output int expect_pu, output int expect_pd);
        int plain, chopped;
        expect_pu = -1;
        expect_pd = -1;
        plain     = pullup_flip(offset, 1'b0);
        chopped   = pullup_flip(offset, 1'b1);
        if (plain < 0 || chopped < 0)
            return;
        expect_pu = (plain + chopped) >> 1;
        expect_pd = chopped_pulldown(expect_pu, offset);
    endtask

    task automatic check_zq();
        int expect_pu, expect_pd;
        expected_zq(residual(9) + zq_left_uv, expect_pu, expect_pd);
        check("zq_pullup", pu == expect_pu,
              $sformatf("pu %0d, tables give %0d", pu, expect_pu));
        check("zq_pulldown", pd == expect_pd,
              $sformatf("pd %0d, tables give %0d", pd, expect_pd));
    endtask

    // Widest common window from the tables, by the rule the logic follows
    // open_start counts a run from code 0, and open_end a run through code
    // 127 that the next scan's code 0 closes, as the logic would without its
    // guards at the ends of the scan
    task automatic expected_eye(input int polarity, output int best_width, output int best_vref,
                                output int best_inv, output int best_delay,
                                input bit open_start = 1'b0, input bit open_end = 1'b0);
        int run, counts;
        bit pass, previous;
        best_width = 0;
        best_vref  = -1;
        best_delay = -1;
        best_inv   = -1;
        run        = 0;
        counts     = 0;
        previous   = 1'b0;
        for (int v = vref_first; v <= vref_last; v++)
            for (int i = 0; i < 2; i++) begin
                if ((polarity == 1 && i == 1) || (polarity == 2 && i == 0))
                    continue;
                if (!open_end) begin
                    run      = 0;
                    counts   = 0;
                    previous = 1'b0;
                end
                for (int c = 0; c < 128; c++) begin
                    pass = common_pass(v, i, c);
                    if (pass) begin
                        if (c == 0) begin
                            counts = open_start;
                            run    = 1;
                        end else if (!previous) begin
                            counts = 1;
                            run    = 1;
                        end else
                            run++;
                    end else begin
                        if (previous && counts && run > best_width) begin
                            best_width = run;
                            best_vref  = v;
                            best_inv   = i;
                            best_delay = c - run + (run - 1) / 2;
                        end
                        run = 0;
                    end
                    previous = pass;
                end
            end
    endtask

    // One sampler of all eight bits passes, lags aside, as its own checker sees it
    function bit sampler_pass(input int sampler, input int vref_code, input int inv_code,
                              input int delay_code, input int duty_code);
        logic [32:0] result;
        for (int b = 0; b < 8; b++) begin
            result = timing(b, sampler, vref_code, inv_code, delay_code, duty_code);
            if (!result[32])
                return 1'b0;
        end
        return 1'b1;
    endfunction

    // Falling samplers' duty edge at a delay, stepping from duty code 0 as
    // the logic does; towards is +1 for the early edge and -1 for the late
    // one. found is 0 when the step reaches the end of the range with no
    // change.
    task automatic duty_edge(input int vref_code, input int inv_code, input int delay_code,
                             input int towards, output bit found, output int edge_code);
        bit first, following;
        int step, code;
        first     = sampler_pass(1, vref_code, inv_code, delay_code, 0);
        step      = first ? towards : -towards;
        code      = 0;
        found     = 1'b0;
        edge_code = 0;
        while (!found && code != (step > 0 ? 63 : -64)) begin
            following = sampler_pass(1, vref_code, inv_code, delay_code, code + step);
            if (first != following) begin
                found     = 1'b1;
                edge_code = first ? code : code + step;
            end
            code += step;
        end
    endtask

    // Duty loop from the tables. The rising samplers' run about the eye's
    // centre at duty code 0 spans first to last, the falling samplers' duty
    // edges at those two delays give early and late, and the loop settles on
    // their floor means. flags holds the rising run, early and late edge
    // flags of trim_error[28:26].
    task automatic expected_loop(input int vref_code, input int inv_code, input int eye_centre,
                                 output int first, output int last, output int early,
                                 output int late, output int expect_duty, output int expect_delay,
                                 output logic [2:0] flags);
        bit found;
        flags        = '0;
        early        = 0;
        late         = 0;
        expect_duty  = 0;
        expect_delay = eye_centre;
        first        = eye_centre;
        last         = eye_centre;
        if (!sampler_pass(0, vref_code, inv_code, eye_centre, 0)) begin
            flags[0] = 1'b1;
            return;
        end
        while (first > 0 && sampler_pass(0, vref_code, inv_code, first - 1, 0))
            first--;
        while (last < 127 && sampler_pass(0, vref_code, inv_code, last + 1, 0))
            last++;
        expect_delay = (first + last) / 2;
        if (first == 0 || last == 127) begin
            flags[0] = 1'b1;
            return;
        end
        duty_edge(vref_code, inv_code, first, 1, found, early);
        if (!found) begin
            flags[1] = 1'b1;
            return;
        end
        duty_edge(vref_code, inv_code, last, -1, found, late);
        if (!found) begin
            flags[2] = 1'b1;
            return;
        end
        expect_duty = (early + late) >>> 1;
    endtask

    // Margins of one sampler over all eight bits at a setting, in fs; negative
    // when a bit fails
    task automatic sampler_margins(input int sampler, input int vref_code, input int inv_code,
                                   input int delay_code, input int duty_code,
                                   output longint early, output longint late);
        logic [32:0] result;
        integer      level, lo, hi;
        longint      offset;
        real         pad;
        early = 1000000;
        late  = 1000000;
        for (int b = 0; b < 8; b++) begin
            result = timing(b, sampler, vref_code, inv_code, delay_code, duty_code);
            pad    = (vref_uv[vref_code] + sampler_residual(2 * b + sampler) - 100000) / 1000.0;
            level  = $rtoi(pad + 0.5 + 1000.0) - 1000;
            if (!result[32]) begin
                early = -1;
                late  = -1;
                return;
            end
            lo     = eye_window[(b * 181 + level) * 2];
            hi     = eye_window[(b * 181 + level) * 2 + 1];
            offset = instant(sampler, inv_code, delay_code, duty_code) - lo
                     - longint'($signed(result[31:0])) * meta[1];
            if (offset < early)
                early = offset;
            if (hi - lo - offset < late)
                late = hi - lo - offset;
        end
    endtask

    // Offsets of the rising and the falling samplers from their own window
    // centres, in fs, positive when late; a failing sampler gives a billion
    task automatic centre_offsets(input int vref_code, input int inv_code, input int delay_code,
                                  input int duty_code, output longint rise_fs, output longint fall_fs);
        longint rise_early, rise_late, fall_early, fall_late;
        sampler_margins(0, vref_code, inv_code, delay_code, duty_code, rise_early, rise_late);
        sampler_margins(1, vref_code, inv_code, delay_code, duty_code, fall_early, fall_late);
        rise_fs = rise_early < 0 ? 1000000000 : (rise_early - rise_late) / 2;
        fall_fs = fall_early < 0 ? 1000000000 : (fall_early - fall_late) / 2;
    endtask

    // The spacing error is the falling sampler's offset less the rising
    // one's. Each sampler may sit up to one delay step and a half from its
    // own centre after the loop.
    localparam int SPACING_LIMIT_FS = 3000;
    localparam int CENTRE_LIMIT_FS  = 3000;

    function automatic longint magnitude(input longint value);
        return value < 0 ? -value : value;
    endfunction

    // Eye search at duty code 0 from the tables, then the duty loop
    task automatic check_eye(input int polarity, input bit check_spacing = 1'b0);
        int best_width, best_vref, best_delay, best_inv;
        int first, last, early, late, expect_duty, expect_delay;
        logic [2:0] flags;
        longint rise_before, fall_before, rise_after, fall_after, untrimmed, trimmed;
        expected_eye(polarity, best_width, best_vref, best_inv, best_delay);
        $display("tables give eye width %0d codes at vref %0d inv %0d delay %0d",
                 best_width, best_vref, best_inv, best_delay);
        check("eye_width", eye_word[7:0] == best_width,
              $sformatf("logic %0d codes, tables %0d", eye_word[7:0], best_width));
        check("eye_vref", vref == best_vref && inv == best_inv,
              $sformatf("logic vref %0d inv %0d, tables vref %0d inv %0d",
                        vref, inv, best_vref, best_inv));
        expected_loop(best_vref, best_inv, best_delay, first, last, early, late, expect_duty,
                      expect_delay, flags);
        $display("tables give rising run %0d to %0d, falling edges at duty %0d and %0d, duty %0d, delay %0d, flags %b",
                 first, last, early, late, expect_duty, expect_delay, flags);
        check("duty_loop", trim_error_word[28:26] == flags && error_word[DUTY_EDGE] == (flags != 3'd0)
                           && signed_of(duty, 7) == expect_duty && delay == expect_delay,
              $sformatf("logic duty %0d delay %0d flags %0d %b, tables duty %0d delay %0d flags %b",
                        signed_of(duty, 7), delay, error_word[DUTY_EDGE], trim_error_word[28:26],
                        expect_duty, expect_delay, flags));
        centre_offsets(best_vref, best_inv, best_delay, 0, rise_before, fall_before);
        centre_offsets(vref, inv, delay, signed_of(duty, 7), rise_after, fall_after);
        untrimmed = fall_before - rise_before;
        trimmed   = fall_after - rise_after;
        $display("spacing error %0d fs at duty code 0 and delay %0d, %0d fs at duty code %0d and delay %0d",
                 untrimmed, best_delay, trimmed, signed_of(duty, 7), delay);
        $display("offsets from the window centres: rising %0d fs, falling %0d fs", rise_after, fall_after);
        if (check_spacing) begin
            check("spacing_error_before", magnitude(untrimmed) > 2 * SPACING_LIMIT_FS,
                  $sformatf("%0d fs at duty code 0, the scenario does not test the loop", untrimmed));
            check("spacing_error", magnitude(trimmed) < SPACING_LIMIT_FS,
                  $sformatf("%0d fs, limit %0d fs", trimmed, SPACING_LIMIT_FS));
            check("samplers_centred", magnitude(rise_after) < CENTRE_LIMIT_FS
                                      && magnitude(fall_after) < CENTRE_LIMIT_FS,
                  $sformatf("rising %0d fs and falling %0d fs from their centres, limit %0d fs",
                            rise_after, fall_after, CENTRE_LIMIT_FS));
        end
    endtask

    // Duty loop flags that the tables give after the eye search
    task automatic expected_flags(input int polarity, output logic [2:0] flags);
        int best_width, best_vref, best_delay, best_inv;
        int first, last, early, late, expect_duty, expect_delay;
        expected_eye(polarity, best_width, best_vref, best_inv, best_delay);
        expected_loop(best_vref, best_inv, best_delay, first, last, early, late, expect_duty,
                      expect_delay, flags);
    endtask

    // Vref search narrowed to five codes about the tables' best
    task automatic narrow_vref(input int polarity);
        int best_width, best_vref, best_delay, best_inv;
        expected_eye(polarity, best_width, best_vref, best_inv, best_delay);
        if (best_vref >= 0) begin
            vref_first = (best_vref - 2 > vref_first) ? best_vref - 2 : vref_first;
            vref_last  = (best_vref + 2 < vref_last) ? best_vref + 2 : vref_last;
        end
        write_register(11, {18'd0, 6'(vref_last), 2'd0, 6'(vref_first)});
    endtask

    // Ordinary words behind the marker, on rdata after the word boundary
    task automatic check_ordinary(input string name);
        int  state   [0:7];
        int  index   [0:7];
        int  wrong   [0:7];
        int  cycles, total_wrong, unfinished;
        bit  finished;
        for (int b = 0; b < 8; b++) begin
            state[b] = 0;
            index[b] = 0;
            wrong[b] = 0;
        end
        @(negedge clk_core);
        rd_burst = 1'b1;
        cycles   = 0;
        finished = 1'b0;
        while (!finished && cycles < 2000) begin
            @(posedge clk_core);
            #1;
            cycles++;
            if (rvalid)
                for (int b = 0; b < 8; b++) begin
                    if (state[b] == 0 && rdata[b*16 +: 16] == MARKER)
                        state[b] = 1;
                    else if (state[b] == 1) begin
                        if (rdata[b*16 +: 16] !== ordinary_word(b, index[b]))
                            wrong[b]++;
                        index[b]++;
                        if (index[b] == ORDINARY_WORDS)
                            state[b] = 2;
                    end
                end
            finished = 1'b1;
            for (int b = 0; b < 8; b++)
                if (state[b] != 2)
                    finished = 1'b0;
        end
        @(negedge clk_core);
        rd_burst = 1'b0;
        wait_cycles(80);
        total_wrong = 0;
        unfinished  = 0;
        for (int b = 0; b < 8; b++) begin
            total_wrong += wrong[b];
            if (state[b] != 2)
                unfinished++;
        end
        check(name, finished && total_wrong == 0,
              $sformatf("%0d of %0d words wrong, %0d bits without the marker or all words",
                        total_wrong, 8 * ORDINARY_WORDS, unfinished));
    endtask

    // Serial stream of every bit on the 2 GHz outputs against the recurrence
    task automatic check_write(input string name, input logic [1:0] select);
        logic [7:0] stream [0:1599];
        int errors, ones, count, tap_a, tap_b;
        write_register(0, {20'd0, select, 1'b0, 2'd1, 2'd0, 4'hf, 1'b0});
        @(negedge clk_core);
        wr_burst = 1'b1;
        wait_cycles(16);
        count = 0;
        repeat (400) begin
            @(posedge clk_fast);
            #1;
            for (int i = 0; i < 4; i++) begin
                for (int b = 0; b < 8; b++)
                    stream[count][b] = dq_tx[b*4 + i];
                count++;
            end
        end
        check($sformatf("%s_oe", name), oe === 1'b1 && odt === 1'b0, "oe low or odt high during a write");
        @(negedge clk_core);
        wr_burst = 1'b0;
        tap_a  = select == 2'd1 ? 6 : 28;
        tap_b  = select == 2'd1 ? 7 : 31;
        errors = 0;
        ones   = 0;
        for (int b = 0; b < 8; b++)
            for (int n = 31; n < 1600; n++) begin
                if (stream[n][b] !== (stream[n - tap_a][b] ^ stream[n - tap_b][b]))
                    errors++;
                ones += stream[n][b];
            end
        check(name, errors == 0 && ones > 8 * 1569 * 4 / 10 && ones < 8 * 1569 * 6 / 10,
              $sformatf("%0d bits break the recurrence, %0d ones of %0d", errors, ones, 8 * 1569));
    endtask

    // Strobe stopped, spurious edges while undriven, then a clean restart
    task automatic check_restart(input int edges);
        int cycles;
        spurious_left = edges;
        next_spurious = tick + 4;
        cycles        = 0;
        while (spurious_left > 0 && cycles < 1000) begin
            wait_cycles(1);
            cycles++;
        end
        check($sformatf("spurious_%0d_edges_sent", edges), spurious_left == 0,
              $sformatf("%0d edges not sent, the strobe stayed driven", spurious_left));
        wait_cycles(8);
        check_ordinary($sformatf("restart_after_%0d_spurious_edges", edges));
    endtask

    task automatic check_prbs7_read();
        logic [31:0] count_word;
        int total, zero_bits;
        write_register(0, {20'd0, 2'd0, 1'b0, 2'd2, 2'd0, 4'hf, 1'b0} | 32'h1000);
        @(negedge clk_core);
        rd_burst = 1'b1;
        wait_cycles(120);
        @(negedge clk_core);
        rd_burst = 1'b0;
        wait_cycles(80);
        total = 0;
        for (int k = 0; k < 4; k++) begin
            read_register(13 + k, count_word);
            total += count_word[15:0] + count_word[31:16];
        end
        check("prbs7_read_clean", total == 0, $sformatf("%0d errors counted on clean PRBS7", total));

        flip_rate = 64;
        write_register(0, {20'd0, 2'd0, 1'b0, 2'd2, 2'd0, 4'hf, 1'b0} | 32'h1000);
        @(negedge clk_core);
        rd_burst = 1'b1;
        wait_cycles(120);
        @(negedge clk_core);
        rd_burst = 1'b0;
        wait_cycles(80);
        flip_rate = 0;
        zero_bits = 0;
        for (int k = 0; k < 4; k++) begin
            read_register(13 + k, count_word);
            zero_bits += (count_word[15:0] == 0) + (count_word[31:16] == 0);
        end
        check("prbs7_read_flips_counted", zero_bits == 0,
              $sformatf("%0d bits counted no error with one flip in 64", zero_bits));
    endtask

    // -------------------------------------------------------------------------
    // Reset test
    // -------------------------------------------------------------------------

    localparam int OUTPUT_BITS = $bits({reg_read_data, rdata, rvalid, dq_tx, oe, odt, pu, pd, cal,
                                        trim, sampler_trim, zq_trim, vref, delay, inv, duty, gate,
                                        div_rst, zq_clk, zq_sel, zq_chop, rd_req, rd_pattern,
                                        busy, done});

    task automatic reset_test();
        logic [OUTPUT_BITS-1:0] outputs;
        int unknown_bits, checked_bits;
        bit bad [0:OUTPUT_BITS-1];
        bit seen [0:OUTPUT_BITS-1];
        foreach (bad[i]) begin
            bad[i]  = 1'b0;
            seen[i] = 1'b0;
        end
        rst_n = 1'b0;
        wait_cycles(8);
        for (int pass = 0; pass < 2; pass++) begin
            outputs = {reg_read_data, rdata, rvalid, dq_tx, oe, odt, pu, pd, cal, trim, sampler_trim,
                       zq_trim, vref, delay, inv, duty, gate, div_rst, zq_clk, zq_sel, zq_chop, rd_req,
                       rd_pattern, busy, done};
            for (int i = 0; i < OUTPUT_BITS; i++) begin
                seen[i] = 1'b1;
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    bad[i] = 1'b1;
            end
            @(negedge clk_core);
            rst_n = 1'b1;
            wait_cycles(4);
        end
        unknown_bits = 0;
        checked_bits = 0;
        foreach (bad[i]) begin
            unknown_bits += bad[i];
            checked_bits += seen[i];
        end
        $display("reset_unknown_bits = %0d", unknown_bits);
        $display("reset_checked_bits = %0d", checked_bits);
        check("reset_known", unknown_bits == 0, $sformatf("%0d output bits unknown", unknown_bits));
    endtask

    // -------------------------------------------------------------------------
    // Scenarios
    // -------------------------------------------------------------------------

    function automatic integer draw(input integer low, input integer high);
        return low + $unsigned($random(seed_offset)) % (high - low + 1);
    endfunction

    // A line of just over 1 UI, with the widest window cut by the start of the
    // scan, as a delay line at the fast end of its range would give. Only
    // narrower windows then lie whole inside one polarity's scan. With
    // at_top the line spans the window and half the gap to the next one, the
    // widest window runs 5 codes past code 127, and code 0 of the next scan
    // lands in the gap and fails.
    task automatic short_line(input bit at_top = 1'b0);
        int     width, best_vref, best_inv, best_delay, first;
        longint range, start, stop, scale_ppm, step, target, origin, base;
        expected_eye(0, width, best_vref, best_inv, best_delay);
        first = best_delay - (width - 1) / 2;
        range = sample_time[127] - sample_time[0];
        start = sample_time[first];
        stop  = sample_time[first + width - 1];
        if (at_top) begin
            start = sample_time[best_inv * 256 + first];
            stop  = sample_time[best_inv * 256 + first + width - 1];
        end
        target    = at_top ? (meta[1] + stop - start) / 2 : meta[1] + (stop - start) / 2;
        scale_ppm = target * 1000000 / range;
        step      = target / 127;
        origin    = sample_time[0];
        base      = at_top ? stop - 5 * step - target : start + 5 * step;
        for (int i = 0; i < 512; i++)
            sample_time[i] = base + (longint'(sample_time[i]) - origin) * scale_ppm / 1000000;
        if (at_top)
            $display("short line: range %0d fs, window of %0d codes moved to end 5 codes after code 127",
                     sample_time[127] - sample_time[0], width);
        else
            $display("short line: range %0d fs, window of %0d codes moved to start 5 codes before code 0",
                     sample_time[127] - sample_time[0], width);
    endtask

    // On a short line the rising samplers' run about the eye's centre can
    // reach an end of the scan, and the duty loop must then flag it
    task automatic check_short_line_pass();
        logic [2:0] flags;
        expected_flags(0, flags);
        if (flags == 3'b001)
            check("pass", error_word[7:0] == 8'(1 << DUTY_EDGE) && trim_error_word[28:0] == 29'(1 << RISING_RUN),
                  $sformatf("error flags %0h trim errors %0h, tables give a rising run at a scan end",
                            error_word[7:0], trim_error_word[28:0]));
        else
            check("pass", status_word[2], $sformatf("error flags %0h trim errors %0h",
                                                    error_word[7:0], trim_error_word[28:0]));
    endtask

    task automatic scenario_run();
        bit finished;
        integer most_down, most_up, sampler_down, sampler_up;
        most_down    = -trim_shift[32];
        most_up      = trim_shift[31];
        sampler_down = -(sampler_shift[16] < sampler_shift[48] ? sampler_shift[48] : sampler_shift[16]);
        sampler_up   = sampler_shift[15] < sampler_shift[47] ? sampler_shift[15] : sampler_shift[47];


            if (scenario == "zq") begin
                run_sequence(4'h1, 2'd0, finished);
                read_codes(1'b1);
                check("finished", finished, "sequence did not finish");
                check("pass", status_word[2] && error_word[7:0] == 0,
                      $sformatf("error flags %0h", error_word[7:0]));
                check_zq();
            end else if (scenario == "train") begin
                run_sequence(4'hf, 2'd0, finished);
                read_codes(1'b1);
                check("finished", finished, "sequence did not finish");
                check("pass", status_word[2], $sformatf("error flags %0h", error_word[7:0]));
            end else if (scenario == "normal") begin

                run_sequence(4'hf, 2'd0, finished);
                read_codes(1'b1);
                check("finished", finished, "sequence did not finish");
                check("pass", status_word[2] && error_word[7:0] == 0 && trim_error_word[28:0] == 0,
                      $sformatf("error flags %0h trim errors %0h", error_word[7:0], trim_error_word[28:0]));
                check_zq();
                check_trims(0, 9, -1);
                check_sampler_trims(-1);
                check_eye(0);
                check_ordinary("ordinary_words");
                check_write("write_prbs7", 2'd1);
                check_write("write_prbs31", 2'd2);
                check_restart(draw(1, 6) * 2 + 1);
                check_restart(draw(1, 6) * 2);
                check_prbs7_read();
                check("gate_on_driven_preamble", gate_violations == 0 && gate_openings >= 5,
                      $sformatf("%0d gate openings, %0d outside a driven preamble", gate_openings, gate_violations));
            end else if (scenario == "offsets_positive" || scenario == "offsets_negative") begin

                // Sampler offsets of one sign stay within a quarter of the
                // comparator's range, so both flips of a bit stay inside it.
                for (int k = 0; k < 10; k++)
                    raw_uv[k] = scenario == "offsets_positive" ? draw(most_down / 10, most_down * 6 / 10)
                                                              : -draw(most_up / 10, most_up * 6 / 10);
                for (int s = 0; s < 16; s++)
                    sampler_raw_uv[s] = scenario == "offsets_positive"
                                        ? draw(sampler_down / 10, sampler_down * 8 / 10)
                                        : -draw(sampler_up / 10, sampler_up * 8 / 10);
                run_sequence(4'h3, 2'd0, finished);
                read_codes(1'b1);
                check("finished", finished, "sequence did not finish");
                check("pass", status_word[2], $sformatf("error flags %0h", error_word[7:0]));
                check_trims(0, 9, -1);
                check_sampler_trims(-1);
                check_zq();
            end else if (scenario == "sampler_split") begin
                logic [53:0] first_trim;
                logic [79:0] first_sampler_trim;

                // Rising and falling samplers 8 mV apart on every bit, in
                // alternating order, about a drawn comparator offset
                for (int k = 0; k < 10; k++)
                    raw_uv[k] = draw(-most_down / 4, most_down / 4);
                for (int b = 0; b < 8; b++) begin
                    sampler_raw_uv[2 * b]     = draw(-2000, 2000);
                    sampler_raw_uv[2 * b + 1] = sampler_raw_uv[2 * b] + (b % 2 ? -8000 : 8000);
                end
                run_sequence(4'h3, 2'd0, finished);
                read_codes(1'b1);
                check("finished", finished, "sequence did not finish");
                check("pass", status_word[2] && trim_error_word[28:0] == 0,
                      $sformatf("error flags %0h trim errors %0h", error_word[7:0], trim_error_word[28:0]));
                check_trims(0, 8, -1);
                check_sampler_trims(-1);
                for (int s = 0; s < 16; s++)
                    $display("sampler %0d: raw %0d uV, %0d uV after the comparator trim, %0d uV after its own",
                             s, raw_uv[s / 2] + sampler_raw_uv[s],
                             sampler_residual_at(s, trim_pattern(s / 2), 0), sampler_residual(s));

                // A second run starts the comparators from sampler code 0
                // again and must land on the same codes.
                first_trim         = trim;
                first_sampler_trim = sampler_trim;
                run_sequence(4'h2, 2'd0, finished);
                read_codes(1'b0);
                check("trims_repeat", finished && status_word[2] && trim == first_trim
                                      && sampler_trim == first_sampler_trim,
                      $sformatf("second run moved comparator codes %h to %h, sampler codes %h to %h",
                                first_trim, trim, first_sampler_trim, sampler_trim));

                // Sampler codes written from the bus while idle
                write_register(17, 32'h2aaa_5555);
                write_register(18, 32'h1234_5678);
                write_register(19, 32'h000f_edcb);
                read_codes(1'b0);
                check("sampler_trim_load", sampler_trim == 80'hfedcb_48d159e2_aaa5555
                                           && sampler_words == {32'h000f_edcb, 32'h1234_5678, 32'h2aaa_5555},
                      $sformatf("port %h, registers %h", sampler_trim, sampler_words));
            end else if (scenario == "sampler_beyond_range") begin

                // The falling sampler of DQ5 sits three sampler ranges below
                // the rising one. The comparator takes the mean of both flips,
                // so each sampler is left 1.5 ranges off and both must flag.
                sampler_raw_uv[11] = -3 * sampler_up;
                raw_uv[5]          = 3 * sampler_up / 2;
                run_sequence(4'hf, 2'd0, finished);
                read_codes(1'b1);
                check("finished", finished, "sequence did not finish");
                check("error_flag", error_word[RX_TRIM_END] && trim_error_word[28:0] == 29'h3 << 20,
                      $sformatf("error %0h trim errors %0h", error_word[7:0], trim_error_word[28:0]));
                check("no_success", !status_word[2], "status reports success");
                check("end_codes", sampler_pattern(10) == 16 && sampler_pattern(11) == 15,
                      $sformatf("DQ5 rising pattern %0d, falling pattern %0d",
                                sampler_pattern(10), sampler_pattern(11)));
                check_trims(0, 8, -1);
                check_sampler_trims(5);
                check("no_read_training", bursts == 0, $sformatf("%0d bursts after a failed trim", bursts));
            end else if (scenario == "zq_chop") begin
                int plain_pu [0:2];
                int plain_pd [0:2];
                int found_pu [0:2];
                int found_pd [0:2];
                int reference_pd [0:2];
                int plain_pd_here [0:2];
                int plain_pd_reference [0:2];
                integer offsets [0:2];

                // Offsets left after the trim at VDDQ/4, seen only in the ZQ comparison
                offsets = '{0, 3000, -3000};
                for (int n = 0; n < 3; n++) begin
                    zq_left_uv  = offsets[n];
                    run_sequence(4'h1, 2'd0, finished);
                    read_codes(1'b1);
                    check($sformatf("finished_%0d", n), finished && status_word[2],
                          $sformatf("error flags %0h", error_word[7:0]));
                    check_zq();
                    found_pu[n] = pu;
                    found_pd[n] = pd;
                    plain_pu[n] = pullup_flip(residual(9) + zq_left_uv, 1'b0);
                    plain_pd[n] = plain_pu[n] < 0 ? -1 : pulldown_flip(plain_pu[n], residual(9) + zq_left_uv, 1'b0);

                    // The pull-down is calibrated against the pull-up at the code
                    // just found, so it is judged against the run with no offset
                    // at that same pull-up code. One pull-up code can move the
                    // pull-down by two codes where its steps are finer.
                    reference_pd[n]       = chopped_pulldown(pu, residual(9) + offsets[0]);
                    plain_pd_here[n]      = pulldown_flip(pu, residual(9) + zq_left_uv, 1'b0);
                    plain_pd_reference[n] = pulldown_flip(pu, residual(9) + offsets[0], 1'b0);
                    $display({"zq offset %0d uV: chopped pu %0d pd %0d, plain search alone pu %0d pd %0d, ",
                              "no offset at this pu gives pd %0d"},
                             offsets[n], pu, pd, plain_pu[n], plain_pd[n], reference_pd[n]);
                end
                for (int n = 1; n < 3; n++) begin
                    check($sformatf("chopped_within_one_code_%0d", n),
                          found_pu[n] - found_pu[0] <= 1 && found_pu[0] - found_pu[n] <= 1
                          && reference_pd[n] >= 0
                          && found_pd[n] - reference_pd[n] <= 1 && reference_pd[n] - found_pd[n] <= 1,
                          $sformatf("pu %0d against %0d with no offset, pd %0d against %0d with no offset at pu %0d",
                                    found_pu[n], found_pu[0], found_pd[n], reference_pd[n], found_pu[n]));
                    check($sformatf("plain_moves_%0d", n),
                          plain_pu[n] - plain_pu[0] > 1 || plain_pu[0] - plain_pu[n] > 1,
                          $sformatf("plain pu %0d against %0d, the offset does not test the chop",
                                    plain_pu[n], plain_pu[0]));
                end
                check("plain_pulldown_moves",
                      plain_pd_here[1] - plain_pd_reference[1] > 1 || plain_pd_reference[1] - plain_pd_here[1] > 1
                      || plain_pd_here[2] - plain_pd_reference[2] > 1 || plain_pd_reference[2] - plain_pd_here[2] > 1,
                      $sformatf("plain pd %0d and %0d against %0d and %0d, no offset tests the pull-down chop",
                                plain_pd_here[1], plain_pd_here[2], plain_pd_reference[1], plain_pd_reference[2]));
            end else if (scenario == "rzq_open" || scenario == "rzq_short") begin

                rzq = scenario == "rzq_open" ? 1 : 2;
                run_sequence(4'hf, 2'd0, finished);
                read_codes(1'b1);
                check("finished", finished, "sequence did not finish");
                check("error_flag", error_word[ZQ_PU_ENDS], "no pull-up end-code flag");
                check("no_success", !status_word[2], "status reports success");
                check("search_not_run", pu_codes_seen[2] == 1'b0 && pd == 0 && bursts == 0,
                      $sformatf("pu values other than 0 and 127 driven, pd %0d, %0d bursts", pd, bursts));
            end else if (scenario == "trim_beyond_range") begin

                raw_uv[3] = most_down * 3 / 2;
                raw_uv[8] = -most_up * 3 / 2;
                run_sequence(4'hf, 2'd0, finished);
                read_codes(1'b1);
                check("finished", finished, "sequence did not finish");
                check("error_flag", error_word[RX_TRIM_END] && trim_error_word[28:0] == 29'h108,
                      $sformatf("error %0h trim errors %0h", error_word[7:0], trim_error_word[28:0]));
                check("no_success", !status_word[2], "status reports success");
                check("end_codes", trim_pattern(3) == 32 && trim_pattern(8) == 31,
                      $sformatf("DQ3 pattern %0d, DQS pattern %0d", trim_pattern(3), trim_pattern(8)));
                check_trims(0, 7, 3);
                check("no_read_training", bursts == 0, $sformatf("%0d bursts after a failed trim", bursts));
            end else if (scenario == "short_line") begin
                int width, best_vref, best_inv, best_delay, open_width, open_vref, open_inv, open_delay;
                short_line();
                narrow_vref(0);
                expected_eye(0, width, best_vref, best_inv, best_delay);
                expected_eye(0, open_width, open_vref, open_inv, open_delay, 1'b1);
                $display("short line: whole windows give %0d codes, a run from code 0 would give %0d",
                         width, open_width);
                check("scan_start_run_is_widest", open_width > width && width > 0,
                      $sformatf("whole windows %0d codes, run from code 0 %0d codes", width, open_width));
                run_sequence(4'h7, 2'd0, finished);
                read_codes(1'b1);
                check("finished", finished, "sequence did not finish");
                check_short_line_pass();
                check_eye(0);
            end else if (scenario == "short_line_top") begin
                int width, best_vref, best_inv, best_delay, open_width, open_vref, open_inv, open_delay;
                short_line(1'b1);
                narrow_vref(0);
                expected_eye(0, width, best_vref, best_inv, best_delay);
                expected_eye(0, open_width, open_vref, open_inv, open_delay, 1'b0, 1'b1);
                $display("short line: whole windows give %0d codes, a run through code 127 would give %0d",
                         width, open_width);
                check("scan_end_run_is_widest", open_width > width && width > 0,
                      $sformatf("whole windows %0d codes, run through code 127 %0d codes", width, open_width));
                run_sequence(4'h7, 2'd0, finished);
                read_codes(1'b1);
                check("finished", finished, "sequence did not finish");
                check_short_line_pass();
                check_eye(0);
            end else if (scenario == "no_strobe") begin

                no_strobe = 1'b1;
                run_sequence(4'hf, 2'd0, finished);
                read_codes(1'b1);
                check("finished", finished, "sequence did not finish");
                check("timeout_flag", error_word[READ_TIMEOUT], "no read time-out flag");
                check("no_success", !status_word[2], "status reports success");
            end else if (scenario == "polarity_normal" || scenario == "polarity_inverted") begin

                int polarity;
                polarity = scenario == "polarity_normal" ? 1 : 2;
                narrow_vref(polarity);
                run_sequence(4'hf, 2'(polarity), finished);
                read_codes(1'b1);
                check("finished", finished, "sequence did not finish");
                check("pass", status_word[2], $sformatf("error flags %0h", error_word[7:0]));
                check("polarity", inv == (polarity == 2), $sformatf("inv %0d", inv));
                check_eye(polarity);
                check_ordinary("ordinary_words_div2_phase_0");
                div2_start = 1'b1;
                run_sequence(4'h8, 2'(polarity), finished);
                read_codes(1'b1);
                check("marker_pass", finished && status_word[2], $sformatf("error flags %0h", error_word[7:0]));
                check_ordinary("ordinary_words_div2_phase_1");
                check("gate_on_driven_preamble", gate_violations == 0 && gate_openings >= 4,
                      $sformatf("%0d gate openings, %0d outside a driven preamble", gate_openings, gate_violations));
            end else if (scenario == "duty_late" || scenario == "duty_early") begin

                // The falling sampler 16 ps off the rising one's spacing, with
                // the Vref search narrowed to keep the run short
                falling_skew_fs = scenario == "duty_late" ? 16000 : -16000;
                narrow_vref(0);
                run_sequence(4'hf, 2'd0, finished);
                read_codes(1'b1);
                check("finished", finished, "sequence did not finish");
                check("pass", status_word[2] && error_word[7:0] == 0,
                      $sformatf("error flags %0h", error_word[7:0]));
                check_eye(0, 1'b1);
                check_ordinary("ordinary_words");
            end else if (scenario == "duty_beyond_range") begin
                logic [2:0] flags;

                // The falling sampler 40 ps early, beyond the trim's reach, so
                // the search at the rising run's first code never passes. When
                // the eye sits near code 0 the rising run reaches it first, and
                // that flag stands instead (transistor tables at tt).
                falling_skew_fs = -40000;
                narrow_vref(0);
                expected_flags(0, flags);
                check("tables_flag", flags == 3'b010 || flags == 3'b001,
                      $sformatf("tables give duty loop flags %b", flags));
                run_sequence(4'hf, 2'd0, finished);
                read_codes(1'b1);
                check("finished", finished, "sequence did not finish");
                check("error_flag", error_word[7:0] == 8'(1 << DUTY_EDGE)
                                    && trim_error_word[28:0] == {flags, 26'd0},
                      $sformatf("error %0h trim errors %0h", error_word[7:0], trim_error_word[28:0]));
                check("no_success", !status_word[2], "status reports success");
                check_eye(0);
                check("duty_left_at_0", duty == 0, $sformatf("duty %0d", signed_of(duty, 7)));
            end else begin

                check("scenario_known", 1'b0, {"no scenario ", scenario});
            end

    endtask

    // -------------------------------------------------------------------------
    // Eye search trace
    // -------------------------------------------------------------------------

    // With +eye_trace=FILE, one line per point the eye search judges: Vref
    // code, inversion, delay code and the mask of bits with a failing sampler,
    // read in EYE_EVAL.
    string  trace_name;
    integer trace = 0;

    always @(posedge clk_core)
        if (trace != 0 && rst_n && dut.train.state == dut.train.EYE_EVAL && dut.train.loop == dut.train.EYE)
            $fdisplay(trace, "eye %0d %0d %0d %0d", dut.train.eye_vref, dut.train.eye_inv,
                      dut.train.eye_delay, dut.train.failing[7:0] | dut.train.failing[15:8]);

    // -------------------------------------------------------------------------
    // Main
    // -------------------------------------------------------------------------

    initial begin
        int ok;
        if (!$value$plusargs("tables=%s", folder)) begin
            $display("bench error: no +tables=FOLDER");
            $finish;
        end
        if (!$value$plusargs("scenario=%s", scenario)) begin
            $display("bench error: no +scenario=NAME");
            $finish;
        end
        if ($value$plusargs("eye_trace=%s", trace_name)) begin
            trace = $fopen(trace_name, "w");
            if (trace == 0) begin
                $display("bench error: cannot open %s", trace_name);
                $finish;
            end
        end
        foreach (raw_uv[k]) raw_uv[k] = 0;
        foreach (sampler_raw_uv[s]) sampler_raw_uv[s] = 0;
        if (scenario == "zq")
            load_zq_tables(ok);
        else
            load_tables(ok);
        if (!ok) begin
            $display("bench error: tables unreadable");
            $finish;
        end
        $display("scenario %s", scenario);
        if (scenario == "reset") begin
            reset_test();
        end else begin
            reset_device();
            configure({20'd0, 2'd0, 1'b0, 2'd1, 2'd0, 4'hf, 1'b0});
            scenario_run();
        end
        $display("scenario %s checks = %0d", scenario, checks);
        $display("scenario %s failures = %0d", scenario, failures);
        $display("scenario %s end", scenario);
        if (trace != 0)
            $fclose(trace);
        $finish;
    end

endmodule
