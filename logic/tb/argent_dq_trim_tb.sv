// =============================================================================
// argent_dq_trim_tb.sv : trim search against a table of decisions
// =============================================================================

`timescale 1ps / 1ps

module argent_dq_trim_tb;

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic       start = 1'b0;
    logic       sample = 1'b0;
    logic       decision = 1'b0;
    logic [5:0] code;
    logic       busy, error;
    logic       decisions [0:63];
    string      path;

    always #1000 clk = ~clk;

    argent_dq_search #(.WIDTH(6), .SIGNED(1'b1)) search (
        .clk (clk), .rst (rst), .start (start), .sample (sample), .decision (decision),
        .invert (1'b0), .code (code), .busy (busy), .error (error)
    );

    initial begin
        integer handle, status, value, samples;
        if (!$value$plusargs("decisions=%s", path)) begin
            $display("bench error: no +decisions=FILE");
            $finish;
        end
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("bench error: cannot open %s", path);
            $finish;
        end
        for (int i = 0; i < 64; i++) begin
            status = $fscanf(handle, "%d", value);
            if (status != 1 || (value != 0 && value != 1)) begin
                $display("bench error: decision %0d missing or not 0 or 1", i);
                $finish;
            end
            decisions[i] = value[0];
        end
        $fclose(handle);

        repeat (4) @(negedge clk);
        rst = 1'b0;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start   = 1'b0;
        samples = 0;
        while (busy && samples < 16) begin
            decision = decisions[code];
            sample   = 1'b1;
            @(negedge clk);
            sample = 1'b0;
            samples++;
            @(negedge clk);
        end
        $display("samples = %0d", samples);
        $display("code trim = %0d", code);
        $display("code trim_error = %0d", error);
        $display("trim end");
        $finish;
    end

endmodule
