// ------------------------------------------------------------------------------
// stage_encoder.sv : thermometer decision to two's complement stage code
// ------------------------------------------------------------------------------
module stage_encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] therm,
    output logic [2:0] code,
    output logic       over_range
);

    logic [5:0] decision;
    logic [2:0] to_refp;
    logic [2:0] to_refn;
    logic [2:0] sum;
    logic       disordered;

    // ---------------------------------------------------------------- capture
    // therm holds from the decision at the fall of clk until the next one, so
    // the rising edge samples it half a period after it settles. Reset loads
    // the mid code, so the first code after reset is D = 0 and not -3.
    localparam logic [5:0] MID = 6'b000111;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) decision <= MID;
        else        decision <= therm;
    end

    // ---------------------------------------------------------------- decode
    // Pair i (therm[i], therm[i+3]) selects as the DAC decode does, so a
    // bubble gives the zero state and counts nothing.
    assign to_refp = decision[5:3] & decision[2:0];
    assign to_refn = ~(decision[5:3] | decision[2:0]);
    assign sum     = 3'(to_refp[0]) + 3'(to_refp[1]) + 3'(to_refp[2])
                   - 3'(to_refn[0]) - 3'(to_refn[1]) - 3'(to_refn[2]);

    // a set bit above a clear one
    assign disordered = |(decision[5:1] & ~decision[4:0]);

    // ---------------------------------------------------------------- outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= '0;
            over_range <= 1'b0;
        end else begin
            code       <= sum;
            over_range <= disordered;
        end
    end

endmodule
