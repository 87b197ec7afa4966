// =============================================================================
// duty_tb.sv : window tracker and duty edge search against a case file
// =============================================================================

`timescale 1ps / 1ps

module duty_tb;

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic       clear = 1'b0;
    logic       evaluate = 1'b0;
    logic       window_pass = 1'b0;
    logic [6:0] delay = '0;
    logic [6:0] target = '0;
    logic       improved, around;
    logic [7:0] width;
    logic [6:0] centre, around_first, around_last, around_centre;
    logic       start = 1'b0;
    logic       late = 1'b0;
    logic       sample = 1'b0;
    logic       duty_pass = 1'b0;
    logic [6:0] duty;
    logic       busy, error;
    logic       rising [0:127];
    logic       falling [0:1][0:127];
    string      path;

    always #1000 clk = ~clk;

    argent_dq_window window (
        .clk (clk), .rst (rst), .clear (clear), .evaluate (evaluate), .pass (window_pass),
        .code (delay), .target (target), .improved (improved), .width (width), .centre (centre),
        .around (around), .around_first (around_first), .around_last (around_last),
        .around_centre (around_centre)
    );

    argent_dq_duty search (
        .clk (clk), .rst (rst), .start (start), .late (late), .sample (sample), .pass (duty_pass),
        .code (duty), .busy (busy), .error (error)
    );

    // Header line with the eye's centre, 128 rising decisions by delay code,
    // then 128 falling decisions by duty code from -64 at each end of the
    // rising run
    task automatic read_case();
        integer handle, status, value, eye_centre;
        string  header;
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("bench error: cannot open %s", path);
            $finish;
        end
        status = $fgets(header, handle);
        status = $sscanf(header, "centre %d", eye_centre);
        if (status != 1 || eye_centre < 0 || eye_centre > 127) begin
            $display("bench error: header holds no eye centre");
            $finish;
        end
        target = eye_centre;
        for (int i = 0; i < 384; i++) begin
            status = $fscanf(handle, "%d", value);
            if (status != 1 || (value != 0 && value != 1)) begin
                $display("bench error: decision %0d missing or not 0 or 1", i);
                $finish;
            end
            if (i < 128)
                rising[i] = value[0];
            else
                falling[i / 128 - 1][i % 128] = value[0];
        end
        status = $fscanf(handle, "%d", value);
        if (status == 1) begin
            $display("bench error: more than 384 decisions");
            $finish;
        end
        $fclose(handle);
    endtask

    initial begin
        int samples;
        if (!$value$plusargs("case=%s", path)) begin
            $display("bench error: no +case=FILE");
            $finish;
        end
        read_case();

        repeat (4) @(negedge clk);
        rst = 1'b0;

        // Rising scan
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        for (int c = 0; c < 128; c++) begin
            delay       = c;
            window_pass = rising[c];
            evaluate    = 1'b1;
            @(negedge clk);
            evaluate = 1'b0;
        end
        if (!around)
            $display("code delay = -1");
        else
            $display("code delay = %0d", around_centre);

        // Edge searches at the ends of the rising run, as the sequencer runs them
        samples = 0;
        if (around && around_first != 7'd0 && around_last != 7'd127) begin
            for (int side = 0; side < 2 && !error; side++) begin
                late  = side == 1;
                start = 1'b1;
                @(negedge clk);
                start = 1'b0;
                while (busy && samples < 280) begin
                    duty_pass = falling[side][duty ^ 7'h40];
                    sample    = 1'b1;
                    @(negedge clk);
                    sample = 1'b0;
                    samples++;
                end
            end
            $display("code duty_samples = %0d", samples);
            $display("code early = %0d", $signed(search.early));
            $display("code duty = %0d", $signed(duty));
            $display("code error = %0d", error);
        end else begin
            $display("code duty = 0");
            $display("code error = 1");
        end
        $display("duty end");
        $finish;
    end

endmodule
