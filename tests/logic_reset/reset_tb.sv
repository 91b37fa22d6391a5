// ----------------------------------------------------------------------------
// reset_tb.sv  unknown outputs of gp_logic after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    localparam int CYCLES  = 4000;
    localparam int LATENCY = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [9:0] adc_data = 10'd0;
    logic       adc_done = 1'b0;
    logic       adc_start, pd_rst, tp, mode, settled;
    logic [5:0] code;

    gp_logic dut (.*);

    always #50 clk = !clk;

    // ---- outputs as one vector ----
    logic [10:0] outputs;
    logic [10:0] unknown;
    assign outputs = {adc_start, pd_rst, tp, code, mode, settled};

    task automatic sample;
        for (int bit_index = 0; bit_index < 11; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
    endtask

    // ---- ADC ----
    // A fixed reading keeps the sequencer stepping through its frames.
    always @(posedge clk) begin
        if (adc_start) begin
            repeat (LATENCY) @(posedge clk);
            #25 adc_data = 10'd300;
            adc_done = 1'b1;
            @(posedge clk);
            #25 adc_done = 1'b0;
        end
    end

    // ---- reset, release and the first cycles ----
    initial begin
        unknown = '0;
        #10 rst_n = 1'b0;
        #1 sample();
        repeat (4) @(negedge clk) sample();
        rst_n = 1'b1;
        #1 sample();
        if (code !== 6'd8)
            $display("reset_tb: code %b after reset, not 8", code);
        repeat (CYCLES) begin
            @(posedge clk) #1 sample();
            @(negedge clk) sample();
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
