// =============================================================================
// argent_dq_duty.sv : duty code edge search on the falling samplers
// =============================================================================

// A higher code moves the falling samplers earlier. Each search starts at
// code 0 and steps one code a sample. The early search steps up while they
// pass and keeps the last passing code, or steps down from a fail at code 0
// and keeps the first passing one. The late search does the same the other
// way. After the late search the code settles on floor((early + late) / 2).
// A search that reaches the end of the range with no change flags an error
// and leaves code 0.

module argent_dq_duty (
    input  logic       clk,
    input  logic       rst,
    input  logic       start,
    input  logic       late,
    input  logic       sample,
    input  logic       pass,
    output logic [6:0] code,
    output logic       busy,
    output logic       error
);

    localparam logic [6:0] HIGHEST_CODE = 7'h3f;
    localparam logic [6:0] LOWEST_CODE  = 7'h40;

    typedef enum logic [1:0] {IDLE, FIRST, STEP} phase_t;

    phase_t     phase;
    logic       searching_late;
    logic       passed_first;
    logic       up;
    logic [6:0] early;
    logic [6:0] edge_code;
    logic [6:0] next;
    logic [7:0] sum;
    logic       found;

    // The step is up for an early search that passes at code 0 or a late
    // search that fails there
    assign up        = passed_first ^ searching_late;
    assign next      = up ? code + 1'b1 : code - 1'b1;
    assign found     = pass != passed_first;
    assign edge_code = pass ? code : (up ? code - 1'b1 : code + 1'b1);
    assign sum       = {early[6], early} + {edge_code[6], edge_code};
    assign busy      = phase != IDLE;

    always_ff @(posedge clk) begin
        if (rst) begin
            phase          <= IDLE;
            searching_late <= 1'b0;
            passed_first   <= 1'b0;
            code           <= '0;
            early          <= '0;
            error          <= 1'b0;
        end else if (start) begin
            phase          <= FIRST;
            searching_late <= late;
            code           <= '0;
            error          <= 1'b0;
        end else if (sample) begin
            case (phase)
                FIRST: begin
                    phase        <= STEP;
                    passed_first <= pass;
                    code         <= (pass ^ searching_late) ? 7'd1 : 7'h7f;
                end
                STEP:
                    if (found) begin
                        phase <= IDLE;
                        if (searching_late)
                            code <= sum[7:1];
                        else begin
                            early <= edge_code;
                            code  <= '0;
                        end
                    end else if (code == (up ? HIGHEST_CODE : LOWEST_CODE)) begin
                        phase <= IDLE;
                        code  <= '0;
                        error <= 1'b1;
                    end else begin
                        code <= next;
                    end
                default: ;
            endcase
        end
    end

endmodule
