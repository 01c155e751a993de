`timescale 1ps/1fs

module logic_harness;

    localparam real HALF_PERIOD = 6250.0;
    localparam real HIGH_TIME = 4000.0;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        reset_n = 1'b1;
    logic [3:0]  reg_address = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_write_data = '0;
    logic [15:0] reg_read_data;
    logic        pll_en;
    logic [1:0]  band;
    logic [5:0]  pump_code;
    logic        tune_hold;
    logic [1:0]  tune_sel;
    logic [3:0]  program_count;
    logic        swallow;
    logic        locked;
    logic        lock_lost;

    // Each reference cycle the bench writes the div_clk edges of the coming cycle into one word
    // (a toggle bit, a count and three delays in fs), so that Python runs once a reference cycle.
    logic [95:0] edges = '0;
    logic [19:0] monitor;

    always #(HALF_PERIOD) ref_clk = ~ref_clk;

    always @(edges) begin
        if (edges[93:92] > 2'd0) begin
            div_clk <= #(edges[29:0] * 1.0e-3) 1'b1;
            div_clk <= #(edges[29:0] * 1.0e-3 + HIGH_TIME) 1'b0;
        end
        if (edges[93:92] > 2'd1) begin
            div_clk <= #(edges[59:30] * 1.0e-3) 1'b1;
            div_clk <= #(edges[59:30] * 1.0e-3 + HIGH_TIME) 1'b0;
        end
        if (edges[93:92] > 2'd2) begin
            div_clk <= #(edges[89:60] * 1.0e-3) 1'b1;
            div_clk <= #(edges[89:60] * 1.0e-3 + HIGH_TIME) 1'b0;
        end
    end

    assign monitor = {dut.state, lock_lost, locked, swallow, tune_sel, tune_hold, pump_code, band, pll_en};

    pll_ctrl dut (
        .ref_clk        (ref_clk),
        .div_clk        (div_clk),
        .reset_n        (reset_n),
        .reg_address    (reg_address),
        .reg_write      (reg_write),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .pll_en         (pll_en),
        .band           (band),
        .pump_code      (pump_code),
        .tune_hold      (tune_hold),
        .tune_sel       (tune_sel),
        .\program       (program_count),
        .swallow        (swallow),
        .locked         (locked),
        .lock_lost      (lock_lost)
    );

endmodule
