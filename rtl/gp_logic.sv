// ----------------------------------------------------------------------------
// gp_logic.sv  frame sequencer and least-noise code search
// ----------------------------------------------------------------------------
module gp_logic #(
    parameter int FRAME_UNITS  = 1000,
    parameter int SETTLE_UNITS = 4000,
    parameter int RESET_CYCLES = 16,
    parameter int START_CODE   = 8,
    // Baseline frames of an estimate: a power of two, 4 to 256. The mean
    // divides by it with shifts; the system bench shortens it.
    parameter int FRAMES       = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] adc_data,
    input  logic       adc_done,
    output logic       adc_start,
    output logic       pd_rst,
    output logic       tp,
    output logic [5:0] code,
    output logic       mode,
    output logic       settled
);

    // ---- sizes ----
    localparam int FRAME_BITS = $clog2(FRAMES);
    localparam int HOLDS      = 4;
    localparam int SHRINK     = 6;
    localparam int TIME_WIDTH = $clog2((SETTLE_UNITS > FRAME_UNITS ? SETTLE_UNITS : FRAME_UNITS) + 64);

    typedef enum logic [3:0] {
        SETTLE, RESET, FRAME, CONVERT, WALK, SCALE, FIGURE, COMPARE, DECIDE
    } state_t;

    // ---- sequencer ----
    state_t                  state;
    logic [TIME_WIDTH-1:0]   timer;
    logic [8:0]              frame;
    logic                    probing;

    // ---- readings ----
    logic [9:0]              reference;
    logic                    reference_valid;
    logic signed [15:0]      deviation_sum;
    logic [16:0]             spread;
    logic [8:0]              below [4];
    logic signed [13:0]      height;

    // ---- arithmetic ----
    logic signed [1:0]       walk;
    logic [3:0]              bit_index;
    logic                    half;
    logic signed [28:0]      product;

    // ---- figure of the present code ----
    logic [15:0]             spread_base;
    logic [11:0]             height_base;
    logic                    valid_base;

    // ---- search ----
    logic [5:0]              base;
    logic                    up;
    logic [1:0]              halvings;
    logic                    moved;
    logic                    moved_up;
    logic [2:0]              holds;
    logic [2:0]              wide_holds;

    // ---- reading against the reference ----
    logic signed [10:0]      offset;
    logic signed [7:0]       deviation;
    logic [7:0]              magnitude;
    logic signed [19:0]      height_full;

    always_comb begin
        offset = $signed({1'b0, adc_data}) - $signed({1'b0, reference_valid ? reference : adc_data});
        if (offset > 11'sd127)
            deviation = 8'sd127;
        else if (offset < -11'sd128)
            deviation = -8'sd128;
        else
            deviation = offset[7:0];
        magnitude   = deviation[7] ? 8'(-deviation) : 8'(deviation);
        height_full = ($signed({{9{offset[10]}}, offset}) <<< FRAME_BITS) - {{4{deviation_sum[15]}}, deviation_sum};
    end

    // ---- mean inside the window ----
    // The mean lies deviation_sum / FRAMES above the reference. The sum of
    // absolute deviations is linear between whole readings, so it is exact
    // from the floor of the mean, walked to from the reference with the
    // counts below each level, plus the remainder times the slope there.
    // A mean more than two readings from the reference is taken at the edge
    // of the window.
    logic signed [7:0]       mean_floor;
    logic signed [1:0]       corner;
    logic [7:0]              remainder;
    logic signed [9:0]       slope;
    logic signed [1:0]       walk_index;
    logic signed [9:0]       walk_slope;

    always_comb begin
        mean_floor = 8'(deviation_sum >>> FRAME_BITS);
        if (mean_floor < -8'sd2) begin
            corner    = -2'sd2;
            remainder = 8'd0;
        end else if (mean_floor > 8'sd1) begin
            corner    = 2'sd1;
            remainder = 8'((FRAMES - 1) << (8 - FRAME_BITS));
        end else begin
            corner    = mean_floor[1:0];
            remainder = 8'(deviation_sum[FRAME_BITS-1:0]) << (8 - FRAME_BITS);
        end
        // below[] is indexed by the level plus two
        slope      = $signed({below[{!corner[1], corner[0]}], 1'b0}) - 10'(FRAMES);
        walk_index = (walk < corner) ? walk : walk - 2'sd1;
        walk_slope = $signed({below[{!walk_index[1], walk_index[0]}], 1'b0}) - 10'(FRAMES);
    end

    // ---- figure for the comparison ----
    // Sum of absolute deviations and test height, both with two fractional bits.
    logic signed [19:0]      spread_full;
    logic [15:0]             spread_now;
    logic [11:0]             height_now;
    logic                    valid_now;

    always_comb begin
        spread_full = $signed({1'b0, spread, 2'b00}) + 20'(product >>> 6);
        if (spread_full < 0)
            spread_now = '0;
        else if (spread_full > 20'sd65535)
            spread_now = '1;
        else
            spread_now = spread_full[15:0];
        valid_now  = height > 0;
        height_now = (height > 14'sd4095) ? 12'hfff : height[11:0];
    end

    // ---- perturbed code ----
    logic [5:0]              step;
    logic [5:0]              probe;
    logic                    probe_up;

    // Before the first halving the step is at least 2, so that a climb from
    // the low codes is judged over two codes, whose figures differ by more
    // than the noise of an estimate. Each halving rounds up, and after the
    // second the step is 1 at codes 1 to 19, where the search can settle.
    always_comb begin
        case (halvings)
            2'd0:    step = (base[5:2] < 4'd2) ? 6'd2 : 6'(base[5:2]);
            2'd1:    step = 6'(({1'b0, base[5:2]} + 5'd1) >> 1);
            default: step = 6'(({2'b0, base[5:2]} + 6'd3) >> 2);
        endcase
        if (step == 6'd0)
            step = 6'd1;
        probe_up = up;
        if (up) begin
            if (base == 6'd63) begin
                probe    = base - step;
                probe_up = 1'b0;
            end else if ({1'b0, base} + {1'b0, step} > 7'd63)
                probe = 6'd63;
            else
                probe = base + step;
        end else begin
            if (base == 6'd1) begin
                probe    = base + step;
                probe_up = 1'b1;
            end else if (base <= step)
                probe = 6'd1;
            else
                probe = base - step;
        end
    end

    // ---- shift and add ----
    // One adder serves the remainder product and both cross products. A
    // cross product takes two cycles a bit: shift and add the probe's term,
    // then subtract the present code's.
    logic signed [28:0]      addend;
    logic signed [28:0]      product_next;

    always_comb begin
        addend = '0;
        if (state == SCALE) begin
            if (remainder[bit_index[2:0]])
                addend = 29'(slope);
        end else if (!half) begin
            if (height_base[bit_index])
                addend = 29'(spread[15:0]);
        end else if (height_now[bit_index])
            addend = -29'(spread_base);
        product_next = ((state == COMPARE && half) ? product : product <<< 1) + addend;
    end

    logic probe_wins;
    assign probe_wins = valid_now && (!valid_base || product < 0);

    // ---- timer ----
    logic settle_done;
    logic reset_done;
    logic frame_done;

    assign settle_done = timer + TIME_WIDTH'(code) >= TIME_WIDTH'(SETTLE_UNITS);
    assign reset_done  = timer == TIME_WIDTH'(RESET_CYCLES - 1);
    assign frame_done  = timer + TIME_WIDTH'(code) >= TIME_WIDTH'(FRAME_UNITS);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            timer <= '0;
        else
            case (state)
                SETTLE:  timer <= settle_done ? '0 : timer + TIME_WIDTH'(code);
                RESET:   timer <= reset_done ? '0 : timer + 1'b1;
                FRAME:   timer <= frame_done ? '0 : timer + TIME_WIDTH'(code);
                default: timer <= '0;
            endcase
    end

    // ---- clock gate ----
    // Only the timer takes every edge. The other registers are clocked in
    // the cycles where one of them can change, so any new assignment in the
    // sequencer below must be covered by active, or it is lost.
    logic active;
    logic active_clk;

    always_comb begin
        case (state)
            SETTLE:  active = settle_done;
            RESET:   active = reset_done;
            FRAME:   active = frame_done || (mode && timer == '0);
            CONVERT: active = adc_done;
            default: active = 1'b1;
        endcase
        if (adc_start || (pd_rst && tp))
            active = 1'b1;
    end

`ifdef SYNTHESIS
    sg13g2_lgcp_1 active_gate (.CLK(clk), .GATE(active), .GCLK(active_clk));
`else
    logic active_open;

    always_latch
        if (!clk)
            active_open = active;

    assign active_clk = clk && active_open;
`endif

    // ---- sequencer and search ----
    always_ff @(posedge active_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= SETTLE;
            frame           <= '0;
            probing         <= 1'b0;
            adc_start       <= 1'b0;
            pd_rst          <= 1'b1;
            tp              <= 1'b0;
            code            <= 6'(START_CODE);
            mode            <= 1'b0;
            settled         <= 1'b0;
            reference       <= '0;
            reference_valid <= 1'b0;
            deviation_sum   <= '0;
            spread          <= '0;
            for (int k = 0; k < 4; k++)
                below[k] <= '0;
            height          <= '0;
            walk            <= '0;
            bit_index       <= '0;
            half            <= 1'b0;
            product         <= '0;
            spread_base     <= '0;
            height_base     <= '0;
            valid_base      <= 1'b0;
            base            <= 6'(START_CODE);
            up              <= 1'b0;
            halvings        <= '0;
            moved           <= 1'b0;
            moved_up        <= 1'b0;
            holds           <= '0;
            wide_holds      <= '0;
        end else begin
            adc_start <= 1'b0;

            // The test charge is returned only after pd_rst has been high for
            // a cycle, because its falling edge injects the opposite charge.
            if (pd_rst)
                tp <= 1'b0;

            case (state)

                // ---- wait after a code change ----
                SETTLE:
                    if (settle_done)
                        state <= RESET;

                // ---- detector reset ----
                RESET:
                    if (reset_done) begin
                        pd_rst <= 1'b0;
                        mode   <= !settled && frame == 9'(FRAMES);
                        state  <= FRAME;
                    end

                // ---- frame of two peaking times ----
                FRAME: begin
                    if (mode && timer == '0)
                        tp <= 1'b1;
                    if (frame_done) begin
                        adc_start <= 1'b1;
                        state     <= CONVERT;
                    end
                end

                // ---- conversion and sums ----
                CONVERT: begin
                    if (adc_done) begin
                        pd_rst <= 1'b1;
                        mode   <= 1'b0;
                        state  <= RESET;
                        if (!settled && frame == 9'(FRAMES)) begin
                            height <= 14'(height_full >>> (FRAME_BITS - 2));
                            walk   <= '0;
                            state  <= WALK;
                        end else if (!settled) begin
                            if (!reference_valid) begin
                                reference       <= adc_data;
                                reference_valid <= 1'b1;
                            end
                            deviation_sum <= deviation_sum + {{8{deviation[7]}}, deviation};
                            spread        <= spread + {9'd0, magnitude};
                            for (int k = 0; k < 4; k++)
                                if (deviation <= 8'(k - 2))
                                    below[k] <= below[k] + 1'b1;
                            frame <= frame + 1'b1;
                        end
                    end
                end

                // ---- sum of deviations at the floor of the mean ----
                WALK: begin
                    if (walk < corner) begin
                        spread <= spread + 17'(walk_slope);
                        walk   <= walk + 2'sd1;
                    end else if (walk > corner) begin
                        spread <= spread - 17'(walk_slope);
                        walk   <= walk - 2'sd1;
                    end else begin
                        product   <= '0;
                        bit_index <= 4'd7;
                        state     <= SCALE;
                    end
                end

                // ---- remainder times the slope ----
                SCALE: begin
                    product <= product_next;
                    if (bit_index == 4'd0)
                        state <= FIGURE;
                    else
                        bit_index <= bit_index - 1'b1;
                end

                // ---- figure of this code ----
                FIGURE: begin
                    spread        <= {1'b0, spread_now};
                    product       <= '0;
                    deviation_sum <= '0;
                    for (int k = 0; k < 4; k++)
                        below[k] <= '0;
                    frame     <= '0;
                    reference <= reference + 10'((deviation_sum + 16'(FRAMES / 2)) >>> FRAME_BITS);
                    bit_index <= 4'd11;
                    half      <= 1'b0;
                    if (probing)
                        state <= COMPARE;
                    else
                        state <= DECIDE;
                end

                // ---- cross products ----
                // product ends as spread_probe * height_base - spread_base * height_probe.
                COMPARE: begin
                    half    <= !half;
                    product <= product_next;
                    if (half) begin
                        if (bit_index == 4'd0)
                            state <= DECIDE;
                        else
                            bit_index <= bit_index - 1'b1;
                    end
                end

                // ---- step ----
                DECIDE: begin
                    state  <= SETTLE;
                    spread <= '0;
                    if (!probing) begin
                        spread_base <= spread[15:0];
                        height_base <= height_now;
                        valid_base  <= valid_now;
                        code        <= probe;
                        up          <= probe_up;
                        probing     <= 1'b1;
                    end else begin
                        probing <= 1'b0;
                        if (probe_wins) begin
                            // After every move the lower side is probed first,
                            // so that a tie of figures goes to the lower code.
                            base     <= code;
                            up       <= 1'b0;
                            moved    <= 1'b1;
                            moved_up <= up;
                            if (moved && moved_up == up) begin
                                holds      <= '0;
                                wide_holds <= '0;
                            end
                        end else begin
                            // The present code won: probe the other side next.
                            code <= base;
                            up   <= !up;
                            if (step == 6'd1) begin
                                if (holds == 3'(HOLDS - 1))
                                    settled <= 1'b1;
                                holds <= holds + 1'b1;
                            end else if (wide_holds == 3'(SHRINK - 1)) begin
                                wide_holds <= '0;
                                if (halvings != 2'd2)
                                    halvings <= halvings + 1'b1;
                            end else
                                wide_holds <= wide_holds + 1'b1;
                        end
                    end
                end

                default: state <= SETTLE;
            endcase
        end
    end

endmodule
