module lock_detector (
    input  logic        ref_clk,
    input  logic        ref_reset_n,
    input  logic        enable,
    input  logic [15:0] count_fall,
    input  logic [15:0] count_rise,
    output logic        locked,
    output logic        slip
);

    localparam int WINDOW = 64;
    localparam int CLEAN_WINDOWS = 16;

    logic [5:0]         cycle;
    logic               running;
    logic [15:0]        last_fall;
    logic [15:0]        last_rise;
    logic signed [1:0]  account;
    logic [3:0]         clean;
    logic [15:0]        step_fall;
    logic [15:0]        step_rise;
    logic [15:0]        step_fall_held;
    logic [15:0]        step_rise_held;
    logic               judge;
    logic signed [19:0] account_next;
    logic               slipped;

    // The account holds the phase moved since the reference window, in half periods of div_clk.
    // Sampling on one edge can be off by one count, so one half period is tolerated and two
    // (a whole cycle) is a slip. Each window's increments are registered at its end and judged
    // in the next cycle.
    assign step_fall    = count_fall - last_fall;
    assign step_rise    = count_rise - last_rise;
    assign account_next = 20'(account) + 20'(step_fall_held) + 20'(step_rise_held) - 20'(2 * WINDOW);
    assign slipped      = (account_next > 20'sd1) || (account_next < -20'sd1);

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
        end else if (!enable) begin
            cycle   <= '0;
            running <= 1'b0;
            judge   <= 1'b0;
            account <= '0;
            clean   <= '0;
            locked  <= 1'b0;
            slip    <= 1'b0;
        end else begin
            slip  <= 1'b0;
            judge <= 1'b0;
            cycle <= cycle + 6'd1;
            if (cycle == '0) begin
                last_fall      <= count_fall;
                last_rise      <= count_rise;
                step_fall_held <= step_fall;
                step_rise_held <= step_rise;
                running        <= 1'b1;
                judge          <= running;
            end
            if (judge) begin
                if (slipped) begin
                    account <= '0;
                    clean   <= '0;
                    locked  <= 1'b0;
                    slip    <= locked;
                end else begin
                    account <= account_next[1:0];
                    if (clean == 4'(CLEAN_WINDOWS - 1))
                        locked <= 1'b1;
                    else
                        clean <= clean + 4'd1;
                end
            end
        end

endmodule
