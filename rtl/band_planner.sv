module band_planner #(
    parameter int GAIN = 4914
) (
    input  logic         ref_clk,
    input  logic         ref_reset_n,
    input  logic         start,
    input  logic [167:0] counts,
    input  logic         calibration_swallow,
    input  logic         run_swallow,
    input  logic signed [20:0] drift,
    output logic         done,
    output logic         found,
    output logic [1:0]   best_band,
    output logic [1:0]   best_tap,
    output logic [5:0]   best_code,
    output logic         code_write,
    output logic [1:0]   code_band,
    output logic [5:0]   code_value
);

    localparam int FRACTION = 8;
    localparam int SPAN = 1 << FRACTION;
    localparam int STEPS = FRACTION + 1;

    typedef enum logic [2:0] {
        IDLE,
        LOAD,
        INNER,
        OUTER,
        SLOPE,
        DIVIDE,
        RESULT
    } state_t;

    state_t             state;
    logic [1:0]         band;
    logic [3:0]         step;
    logic signed [20:0] curve_linear;
    logic signed [21:0] curve_square;
    logic signed [39:0] curve_base;
    logic signed [9:0]  low;
    logic signed [9:0]  high;
    logic signed [9:0]  middle;
    logic signed [31:0] inner;
    logic signed [31:0] slope;
    logic [31:0]        remainder;
    logic [31:0]        divisor;
    logic [6:0]         quotient;
    logic [2:0]         bit_index;
    logic               eligible;
    logic [8:0]         best_distance;

    logic [13:0]        count_low;
    logic [13:0]        count_middle;
    logic [13:0]        count_high;
    logic [18:0]        scaled_low;
    logic [18:0]        scaled_middle;
    logic [18:0]        scaled_high;
    logic [18:0]        target;
    logic signed [20:0] goal;
    logic signed [31:0] multiplicand;
    logic signed [9:0]  multiplier;
    logic signed [41:0] product;
    logic signed [41:0] curve_value;
    logic signed [31:0] slope_next;
    logic [31:0]        numerator;
    logic [38:0]        shifted_divisor;
    logic [8:0]         distance;

    function automatic logic [18:0] scale(input logic [13:0] count, input logic swallow);
        return swallow ? ({count, 5'b0} - 19'(count)) : ({count, 5'b0} - {count, 1'b0});
    endfunction

    assign count_low     = counts[14 * (3 * band + 0) +: 14];
    assign count_middle  = counts[14 * (3 * band + 1) +: 14];
    assign count_high    = counts[14 * (3 * band + 2) +: 14];
    assign scaled_low    = scale(count_low, calibration_swallow);
    assign scaled_middle = scale(count_middle, calibration_swallow);
    assign scaled_high   = scale(count_high, calibration_swallow);
    assign target        = run_swallow ? 19'(31 * 8192) : 19'(30 * 8192);

    // After a band step the curves have moved by the drift that the confirm window measured,
    // so the crossing is sought where the stored curve reads the target less that drift.
    assign goal          = $signed({2'b00, target}) - drift;

    // shared multiplier
    always_comb begin
        multiplicand = 32'(curve_square);
        multiplier   = middle;
        if (state == OUTER)
            multiplicand = inner;
        else if (state == SLOPE)
            multiplier = low;
    end

    assign product     = 42'(multiplicand) * 42'(multiplier);
    assign curve_value = 42'(curve_base) + product;
    assign slope_next  = -(32'(curve_linear) <<< FRACTION) - 32'(product <<< 1);
    assign numerator   = run_swallow ? 32'(2 * GAIN * 31 * 2 * SPAN) : 32'(2 * GAIN * 30 * 2 * SPAN);
    assign shifted_divisor = 39'(divisor) << bit_index;
    assign distance    = low[9] ? 9'(-low) : 9'(low);

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            state         <= IDLE;
            band          <= '0;
            step          <= '0;
            curve_linear  <= '0;
            curve_square  <= '0;
            curve_base    <= '0;
            low           <= '0;
            high          <= '0;
            middle        <= '0;
            inner         <= '0;
            slope         <= '0;
            remainder     <= '0;
            divisor       <= '0;
            quotient      <= '0;
            bit_index     <= '0;
            eligible      <= 1'b0;
            best_distance <= '0;
            done          <= 1'b0;
            found         <= 1'b0;
            best_band     <= '0;
            best_tap      <= 2'd1;
            best_code     <= '0;
            code_write    <= 1'b0;
            code_band     <= '0;
            code_value    <= '0;
        end else begin
            done       <= 1'b0;
            code_write <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        band          <= '0;
                        found         <= 1'b0;
                        best_distance <= 9'(SPAN + 1);
                        state         <= LOAD;
                    end

                // parabola through the taps, in counts times the calibration ratio
                LOAD: begin
                    curve_linear <= 21'(scaled_high) - 21'(scaled_low);
                    curve_square <= 22'(scaled_high) + 22'(scaled_low) - 22'({scaled_middle, 1'b0});
                    curve_base   <= (40'($signed({1'b0, scaled_middle})) - 40'(goal)) <<< (2 * FRACTION + 1);
                    low          <= 10'(-SPAN);
                    high         <= 10'(SPAN);
                    middle       <= '0;
                    step         <= '0;
                    // frequency falls as tune rises, so the low tap must count at or above the target
                    if ($signed({2'b00, scaled_low}) >= goal && $signed({2'b00, scaled_high}) <= goal)
                        state <= INNER;
                    else
                        state <= RESULT;
                    eligible <= 1'b0;
                end

                // bisection for the crossing, SPAN steps to a tap
                INNER: begin
                    inner <= (32'(curve_linear) <<< FRACTION) + 32'(product);
                    state <= OUTER;
                end

                OUTER: begin
                    if (curve_value > 0)
                        low <= middle;
                    else
                        high <= middle;
                    step <= step + 4'd1;
                    if (step == 4'(STEPS - 1))
                        state <= SLOPE;
                    else begin
                        middle <= curve_value > 0 ? 10'((11'(middle) + 11'(high)) >>> 1)
                                                  : 10'((11'(low) + 11'(middle)) >>> 1);
                        state  <= INNER;
                    end
                end

                // slope at the crossing and the code's division
                SLOPE: begin
                    slope     <= slope_next;
                    divisor   <= 32'(slope_next) << 1;
                    remainder <= numerator + 32'(slope_next);
                    quotient  <= '0;
                    bit_index <= 3'd6;
                    if (slope_next > 0 && (numerator + 32'(slope_next)) < (39'(slope_next) << 8))
                        state <= DIVIDE;
                    else
                        state <= RESULT;
                end

                DIVIDE: begin
                    if (39'(remainder) >= shifted_divisor) begin
                        remainder           <= remainder - 32'(shifted_divisor);
                        quotient[bit_index] <= 1'b1;
                    end
                    bit_index <= bit_index - 3'd1;
                    if (bit_index == '0) begin
                        eligible <= 1'b1;
                        state    <= RESULT;
                    end
                end

                RESULT: begin
                    if (eligible && quotient >= 7'd1 && quotient <= 7'd63) begin
                        code_write <= 1'b1;
                        code_band  <= band;
                        code_value <= quotient[5:0];
                        if (distance < best_distance) begin
                            best_distance <= distance;
                            found         <= 1'b1;
                            best_band     <= band;
                            best_code     <= quotient[5:0];
                            best_tap      <= low < -10'(SPAN / 2) ? 2'd0 : (low > 10'(SPAN / 2) ? 2'd2 : 2'd1);
                        end
                    end
                    if (band == 2'd3) begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end else begin
                        band  <= band + 2'd1;
                        state <= LOAD;
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
