module lock_detector (
    input  logic        ref_clk,
    input  logic        ref_reset_n,
    input  logic        enable,
    input  logic [13:0] count_fall,
    input  logic [13:0] count_rise,
    output logic        locked,
    output logic        slip
);

    localparam int WINDOW = 64;
    localparam int CLEAN_WINDOWS = 16;

    logic [5:0]         cycle;
    logic               running;
    logic [13:0]        last_fall;
    logic [13:0]        last_rise;
    logic signed [1:0]  account;
    logic [3:0]         clean;
    logic [7:0]         step_fall;
    logic [7:0]         step_rise;
    logic [7:0]         step_fall_held;
    logic [7:0]         step_rise_held;
    logic               judge;
    logic signed [19:0] account_next;
    logic               slipped;
    logic [2:0]         previous_fall;
    logic [2:0]         increment_fall;
    logic               primed;
    logic               ones_fall;
    logic               steady_fall;
    logic               sudden;
    logic               seen_low;
    logic               seen_high;

    // The account holds the phase moved since the reference window, in half periods of div_clk.
    // Sampling on one edge can be off by one count, so one half period is tolerated and two
    // (a whole cycle) is a slip. Each window's increments are registered at its end and judged
    // in the next cycle.
    // a window counts at most 76 edges of a 95 MHz div_clk, so 8 bits hold its increment
    assign step_fall    = 8'(count_fall - last_fall);
    assign step_rise    = 8'(count_rise - last_rise);
    assign account_next = 20'(account) + 20'(step_fall_held) + 20'(step_rise_held) - 20'(2 * WINDOW);
    // A phase that stays within half a period holds the account to two neighbouring values, so a
    // window that leaves the pair it has held since the account restarted is a slip, whichever
    // of the two it started from.
    assign slipped      = (account_next > 20'sd1) || (account_next < -20'sd1)
                          || (account_next == -20'sd1 && seen_high) || (account_next == 20'sd1 && seen_low);

    // In lock div_clk rises next to the rising edge of ref_clk, so the falling copy samples half a
    // period from the edges. When its one-cycle increments were all 1 over the last window, an
    // increment of 0 or 2 there is a lost or an extra cycle, flagged without waiting for the
    // window's end. The rising copy is left out, because a copy beside the edges with no jitter is
    // steady too, and a phase that settles across its sample would read as a slip.
    assign increment_fall = count_fall[2:0] - previous_fall;
    assign sudden         = primed && steady_fall && increment_fall != 3'd1;

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            cycle          <= '0;
            running        <= 1'b0;
            last_fall      <= '0;
            last_rise      <= '0;
            step_fall_held <= '0;
            step_rise_held <= '0;
            judge          <= 1'b0;
            account        <= '0;
            clean          <= '0;
            locked         <= 1'b0;
            slip           <= 1'b0;
            previous_fall  <= '0;
            primed         <= 1'b0;
            ones_fall      <= 1'b0;
            steady_fall    <= 1'b0;
            seen_low       <= 1'b0;
            seen_high      <= 1'b0;
        end else if (!enable) begin
            cycle       <= '0;
            running     <= 1'b0;
            judge       <= 1'b0;
            account     <= '0;
            clean       <= '0;
            locked      <= 1'b0;
            slip        <= 1'b0;
            primed      <= 1'b0;
            steady_fall <= 1'b0;
            seen_low    <= 1'b0;
            seen_high   <= 1'b0;
        end else begin
            slip          <= 1'b0;
            judge         <= 1'b0;
            cycle         <= cycle + 6'd1;
            previous_fall <= count_fall[2:0];
            primed        <= 1'b1;
            // increments of 1 so far in this window, and over the whole last one
            if (cycle == '0) begin
                last_fall      <= count_fall;
                last_rise      <= count_rise;
                step_fall_held <= step_fall;
                step_rise_held <= step_rise;
                running        <= 1'b1;
                judge          <= running;
                steady_fall    <= running && ones_fall && increment_fall == 3'd1;
                ones_fall      <= 1'b1;
            end else
                ones_fall <= ones_fall && increment_fall == 3'd1;
            if (judge) begin
                if (slipped) begin
                    account   <= '0;
                    clean     <= '0;
                    locked    <= 1'b0;
                    slip      <= locked;
                    seen_low  <= 1'b0;
                    seen_high <= 1'b0;
                end else begin
                    account   <= account_next[1:0];
                    seen_low  <= seen_low || account_next == -20'sd1;
                    seen_high <= seen_high || account_next == 20'sd1;
                    if (clean == 4'(CLEAN_WINDOWS - 1))
                        locked <= 1'b1;
                    else
                        clean <= clean + 4'd1;
                end
            end
            // the window that holds a sudden slip is not judged, and the account restarts after it
            if (sudden) begin
                account     <= '0;
                clean       <= '0;
                locked      <= 1'b0;
                slip        <= locked;
                running     <= 1'b0;
                steady_fall <= 1'b0;
                seen_low    <= 1'b0;
                seen_high   <= 1'b0;
            end
        end

endmodule
