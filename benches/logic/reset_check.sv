`timescale 1ps/1ps

module reset_check;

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
    logic [15:0] unknown = '0;

    always #6250 ref_clk = ~ref_clk;
    always #6511 div_clk = ~div_clk;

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

    // one flag an output port, over every register address
    task automatic look;
        for (int address = 0; address < 16; address++) begin
            reg_address = 4'(address);
            #1;
            if ($isunknown(reg_read_data)) unknown[0] = 1'b1;
        end
        if ($isunknown(pll_en))        unknown[1]  = 1'b1;
        if ($isunknown(band))          unknown[2]  = 1'b1;
        if ($isunknown(pump_code))     unknown[3]  = 1'b1;
        if ($isunknown(tune_hold))     unknown[4]  = 1'b1;
        if ($isunknown(tune_sel))      unknown[5]  = 1'b1;
        if ($isunknown(program_count)) unknown[6]  = 1'b1;
        if ($isunknown(swallow))       unknown[7]  = 1'b1;
        if ($isunknown(locked))        unknown[8]  = 1'b1;
        if ($isunknown(lock_lost))     unknown[9]  = 1'b1;
    endtask

    initial begin
        #10000 reset_n = 1'b0;
        #50000 look();
        #100000 reset_n = 1'b1;
        #200000 look();
        #1000000 look();
        // CAL with the unused tap code selected
        @(negedge ref_clk);
        reg_address = 4'h8;
        reg_write_data = 16'h0033;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
        reg_write_data = '0;
        look();
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
