// =============================================================================
// argent_dq_prbs_tb.sv : PRBS generators and checkers on known words
// =============================================================================

`timescale 1ps / 1ps

module argent_dq_prbs_tb;

    localparam logic [30:0] SEED  = 31'h2545_f491;
    localparam int          WORDS = 40;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic [15:0] word7, word31;
    logic [15:0] fed7 = '0, fed31 = '0;
    logic        valid = 1'b0;
    logic        checked7, checked31;
    logic [1:0]  error7, error31;
    logic [15:0] count7, count31;
    logic        count_enable = 1'b0;
    logic        counted = 1'b0;
    int          failed7 [0:1];
    int          failed31 [0:1];

    always #1000 clk = ~clk;

    argent_dq_prbs_gen #(.SEED(SEED)) generator7 (
        .clk (clk), .rst (rst), .enable (1'b1), .prbs31 (1'b0), .word (word7)
    );

    argent_dq_prbs_gen #(.SEED(SEED)) generator31 (
        .clk (clk), .rst (rst), .enable (1'b1), .prbs31 (1'b1), .word (word31)
    );

    argent_dq_prbs_check check7 (
        .clk (clk), .rst (rst), .valid (valid), .prbs31 (1'b0), .count_enable (count_enable),
        .clear (1'b0), .word (fed7), .checked (checked7), .error (error7), .count (count7)
    );

    argent_dq_prbs_check check31 (
        .clk (clk), .rst (rst), .valid (valid), .prbs31 (1'b1), .count_enable (count_enable),
        .clear (1'b0), .word (fed31), .checked (checked31), .error (error31), .count (count31)
    );

    // Failed words by sampler, from the words that were counted
    always @(posedge clk) begin
        counted <= valid && count_enable;
        if (counted)
            for (int s = 0; s < 2; s++) begin
                failed7[s]  += error7[s];
                failed31[s] += error31[s];
            end
    end

    // The checkers see the generator words one cycle late. Word 20 of the
    // PRBS7 stream has bit 8 flipped, a rising sampler's bit, and word 20 of
    // the PRBS31 stream bit 3, a falling sampler's bit.
    initial begin
        foreach (failed7[s]) begin
            failed7[s]  = 0;
            failed31[s] = 0;
        end
        repeat (3) @(negedge clk);
        rst = 1'b0;
        for (int k = 0; k < WORDS; k++) begin
            @(posedge clk);
            #1;
            $display("prbs7 word %0d = %04h", k, word7);
            $display("prbs31 word %0d = %04h", k, word31);
            fed7         = (k == 20) ? word7 ^ 16'h0100 : word7;
            fed31        = (k == 20) ? word31 ^ 16'h0008 : word31;
            valid        = 1'b1;
            count_enable = k >= 4;
        end
        @(posedge clk);
        #1;
        valid = 1'b0;
        repeat (2) @(posedge clk);
        #1;
        $display("prbs7_errors = %0d", count7);
        $display("prbs31_errors = %0d", count31);
        $display("prbs7_rising_words = %0d", failed7[0]);
        $display("prbs7_falling_words = %0d", failed7[1]);
        $display("prbs31_rising_words = %0d", failed31[0]);
        $display("prbs31_falling_words = %0d", failed31[1]);
        $display("prbs end");
        $finish;
    end

endmodule
