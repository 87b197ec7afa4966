// =============================================================================
// argent_dq_window.sv : passing windows of delay scans
// =============================================================================

// A window counts towards the widest only when both of its edges lie inside
// one scan, so a run from code 0 and a run through code 127 never count. The
// widest window since the last clear is kept, the first of equal ones, with
// its centre floor((first + last) / 2). The run that holds the target code is
// kept as well, clipped to the scan, with its first and last code.

module argent_dq_window (
    input  logic       clk,
    input  logic       rst,
    input  logic       clear,
    input  logic       evaluate,
    input  logic       pass,
    input  logic [6:0] code,
    input  logic [6:0] target,
    output logic       improved,
    output logic [7:0] width,
    output logic [6:0] centre,
    output logic       around,
    output logic [6:0] around_first,
    output logic [6:0] around_last,
    output logic [6:0] around_centre
);

    logic       previous;
    logic       counts;
    logic [7:0] run;
    logic [6:0] first;
    logic [6:0] start;
    logic [6:0] last;
    logic       ending;
    logic [7:0] around_sum;

    assign improved      = evaluate && !pass && previous && counts && run > width;
    assign start         = previous ? first : code;
    assign last          = pass ? code : code - 1'b1;
    assign ending        = evaluate && (pass ? code == 7'd127 : previous);
    assign around_sum    = {1'b0, around_first} + {1'b0, around_last};
    assign around_centre = around_sum[7:1];

    always_ff @(posedge clk) begin
        if (rst || clear) begin
            previous     <= 1'b0;
            counts       <= 1'b0;
            run          <= '0;
            first        <= '0;
            width        <= '0;
            centre       <= '0;
            around       <= 1'b0;
            around_first <= '0;
            around_last  <= '0;
        end else if (evaluate) begin
            if (pass) begin
                if (code == 7'd0) begin
                    counts <= 1'b0;
                    run    <= 8'd1;
                end else if (!previous) begin
                    counts <= 1'b1;
                    run    <= 8'd1;
                end else begin
                    run <= run + 1'b1;
                end
                first <= start;
            end else begin
                if (improved) begin
                    width  <= run;
                    centre <= code - run[6:0] + ((run[6:0] - 1'b1) >> 1);
                end
                counts <= 1'b0;
                run    <= '0;
            end
            if (ending && start <= target && target <= last) begin
                around       <= 1'b1;
                around_first <= start;
                around_last  <= last;
            end
            previous <= pass && code != 7'd127;
        end
    end

endmodule
