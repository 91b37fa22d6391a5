// ----------------------------------------------------------------------------
// system_top.sv  gp_logic in ngspice's d_cosim, with the chip's ADC as a model
// ----------------------------------------------------------------------------
// One input vector and one output vector (known traps 2.7): the nodes of a
// vector map in declaration order, so the first node of each bracket in
// benches/system.sp is the most significant bit here.
//
//   in  [11:0] = {clk, rst_n, data[9:0]}
//   out [10:0] = {adc_start, pd_rst, tp, code[5:0], mode, settled}
//
// The ADC is the chip's, outside the IP, so it is a model: the deck
// quantises out to data[9:0], floor((out - 0.2 V) / (0.8 V / 1024)) clipped
// to 0 to 1023, as gourdpulse.model.adc, and the wrapper answers adc_start
// as the search bench's ADC does (tests/search/search_bench.py,
// ADC_LATENCY = 4): it takes data[9:0] and drives it with a one-cycle
// adc_done half a cycle before the fourth rising edge after adc_start. The
// detector holds out from release to the next pd_rst, so the word is that
// of the held level.
//
// The time unit and precision are both 1 ns, and every delay here is a
// whole number of them.
//
// The wrapper writes what the logic took to system_log.txt in the run's
// folder, for gourdpulse/system.py (times in ns):
//   conv  TIME CODE MODE WORD   a conversion taken by the logic
//   height TIME HEIGHT          the logic's test height, quarter LSB
//   unknown TIME BITS           an output bit X or Z at a sample point
`timescale 1ns/1ns

module system_top #(
    parameter int  FRAMES      = 16,
    parameter int  ADC_LATENCY = 4,
    parameter real CLOCK_NS    = 100.0
) (
    input  wire [11:0] in,
    output wire [10:0] out
);

    wire       clk   = in[11];
    wire       rst_n = in[10];
    wire [9:0] data  = in[9:0];

    logic [9:0] adc_data;
    logic       adc_done;
    wire        adc_start, pd_rst, tp, mode, settled;
    wire  [5:0] code;

    gp_logic #(.FRAMES(FRAMES)) u_logic (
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

    assign out = {adc_start, pd_rst, tp, code, mode, settled};

    // ---- ADC ----
    initial begin
        adc_data = '0;
        adc_done = 1'b0;
    end

    always @(posedge adc_start) begin
        #((ADC_LATENCY - 0.5) * CLOCK_NS);
        adc_data = data;
        adc_done = 1'b1;
        #(CLOCK_NS);
        adc_done = 1'b0;
    end

    // ---- record of what the logic took ----
    integer log_file;
    logic   height_due;
    initial begin
        log_file   = $fopen("system_log.txt", "w");
        height_due = 1'b0;
    end

    // The logic takes adc_data at the rising edge that sees adc_done; the
    // height register is written at that edge and read at the falling one.
    always @(posedge clk) begin
        if (rst_n === 1'b1 && adc_done === 1'b1) begin
            $fdisplay(log_file, "conv %0d %0d %0d %0d", $time, u_logic.code, u_logic.mode, adc_data);
            $fflush(log_file);
            height_due <= (u_logic.mode === 1'b1);
        end
    end

    // Every output is a register, so the falling edge is a sample point
    // half a cycle from any change.
    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (height_due) begin
                $fdisplay(log_file, "height %0d %0d", $time, u_logic.height);
                $fflush(log_file);
                height_due <= 1'b0;
            end
            if (^{adc_start, pd_rst, tp, code, mode, settled} === 1'bx)
            begin
                $fdisplay(log_file, "unknown %0d %b", $time, {adc_start, pd_rst, tp, code, mode, settled});
                $fflush(log_file);
            end
        end
    end

endmodule
