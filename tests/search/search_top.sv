// ----------------------------------------------------------------------------
// search_top.sv  gp_logic with its 10 MHz clock for the search bench
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module search_top #(
    parameter int FRAME_UNITS  = 1000,
    parameter int SETTLE_UNITS = 4000,
    parameter int RESET_CYCLES = 16,
    parameter int START_CODE   = 8
) (
    input  logic       rst_n,
    input  logic [9:0] adc_data,
    input  logic       adc_done,
    output logic       clk,
    output logic       adc_start,
    output logic       pd_rst,
    output logic       tp,
    output logic [5:0] code,
    output logic       mode,
    output logic       settled
);

    // The clock runs here and not in cocotb. A cocotb clock wakes Python at
    // every edge and made this bench about three and a half times slower.
    initial clk = 1'b0;
    always #50 clk = !clk;

    gp_logic #(
        .FRAME_UNITS  (FRAME_UNITS),
        .SETTLE_UNITS (SETTLE_UNITS),
        .RESET_CYCLES (RESET_CYCLES),
        .START_CODE   (START_CODE)
    ) logic_block (
        .clk       (clk),
        .rst_n     (rst_n),
        .adc_data  (adc_data),
        .adc_done  (adc_done),
        .adc_start (adc_start),
        .pd_rst    (pd_rst),
        .tp        (tp),
        .code      (code),
        .mode      (mode),
        .settled   (settled)
    );

endmodule
