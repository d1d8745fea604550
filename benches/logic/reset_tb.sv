// ------------------------------------------------------------------------------
// reset_tb.sv : stage encoder outputs known after reset
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF    = 50.0;
    localparam real RELEASE = 20.0;
    localparam int  SEED    = 2027;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic [5:0] therm = 'x;
    logic [2:0] code;
    logic       over_range;

    stage_encoder dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .therm      (therm),
        .code       (code),
        .over_range (over_range)
    );

    always #(HALF) clk = ~clk;

    // ---------------------------------------------------------------- unknown bits
    int         checks  = 0;
    logic [3:0] unknown = '0;

    function automatic logic [3:0] unknown_bits();
        logic [3:0] outputs;
        logic [3:0] found;
        outputs = {over_range, code};
        found   = '0;
        for (int k = 0; k < 4; k++)
            found[k] = outputs[k] !== 1'b0 && outputs[k] !== 1'b1;
        return found;
    endfunction

    task automatic look();
        checks++;
        unknown |= unknown_bits();
    endtask

    // ---------------------------------------------------------------- sequence
    int         seed = SEED;
    logic [3:0] at_power_up;

    initial begin
        // power-up with therm unknown and the clock running
        repeat (3) @(negedge clk);
        at_power_up = unknown_bits();
        $display("before reset: %0d unknown output bits", $countones(at_power_up));

        // assertion clears without a clock edge
        #(RELEASE) rst_n = 1'b0;
        #1 look();

        // held through rising edges, therm unknown and then random
        repeat (2) begin
            @(negedge clk);
            look();
        end
        repeat (3) begin
            @(negedge clk);
            therm = 6'($random(seed));
            look();
        end

        // release with therm unknown, up to the next capture
        @(negedge clk);
        therm = 'x;
        look();
        #(RELEASE) rst_n = 1'b1;
        #1 look();
        #(HALF - RELEASE - 2) look();

        $display("reset test: %0d checks, %0d unknown output bits", checks, $countones(unknown));
        $finish;
    end

endmodule
