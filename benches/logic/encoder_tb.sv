// ------------------------------------------------------------------------------
// encoder_tb.sv : self-checking stage encoder testbench, counting model
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module encoder_tb;

    localparam real HALF    = 50.0;     // 10 MHz clk
    localparam real DECIDE  = 2.0;      // therm settles this long after the fall of clk
    localparam real RELEASE = 20.0;     // reset edges, clear of both clk edges
    localparam int  SEED    = 1013;
    localparam int  SAMPLES = 4000;
    localparam int  SHOWN   = 20;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic [5:0] therm = '0;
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

    // ---------------------------------------------------------------- model
    // Every pair counts therm[i] + therm[i+3] - 1, a bubble included, so D is
    // the number of set bits less three whatever their order.
    function automatic logic [2:0] expected_code(input logic [5:0] pattern);
        return 3'($countones(pattern) - 3);
    endfunction

    function automatic logic expected_over(input logic [5:0] pattern);
        return pattern != 6'((1 << $countones(pattern)) - 1);
    endfunction

    // the comparators' pattern one capture back, and what it must give
    logic [5:0] held,   source;
    logic [2:0] want_code;
    logic       want_over;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held      <= 6'b000111;
            source    <= 6'b000111;
            want_code <= '0;
            want_over <= 1'b0;
        end else begin
            held      <= therm;
            source    <= held;
            want_code <= expected_code(held);
            want_over <= expected_over(held);
        end
    end

    // ---------------------------------------------------------------- checker
    bit checking = 1'b0;
    int vectors  = 0;
    int failures = 0;

    always @(negedge clk) begin
        if (checking) begin
            vectors++;
            if (code !== want_code || over_range !== want_over) begin
                failures++;
                if (failures <= SHOWN)
                    $display("mismatch at %0.1f ns: therm %b reset %b gave code %b over_range %b, expected %b %b",
                             $realtime, source, rst_n, code, over_range, want_code, want_over);
            end
        end
    end

    // ---------------------------------------------------------------- stimulus
    task automatic apply(input logic [5:0] pattern);
        @(negedge clk);
        #(DECIDE) therm = pattern;
    endtask

    task automatic pulse_reset(input int cycles);
        @(negedge clk);
        #(RELEASE) rst_n = 1'b0;
        repeat (cycles) @(negedge clk);
        #(RELEASE) rst_n = 1'b1;
    endtask

    int          seed = SEED;
    logic [31:0] draw;

    initial begin
        #1 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #(RELEASE) rst_n = 1'b1;
        checking = 1'b1;

        // every pattern, in order
        for (int pattern = 0; pattern < 64; pattern++)
            apply(6'(pattern));

        // random patterns, half of them clean codes, with resets between
        for (int n = 0; n < SAMPLES; n++) begin
            draw = $random(seed);
            if (draw[31:24] < 8'd3)
                pulse_reset(1 + draw[23:22]);
            if (draw[0])
                apply(6'((1 << (draw[10:8] % 7)) - 1));
            else
                apply(draw[6:1]);
        end

        repeat (3) apply(therm);
        checking = 1'b0;
        $display("encoder test: %0d vectors, %0d failures", vectors, failures);
        $finish;
    end

endmodule
