module band_planner #(
    parameter int GAIN = 6880
) (
    input  logic         ref_clk,
    input  logic         ref_reset_n,
    input  logic         start,
    input  logic [167:0] counts,
    input  logic         calibration_swallow,
    input  logic         run_swallow,
    input  logic signed [20:0] drift,
    input  logic         confirm,
    output logic         done,
    output logic         found,
    output logic [1:0]   best_band,
    output logic [1:0]   best_tap,
    output logic [5:0]   best_code,
    output logic         code_write,
    output logic [1:0]   code_band,
    output logic [5:0]   code_value,
    output logic [1:0]   code_tap
);

    localparam int FRACTION = 8;
    localparam int SPAN = 1 << FRACTION;
    localparam int STEPS = FRACTION + 1;
    localparam int QUOTIENT_BITS = 7;

    typedef enum logic [3:0] {
        IDLE,
        LOAD,
        FIT,
        SQUARE,
        JUDGE,
        BISECT,
        SLOPE,
        DIVIDE,
        RESULT
    } state_t;

    // Widths hold every 14-bit count at N 30 or 31 and a drift within the confirm window's clamp:
    // the scaled counts below 2^19, the goal within -16383 to 516095 and k within -256 to 256.
    state_t             state;
    logic [1:0]         band;
    logic [3:0]         step;
    logic               above;
    // the band's operands, registered so that no sum starts at the count multiplexer
    logic signed [20:0] goal;
    logic signed [20:0] goal_above;
    logic signed [20:0] goal_below;
    logic [18:0]        scaled_low;
    logic [18:0]        scaled_middle;
    logic [18:0]        scaled_high;
    logic [19:0]        outer_sum;
    logic signed [9:0]  low;
    logic signed [9:0]  high;
    logic signed [9:0]  middle;
    // 2^17 (M - goal) + 2^8 c1 k + c2 k^2 stays below 2.46 * 2^36
    logic signed [38:0] curve_value;
    // the derivative below times a step of at most 128
    logic signed [37:0] step_term;
    // c2 times 4^7 at most, |c2| below 2^20
    logic signed [34:0] square_term;
    // 2^8 c1 + 2 c2 k stays below 0.61 * 2^30
    logic signed [30:0] derivative;
    // c2 times 2^8 at most
    logic signed [28:0] derivative_step;
    // the derivative at the low end, negated into the slope once the bisection ends
    logic signed [30:0] low_derivative;
    // partial remainder below twice the divisor, then the dividend's low bits and the quotient
    logic [37:0]        remainder;
    logic [2:0]         bit_index;
    logic               eligible;
    logic [8:0]         best_distance;

    logic [13:0]        count_low;
    logic [13:0]        count_middle;
    logic [13:0]        count_high;
    logic [18:0]        target;
    logic [9:0]         margin;
    logic [1:0]         tap_nearest;
    logic signed [19:0] curve_linear;
    logic signed [20:0] curve_square;
    logic [38:0]        sign_mask;
    logic [38:0]        value_step;
    logic [38:0]        value_square;
    logic [37:0]        term_square;
    logic [37:0]        step_half;
    logic [30:0]        derivative_change;
    logic [28:0]        numerator;
    logic [29:0]        dividend;
    logic [28:0]        divisor;
    logic               divisor_large;
    logic [29:0]        partial;
    logic [29:0]        difference;
    logic               fits;
    logic [8:0]         distance;

    function automatic logic [18:0] scale(input logic [13:0] count, input logic swallow);
        return swallow ? ({count, 5'b0} - 19'(count)) : ({count, 5'b0} - {count, 1'b0});
    endfunction

    assign count_low     = counts[14 * (3 * band + 0) +: 14];
    assign count_middle  = counts[14 * (3 * band + 1) +: 14];
    assign count_high    = counts[14 * (3 * band + 2) +: 14];
    assign target        = run_swallow ? 19'(31 * 8192) : 19'(30 * 8192);
    // one count of the 256-cycle confirm window, in counts of 8192 cycles times N
    assign margin        = !confirm ? 10'd0 : run_swallow ? 10'(32 * 31) : 10'(32 * 30);
    assign tap_nearest   = low < -10'(SPAN / 2) ? 2'd0 : (low > 10'(SPAN / 2) ? 2'd2 : 2'd1);

    assign curve_linear  = 20'(scaled_high) - 20'(scaled_low);
    assign curve_square  = 21'(outer_sum) - 21'({scaled_middle, 1'b0});
    assign sign_mask     = above ? '0 : '1;

    // sign-extended terms of a bisection step
    always_comb begin
        value_step        = 39'(step_term);
        value_square      = 39'(square_term);
        term_square       = 38'(square_term);
        step_half         = step_term >>> 1;
        derivative_change = 31'(derivative_step);
    end
    // GAIN * N * 2^10 stays below 2^29 for a GAIN up to 16912
    assign numerator     = run_swallow ? 29'(2 * GAIN * 31 * 2 * SPAN) : 29'(2 * GAIN * 30 * 2 * SPAN);
    // A slope of 2^29 or more exceeds the numerator and rounds to code 0, so it never divides.
    assign dividend      = numerator - low_derivative[29:0];
    assign divisor       = low_derivative[28:0];
    assign divisor_large = low_derivative[29];
    assign partial       = remainder[37:8];
    assign difference    = partial - 30'(divisor);
    assign fits          = !difference[29] && !divisor_large;
    assign distance      = low[9] ? 9'(-low) : 9'(low);

    // The parabola is evaluated at each bisection point from the last one, as its value and
    // derivative move by a power-of-two step, so every step is additions of shifted terms.
    // Held at a step of 2^k: step_term is the derivative times 2^k, square_term the square
    // coefficient times 4^k and derivative_step times 2^(k+1).
    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            state           <= IDLE;
            band            <= '0;
            step            <= '0;
            above           <= 1'b0;
            goal            <= '0;
            goal_above      <= '0;
            goal_below      <= '0;
            scaled_low      <= '0;
            scaled_middle   <= '0;
            scaled_high     <= '0;
            outer_sum       <= '0;
            low             <= '0;
            high            <= '0;
            middle          <= '0;
            curve_value     <= '0;
            step_term       <= '0;
            square_term     <= '0;
            derivative      <= '0;
            derivative_step <= '0;
            low_derivative  <= '0;
            remainder       <= '0;
            bit_index       <= '0;
            eligible        <= 1'b0;
            best_distance   <= '0;
            done            <= 1'b0;
            found           <= 1'b0;
            best_band       <= '0;
            best_tap        <= 2'd1;
            best_code       <= '0;
            code_write      <= 1'b0;
            code_band       <= '0;
            code_value      <= '0;
            code_tap        <= 2'd1;
        end else begin
            done       <= 1'b0;
            code_write <= 1'b0;
            case (state)
                // After a band step the curves have moved by the drift that the confirm window
                // measured, so the crossing is sought where the stored curve reads the target less
                // that drift. After a confirm window the crossing must also clear both outer taps by
                // one count of that window.
                IDLE:
                    if (start) begin
                        band          <= '0;
                        found         <= 1'b0;
                        best_distance <= 9'(SPAN + 1);
                        goal          <= $signed({2'b00, target}) - drift;
                        goal_above    <= $signed({2'b00, target}) - drift + $signed({11'b0, margin});
                        goal_below    <= $signed({2'b00, target}) - drift - $signed({11'b0, margin});
                        state         <= LOAD;
                    end

                // tap counts times the calibration ratio
                LOAD: begin
                    scaled_low    <= scale(count_low, calibration_swallow);
                    scaled_middle <= scale(count_middle, calibration_swallow);
                    scaled_high   <= scale(count_high, calibration_swallow);
                    low           <= 10'(-SPAN);
                    high          <= 10'(SPAN);
                    middle        <= '0;
                    step          <= '0;
                    eligible      <= 1'b0;
                    state         <= FIT;
                end

                // parabola through the taps at the middle tap, times 2 * SPAN^2
                FIT: begin
                    curve_value <= (39'($signed({1'b0, scaled_middle})) - 39'(goal)) <<< (2 * FRACTION + 1);
                    derivative  <= 31'(curve_linear) <<< FRACTION;
                    step_term   <= 38'(curve_linear) <<< (2 * FRACTION - 1);
                    outer_sum   <= 20'(scaled_high) + 20'(scaled_low);
                    // frequency falls as tune rises, so the low tap must count at or above the target
                    if ($signed({2'b00, scaled_low}) >= goal_above && $signed({2'b00, scaled_high}) <= goal_below)
                        state <= SQUARE;
                    else
                        state <= RESULT;
                end

                // square coefficient and its step terms
                SQUARE: begin
                    square_term     <= 35'(curve_square) <<< (2 * FRACTION - 2);
                    derivative_step <= 29'(curve_square) <<< FRACTION;
                    state           <= JUDGE;
                end

                // the sign of the parabola at the bisection point, registered for the step
                JUDGE: begin
                    above <= curve_value > 0;
                    state <= BISECT;
                end

                // bisection for the crossing, SPAN steps to a tap
                BISECT: begin
                    if (above) begin
                        low            <= middle;
                        low_derivative <= derivative;
                    end else begin
                        high <= middle;
                        if (step == '0)
                            low_derivative <= derivative - (31'(derivative_step) <<< 1);
                    end
                    step <= step + 4'd1;
                    // a step down adds the inverted term and a carry
                    if (step == 4'(STEPS - 1))
                        state <= SLOPE;
                    else begin
                        state       <= JUDGE;
                        middle      <= above ? 10'((11'(middle) + 11'(high)) >>> 1)
                                             : 10'((11'(low) + 11'(middle)) >>> 1);
                        curve_value <= curve_value + (value_step ^ sign_mask) + value_square + 39'(!above);
                        step_term   <= step_half + (term_square ^ sign_mask[37:0]) + 38'(!above);
                        derivative  <= derivative + (derivative_change ^ sign_mask[30:0]) + 31'(!above);
                    end
                    square_term     <= square_term >>> 2;
                    derivative_step <= derivative_step >>> 1;
                end

                // slope at the crossing and the code's division, rounded, the slope kept in low_derivative
                SLOPE: begin
                    low_derivative <= -low_derivative;
                    remainder      <= {8'b0, dividend};
                    bit_index      <= 3'(QUOTIENT_BITS);
                    state          <= DIVIDE;
                end

                // One quotient bit a cycle shifts in below the dividend's remaining bits. The first
                // step only refuses a slope that is not positive or a code above 127.
                DIVIDE: begin
                    remainder <= {fits ? difference[28:0] : partial[28:0], remainder[7:0], fits};
                    bit_index <= bit_index - 3'd1;
                    if (bit_index == 3'(QUOTIENT_BITS)) begin
                        if (low_derivative <= 0 || fits)
                            state <= RESULT;
                    end else if (bit_index == '0) begin
                        eligible <= 1'b1;
                        state    <= RESULT;
                    end
                end

                RESULT: begin
                    if (eligible && remainder[6:0] >= 7'd1 && remainder[6:0] <= 7'd63) begin
                        code_write <= 1'b1;
                        code_band  <= band;
                        code_value <= remainder[5:0];
                        code_tap   <= tap_nearest;
                        if (distance < best_distance) begin
                            best_distance <= distance;
                            found         <= 1'b1;
                            best_band     <= band;
                            best_code     <= remainder[5:0];
                            best_tap      <= tap_nearest;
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
