// ----------------------------------------------------------------------------
// activity_tb.sv  switching record of gp_logic for the power report
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The routed netlist runs with the product's counts, none shortened, and
// the bench clock of 10 MHz, from reset through the first two estimates at
// codes 8 and 6 and the comparison between them: a conversion every frame,
// a test frame and the arithmetic after it in each estimate.
module activity_tb;

    localparam int ESTIMATES = 2;
    localparam int LATENCY   = 4;
    localparam int REST      = 300;
    localparam int TEST      = 96;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [9:0] adc_data = 10'd0;
    logic       adc_done = 1'b0;
    logic       adc_start, pd_rst, tp, mode, settled;
    logic [5:0] code;

    gp_logic logic_block (.*);

    always #50 clk = !clk;

    // ---- ADC ----
    // Baseline readings spread over a few LSB about the rest level, drawn
    // from a 16-bit LFSR, like the held noise near the least-noise code.
    logic [15:0] lfsr = 16'hace1;
    logic [3:0]  spread_bits;

    always @(posedge clk) begin
        if (adc_start) begin
            repeat (LATENCY) begin
                @(posedge clk);
                lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            end
            spread_bits = lfsr[3:0];
            #25 adc_data = 10'(REST - 3 + spread_bits[0] + spread_bits[1] + spread_bits[2] + spread_bits[3]
                               + (spread_bits[0] & spread_bits[3] ? 3 : 0) + (mode ? TEST : 0));
            adc_done = 1'b1;
            @(posedge clk);
            #25 adc_done = 1'b0;
        end
    end

    // ---- record ----
    int tests = 0;

    always @(posedge tp)
        tests++;

    initial begin
        $dumpfile("activity.vcd");
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        $dumpvars(0, activity_tb.logic_block);
        wait (tests == ESTIMATES);
        @(posedge adc_done);
        repeat (200) @(posedge clk);
        $dumpflush;
        $display("activity_cycles = %0d", $time / 100);
        $finish;
    end

endmodule
