module div_counter (
    input  logic        reset_n,
    input  logic        ref_clk,
    input  logic        ref_reset_n,
    input  logic        div_clk,
    output logic [13:0] count_fall,
    output logic [13:0] count_rise
);

    logic [1:0]  div_reset_sync;
    logic        div_reset_n;
    logic [13:0] binary;
    logic [13:0] binary_next;
    logic [13:0] gray;
    logic [13:0] fall_first;
    logic [13:0] fall_second;
    logic [13:0] rise_first;
    logic [13:0] rise_second;

    // the same prefix XOR as a bit loop, in four shifts, which Icarus evaluates in half the time
    function automatic logic [13:0] gray_to_binary(input logic [13:0] code);
        logic [13:0] value;
        value = code ^ (code >> 1);
        value = value ^ (value >> 2);
        value = value ^ (value >> 4);
        value = value ^ (value >> 8);
        return value;
    endfunction

    // reset release on div_clk
    always_ff @(posedge div_clk or negedge reset_n)
        if (!reset_n)
            div_reset_sync <= 2'b00;
        else
            div_reset_sync <= {div_reset_sync[0], 1'b1};

    assign div_reset_n = div_reset_sync[1];
    assign binary_next = binary + 14'd1;

    // A calibration window counts below 2^14 at the top band's 95 MHz, and every count is a
    // difference, so 14 bits suffice.
    always_ff @(posedge div_clk or negedge div_reset_n)
        if (!div_reset_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end

    // In lock div_clk rises next to the rising edge of ref_clk, so the measuring synchroniser
    // takes its first sample on the falling edge, half a period away from the counter's changes.
    always_ff @(negedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n)
            fall_first <= '0;
        else
            fall_first <= gray;

    // The rising-edge copy serves the lock detector only, which adds both samples so that a
    // skew that puts div_clk next to either edge of ref_clk cannot read as a slip.
    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            fall_second <= '0;
            rise_first  <= '0;
            rise_second <= '0;
            count_fall  <= '0;
            count_rise  <= '0;
        end else begin
            fall_second <= fall_first;
            rise_first  <= gray;
            rise_second <= rise_first;
            count_fall  <= gray_to_binary(fall_second);
            count_rise  <= gray_to_binary(rise_second);
        end

endmodule
