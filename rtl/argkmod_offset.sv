// ======================================================================
// argkmod_offset.sv  offset correlator, accumulator and ODAC code
// ======================================================================

module argkmod_offset #(
    parameter int WINDOW_LOG2 = 2
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       sample,
    input  logic       cycle_end,
    input  logic       bs,
    input  logic       dmod,
    input  logic       period_start,
    input  logic       period_end,
    input  logic [8:0] place,
    input  logic       enable,
    input  logic       preset,
    input  logic [6:0] preset_code,
    output logic [5:0] selp,
    output logic [5:0] seln
);

    if (WINDOW_LOG2 < 0 || WINDOW_LOG2 > 6) begin : window_check
        $error("argkmod_offset: WINDOW_LOG2 is %0d, it must lie in 0 to 6", WINDOW_LOG2);
    end

    // ------------------------------------------------------------------
    // Window constants
    // ------------------------------------------------------------------
    localparam int WINDOW      = 1 << (WINDOW_LOG2 + 10);
    localparam int SUM_WIDTH   = WINDOW_LOG2 + 16;
    localparam int ONES_WIDTH  = WINDOW_LOG2 + 10;
    localparam int PERIOD_BITS = (WINDOW_LOG2 > 0) ? WINDOW_LOG2 : 1;
    localparam int LAST_PERIOD = (1 << WINDOW_LOG2) - 1;

    // Overload when 20 O < W or 20 O > 19 W. W is never a multiple of 20,
    // so the bounds are whole counts. The ones count is one bit short and
    // reads an all-ones window as 0, which is an overload as well.
    localparam int ONES_LOW  = (WINDOW - 1) / 20;
    localparam int ONES_HIGH = (19 * WINDOW) / 20 + 1;

    // Accumulator rails, +-63 LSB with 8 fraction bits; a window moves it
    // by at most 4 counts of 1/8 LSB
    localparam int LIMIT = 63 * 256;
    localparam int BOUND = 256;

    // ------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------
    // weighted holds twice the window's excess in 1/32 of a count, and the
    // accumulator the offset in 1/256 LSB
    logic                        enable_last;
    logic                        counting;
    logic                        window_done;
    logic [PERIOD_BITS-1:0]      periods;
    logic signed [SUM_WIDTH-1:0] weighted;
    logic [ONES_WIDTH-1:0]       ones_count;
    logic signed [14:0]          accumulator;
    logic [7:0]                  dither;

    // ------------------------------------------------------------------
    // Window control, at the sample strobe
    // ------------------------------------------------------------------
    // A change of enable abandons the window, and a new one opens at a
    // period start with enable high.
    logic keep, open, active, last, clear;
    logic take_bit, take_one, take_period;

    assign keep   = counting && (enable == enable_last);
    assign open   = enable && period_start && !keep;
    assign active = keep || open;
    assign last   = active && period_end && (periods == PERIOD_BITS'(LAST_PERIOD));

    // The strobe is folded into the increments, which keeps the counters
    // free of hold multiplexers.
    assign clear       = sample && open;
    assign take_bit    = sample && active;
    assign take_one    = sample && active && bs;
    assign take_period = sample && active && period_end;

    // Each bit weighs 1/32 to 32/32 of a count by its place in the half
    // period, rising over the first 32 cycles and falling over the last
    // 32, so that the loop state at a DMOD edge hardly reaches the count.
    // Windows start at a period start, so the place is the low bits of
    // the cycle counter.
    logic [5:0]                  share;
    logic signed [SUM_WIDTH-1:0] term;

    always_comb begin
        if (place[8:5] == 4'd0)
            share = {1'b0, place[4:0]} + 6'd1;
        else if (place[8:5] == 4'hf)
            share = {1'b0, ~place[4:0]} + 6'd1;
        else
            share = 6'd32;
        if (!take_bit)
            term = '0;
        else if (bs ^ dmod)
            term = SUM_WIDTH'(share);
        else
            term = -SUM_WIDTH'(share);
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            enable_last <= 1'b0;
            counting    <= 1'b0;
            window_done <= 1'b0;
            periods     <= '0;
            weighted    <= '0;
            ones_count  <= '0;
        end else begin
            if (sample) begin
                enable_last <= enable;
                counting    <= active && !last;
                window_done <= last;
            end
            weighted   <= (clear ? '0 : weighted) + term;
            ones_count <= (clear ? '0 : ones_count) + ONES_WIDTH'(take_one);
            periods    <= (clear ? '0 : periods) + PERIOD_BITS'(take_period);
        end
    end

    // ------------------------------------------------------------------
    // Window update, at the end of the window's last cycle
    // ------------------------------------------------------------------
    logic               overload;
    logic signed [8:0]  change;
    logic signed [15:0] sum;
    logic signed [14:0] level;

    assign overload = (ones_count <= ONES_WIDTH'(ONES_LOW)) || (ones_count >= ONES_WIDTH'(ONES_HIGH));

    always_comb begin
        // the weighted sum is even, so halving it is exact
        if (weighted < -SUM_WIDTH'(BOUND))
            change = -9'sd128;
        else if (weighted > SUM_WIDTH'(BOUND))
            change = 9'sd128;
        else
            change = 9'(weighted >>> 1);

        sum = 16'(accumulator) + 16'(change);
        if (!window_done || overload)
            level = accumulator;
        else if (sum > 16'(LIMIT))
            level = 15'(LIMIT);
        else if (sum < -16'(LIMIT))
            level = -15'(LIMIT);
        else
            level = 15'(sum);
    end

    // ------------------------------------------------------------------
    // Dither of the fraction and the code of the next cycle
    // ------------------------------------------------------------------
    // For a negative code the magnitude is ~integer + 1 - carry, so one
    // incrementer serves both signs.
    logic [8:0] dither_sum;
    logic       negative;
    logic [5:0] magnitude;

    assign dither_sum = {1'b0, dither} + {1'b0, level[7:0]};
    assign negative   = level[14];
    assign magnitude  = (level[13:8] ^ {6{negative}}) + 6'(dither_sum[8] ^ negative);

    // A positive code cancels a positive mismatch at SENP through seln.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            accumulator <= '0;
            dither      <= '0;
            selp        <= 6'd0;
            seln        <= 6'd0;
        end else if (cycle_end) begin
            accumulator <= level;
            if (preset) begin
                selp <= preset_code[6] ? preset_code[5:0] : 6'd0;
                seln <= preset_code[6] ? 6'd0 : preset_code[5:0];
            end else begin
                dither <= dither_sum[7:0];
                selp   <= negative ? magnitude : 6'd0;
                seln   <= negative ? 6'd0 : magnitude;
            end
        end
    end

endmodule
