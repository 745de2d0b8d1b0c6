// akaquadclock control logic, clocked by ctrl_clk (fref/2).

module pll_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb4,
    input  logic       lockwin,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_wr,
    output logic [7:0] reg_rdata,
    output logic [2:0] band,
    output logic [4:0] ip_code,
    output logic       cp_en,
    output logic       vi_hold,
    output logic       cal_up,
    output logic       cal_dn,
    output logic       lockwin_clr,
    output logic       lock,
    output logic       cal_fail
);

    logic [1:0]  rst_sync;
    logic        reset_n;

    logic        restart;
    logic        band_manual;
    logic        code_manual;
    logic [2:0]  manual_band;
    logic [4:0]  manual_code;
    logic [2:0]  preset_band;
    logic [7:0]  cal_target;
    logic [3:0]  cal_window_log2;
    logic [7:0]  band_offset;

    logic        count_start;
    logic [15:0] count_window;
    logic        count_done;
    logic        count_timeout;
    logic [15:0] count;
    logic        scale_start;
    logic [9:0]  scale_difference;
    logic [15:0] scale_sum;
    logic [3:0]  window_log2;
    logic        scale_done;
    logic [13:0] scaled;

    logic        detector_lock;
    logic        detector_lost;
    logic [2:0]  sequencer_band;
    logic [4:0]  sequencer_code;
    logic [3:0]  fail_cause;
    logic [3:0]  state;

    // reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else rst_sync <= {rst_sync[0], 1'b1};
    end

    assign reset_n = rst_sync[1];

    pll_regs regs (
        .clk             (clk),
        .rst_n           (reset_n),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_wr          (reg_wr),
        .reg_rdata       (reg_rdata),
        .restart         (restart),
        .band_manual     (band_manual),
        .code_manual     (code_manual),
        .manual_band     (manual_band),
        .manual_code     (manual_code),
        .preset_band     (preset_band),
        .cal_target      (cal_target),
        .cal_window_log2 (cal_window_log2),
        .band_offset     (band_offset),
        .lock            (lock),
        .cal_fail        (cal_fail),
        .state           (state),
        .fail_cause      (fail_cause),
        .band            (band),
        .ip_code         (ip_code),
        .count           (count),
        .scaled          (scaled[13:4])
    );

    pll_sequencer sequencer (
        .clk              (clk),
        .rst_n            (reset_n),
        .restart          (restart),
        .band_manual      (band_manual),
        .code_manual      (code_manual),
        .preset_band      (preset_band),
        .cal_target       (cal_target),
        .cal_window_log2  (cal_window_log2),
        .band_offset      (band_offset),
        .detector_lock    (detector_lock),
        .detector_lost    (detector_lost),
        .count_done       (count_done),
        .count_timeout    (count_timeout),
        .count            (count),
        .scale_done       (scale_done),
        .scaled           (scaled),
        .count_start      (count_start),
        .count_window     (count_window),
        .scale_start      (scale_start),
        .scale_difference (scale_difference),
        .scale_sum        (scale_sum),
        .window_log2      (window_log2),
        .band             (sequencer_band),
        .ip_code          (sequencer_code),
        .cp_en            (cp_en),
        .vi_hold          (vi_hold),
        .cal_up           (cal_up),
        .cal_dn           (cal_dn),
        .lock             (lock),
        .cal_fail         (cal_fail),
        .fail_cause       (fail_cause),
        .state            (state)
    );

    fb4_counter counter (
        .clk       (clk),
        .rst_n     (reset_n),
        .fb4       (fb4),
        .fb4_rst_n (rst_n),
        .start     (count_start),
        .cancel    (restart),
        .window    (count_window),
        .done      (count_done),
        .timeout   (count_timeout),
        .count     (count)
    );

    bw_scale scale (
        .clk         (clk),
        .rst_n       (reset_n),
        .start       (scale_start),
        .difference  (scale_difference),
        .sum         (scale_sum),
        .window_log2 (window_log2),
        .done        (scale_done),
        .scaled      (scaled)
    );

    lock_detect detector (
        .clk         (clk),
        .rst_n       (reset_n),
        .enable      (cp_en),
        .lockwin     (lockwin),
        .lockwin_clr (lockwin_clr),
        .lock        (detector_lock),
        .lost        (detector_lost)
    );

    // manual overrides
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            band    <= 3'd4;
            ip_code <= 5'd16;
        end else begin
            band    <= band_manual ? manual_band : sequencer_band;
            ip_code <= code_manual ? manual_code : sequencer_code;
        end
    end

endmodule
