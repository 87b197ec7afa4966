// =============================================================================
// argent_dq_duty.sv : duty code search on the falling sampler's decision
// =============================================================================

// From code 0 the code steps up while the falling sampler passes, then down
// from -1, and settles on floor((lowest + highest) / 2) of the passing codes.
// A fail at code 0, or a pass at +63 or at -64, leaves an edge outside the
// range, so the search flags an error and leaves code 0.

module argent_dq_duty (
    input  logic       clk,
    input  logic       rst,
    input  logic       start,
    input  logic       sample,
    input  logic       pass,
    output logic [6:0] code,
    output logic       busy,
    output logic       error
);

    localparam logic [6:0] HIGHEST_CODE = 7'h3f;
    localparam logic [6:0] LOWEST_CODE  = 7'h40;

    typedef enum logic [1:0] {IDLE, UP, DOWN} phase_t;

    phase_t     phase;
    logic [6:0] highest;
    logic [6:0] lowest;
    logic [7:0] sum;

    assign busy   = phase != IDLE;
    assign lowest = code + 1'b1;
    assign sum    = {lowest[6], lowest} + {highest[6], highest};

    always_ff @(posedge clk) begin
        if (rst) begin
            phase   <= IDLE;
            code    <= '0;
            highest <= '0;
            error   <= 1'b0;
        end else if (start) begin
            phase <= UP;
            code  <= '0;
            error <= 1'b0;
        end else if (sample) begin
            case (phase)
                UP:
                    if (pass ? code == HIGHEST_CODE : code == 7'd0) begin
                        phase <= IDLE;
                        code  <= '0;
                        error <= 1'b1;
                    end else if (pass) begin
                        code <= code + 1'b1;
                    end else begin
                        phase   <= DOWN;
                        highest <= code - 1'b1;
                        code    <= 7'h7f;
                    end
                DOWN:
                    if (pass && code == LOWEST_CODE) begin
                        phase <= IDLE;
                        code  <= '0;
                        error <= 1'b1;
                    end else if (pass) begin
                        code <= code - 1'b1;
                    end else begin
                        phase <= IDLE;
                        code  <= sum[7:1];
                    end
                default: ;
            endcase
        end
    end

endmodule
