// =============================================================================
// argent_dq_search.sv : code search with end-code check
// =============================================================================

// The search works on an offset-binary code u in which the decision, after
// the optional inversion, falls from 1 to 0 as u rises. It first requires 1
// at the lowest code and 0 at the highest, and otherwise flags an error and
// leaves the end code that lies nearer the crossing. Then it finds the
// highest u that still reads 1 by successive approximation and settles on
// u + 1, the lowest code that reads 0. A signed search hands out u with its
// top bit flipped, which is the two's complement pattern of u - 2^(WIDTH-1).

module argent_dq_search #(
    parameter int WIDTH  = 6,
    parameter bit SIGNED = 1'b0
) (
    input  logic             clk,
    input  logic             rst,
    input  logic             start,
    input  logic             sample,
    input  logic             decision,
    input  logic             invert,
    output logic [WIDTH-1:0] code,
    output logic             busy,
    output logic             error
);

    localparam logic [WIDTH-1:0] TOP  = {WIDTH{1'b1}};
    localparam logic [WIDTH-1:0] FLIP = SIGNED ? {1'b1, {(WIDTH-1){1'b0}}} : '0;

    typedef enum logic [1:0] {IDLE, LOWEST, HIGHEST, STEPS} phase_t;

    phase_t                   phase;
    logic [WIDTH-1:0]         trial;
    logic [WIDTH-1:0]         best;
    logic [$clog2(WIDTH)-1:0] position;
    logic                     reads_high;
    logic [WIDTH-1:0]         kept;
    logic [WIDTH-1:0]         next_trial;

    assign reads_high = decision ^ invert;
    assign kept       = reads_high ? trial : best;
    assign next_trial = kept | ({{(WIDTH-1){1'b0}}, 1'b1} << (position - 1'b1));
    assign busy       = phase != IDLE;

    always_ff @(posedge clk) begin
        if (rst) begin
            phase    <= IDLE;
            trial    <= '0;
            best     <= '0;
            position <= '0;
            code     <= '0;
            error    <= 1'b0;
        end else if (start) begin
            phase <= LOWEST;
            trial <= '0;
            code  <= FLIP;
            error <= 1'b0;
        end else if (sample) begin
            case (phase)
                LOWEST:
                    if (!reads_high) begin
                        phase <= IDLE;
                        error <= 1'b1;
                    end else begin
                        phase <= HIGHEST;
                        code  <= TOP ^ FLIP;
                    end
                HIGHEST:
                    if (reads_high) begin
                        phase <= IDLE;
                        error <= 1'b1;
                    end else begin
                        phase    <= STEPS;
                        best     <= '0;
                        position <= WIDTH[$clog2(WIDTH)-1:0] - 1'b1;
                        trial    <= {1'b1, {(WIDTH-1){1'b0}}};
                        code     <= {1'b1, {(WIDTH-1){1'b0}}} ^ FLIP;
                    end
                STEPS: begin
                    best <= kept;
                    if (position == 0) begin
                        phase <= IDLE;
                        code  <= ((kept == TOP) ? TOP : kept + 1'b1) ^ FLIP;
                    end else begin
                        position <= position - 1'b1;
                        trial    <= next_trial;
                        code     <= next_trial ^ FLIP;
                    end
                end
                default: ;
            endcase
        end
    end

endmodule
