// Reset test of pll_logic: unknown output bits after reset, every register address included.
`timescale 1ps / 1ps

module logic_reset_tb;

    localparam int ClockHalf = 4444;  // 112.5 MHz ctrl_clk
    localparam int Fb4Half   = 8889;  // 56.25 MHz, fvco/128 at 7.2 GHz
    localparam int Outputs   = 15 + 16 * 8;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       fb4 = 1'b0;
    logic       lockwin = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_wr = 1'b0;
    logic [7:0] reg_rdata;
    logic [2:0] band;
    logic [4:0] ip_code;
    logic       cp_en;
    logic       vi_hold;
    logic       cal_up;
    logic       cal_dn;
    logic       lockwin_clr;
    logic       lock;
    logic       cal_fail;

    logic [Outputs-1:0] unknown = '0;
    integer             count;

    pll_logic dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .fb4         (fb4),
        .lockwin     (lockwin),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_wr      (reg_wr),
        .reg_rdata   (reg_rdata),
        .band        (band),
        .ip_code     (ip_code),
        .cp_en       (cp_en),
        .vi_hold     (vi_hold),
        .cal_up      (cal_up),
        .cal_dn      (cal_dn),
        .lockwin_clr (lockwin_clr),
        .lock        (lock),
        .cal_fail    (cal_fail)
    );

    always #(ClockHalf) clk = !clk;
    always #(Fb4Half) fb4 = !fb4;

    // Marks every output bit that is X or Z now, reading each register address in turn.
    task automatic sample_outputs;
        logic [14:0] control;
        control = {band, ip_code, cp_en, vi_hold, cal_up, cal_dn, lockwin_clr, lock, cal_fail};
        for (int i = 0; i < 15; i++) begin
            if (control[i] === 1'bx || control[i] === 1'bz) unknown[i] = 1'b1;
        end
        for (int address = 0; address < 16; address++) begin
            reg_addr = address[3:0];
            #1;
            for (int i = 0; i < 8; i++) begin
                if (reg_rdata[i] === 1'bx || reg_rdata[i] === 1'bz) unknown[15 + address * 8 + i] = 1'b1;
            end
        end
        reg_addr = 4'h0;
    endtask

    initial begin
        // clocks run before reset, so the flops start unknown
        repeat (4) @(posedge clk);
        #1000 rst_n = 1'b0;

        // in reset
        repeat (8) @(posedge clk);
        #1000 sample_outputs();

        // after release
        @(negedge clk) rst_n = 1'b1;
        repeat (10) @(posedge clk);
        #1000 sample_outputs();

        count = 0;
        for (int i = 0; i < Outputs; i++) count += unknown[i];
        for (int i = 0; i < Outputs; i++) begin
            if (unknown[i]) $fdisplay(32'h8000_0002, "unknown output bit %0d", i);
        end
        $display("reset_unknowns = %0d", count);
        $display("reset_bits_checked = %0d", Outputs);
        $finish;
    end

endmodule
