// =============================================================================
// search_tb.sv : argent_dq_search at any width against a decision table
// =============================================================================

`timescale 1ps / 1ps

module search_tb #(
    parameter int WIDTH  = 6,
    parameter bit SIGNED = 1'b1,
    parameter bit INVERT = 1'b0
);

    localparam int CODES = 1 << WIDTH;

    logic             clk = 1'b0;
    logic             rst = 1'b1;
    logic             start = 1'b0;
    logic             sample = 1'b0;
    logic             decision = 1'b0;
    logic [WIDTH-1:0] code;
    logic             busy, error;
    logic             decisions [0:CODES-1];
    string            path;

    always #1000 clk = ~clk;

    argent_dq_search #(.WIDTH(WIDTH), .SIGNED(SIGNED)) search (
        .clk (clk), .rst (rst), .start (start), .sample (sample), .decision (decision),
        .invert (INVERT), .code (code), .busy (busy), .error (error)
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
        for (int i = 0; i < CODES; i++) begin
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
        while (busy && samples < 2 * WIDTH + 4) begin
            $display("trial = %0d", code);
            decision = decisions[code];
            sample   = 1'b1;
            @(negedge clk);
            sample = 1'b0;
            samples++;
            @(negedge clk);
        end
        $display("code search = %0d", code);
        $display("code search_error = %0d", error);
        $display("search end");
        $finish;
    end

endmodule
