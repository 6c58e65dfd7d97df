// Reset test of band_search (Icarus): every output bit must be known (no x or z) once reset is
// asserted, while it is held, after it is released, and through a search that a second reset
// cuts short. Each sample prints `sample <time_ns> <band> <hold_mid> <busy> <done>` in binary, so
// that an unknown bit shows as x or z; diatank.logic counts them. Ends with `samples = N`.
`timescale 1ns / 1ps
module tb_reset;
    localparam real T_CLK = 25.0;           // ns, 40 MHz
    localparam real T_VCO = 13.3333;        // ns: 2.40 GHz / 32

    logic        clk = 1'b0, start = 1'b0, vco_div = 1'b0;
    logic        rst_n;                     // unknown until the test asserts it
    logic [15:0] target = 16'd2400;
    logic [2:0]  band;
    logic        hold_mid, busy, done;
    int          samples = 0;

    band_search dut (.*);

    always #(T_CLK / 2) clk = ~clk;
    initial begin
        #1.7;
        forever #(T_VCO / 2) vco_div = ~vco_div;
    end

    task automatic sample;
        $display("sample %.3f %b %b %b %b", $realtime, band, hold_mid, busy, done);
        samples++;
    endtask

    initial begin
        // power-up: reset asserted before the first clk edge (outputs known at once), then held
        #1.0  rst_n = 1'b0;
        #0.5  sample();                     // 0.5 ns after assertion, before any clk edge
        #3.0  sample();
        #100  sample();
        #400  sample();
        // released off a clk edge; known just after, and for 200 cycles
        #3.7  rst_n = 1'b1;
        #0.5  sample();
        repeat (200) begin @(negedge clk); sample(); end
        // a search, sampled every 50 cycles, then cut by a reset asserted mid-window
        start = 1'b1; @(negedge clk); start = 1'b0;
        repeat (40) begin repeat (50) @(negedge clk); sample(); end
        #6.1  rst_n = 1'b0;
        #0.5  sample();
        repeat (20) begin @(negedge clk); sample(); end
        #2.9  rst_n = 1'b1;
        #0.5  sample();
        repeat (20) begin @(negedge clk); sample(); end
        // a whole search after the second reset, to its end
        start = 1'b1; @(negedge clk); start = 1'b0;
        repeat (120) begin repeat (50) @(negedge clk); sample(); end
        $display("samples = %0d", samples);
        $finish;
    end
endmodule
