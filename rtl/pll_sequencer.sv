// Start-up sequencer: bias wait, bandwidth calibration, band search, closing the loop and lock.
// Calibration runs at the preset band with vtune_i held, forces the proportional pump up and then
// down for one window each, scales the count difference to the target frequency and searches
// ip_code bit by bit until the scaled difference lies within 9/128 (7%) of the target, or else
// keeps the measured code nearest it. The band search then picks the band whose held frequency
// is nearest 32 fref, and the loop is closed until the detector locks.

module pll_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        band_manual,
    input  logic        code_manual,
    input  logic [2:0]  preset_band,
    input  logic [7:0]  cal_target,
    input  logic [3:0]  cal_window_log2,
    input  logic [7:0]  band_offset,
    input  logic        detector_lock,
    input  logic        detector_lost,
    input  logic        count_done,
    input  logic        count_timeout,
    input  logic [15:0] count,
    input  logic        scale_done,
    input  logic [13:0] scaled,
    output logic        count_start,
    output logic [15:0] count_window,
    output logic        scale_start,
    output logic [9:0]  scale_difference,
    output logic [15:0] scale_sum,
    output logic [3:0]  window_log2,
    output logic [2:0]  band,
    output logic [4:0]  ip_code,
    output logic        cp_en,
    output logic        vi_hold,
    output logic        cal_up,
    output logic        cal_dn,
    output logic        lock,
    output logic        cal_fail,
    output logic [3:0]  fail_cause,
    output logic [3:0]  state
);

    localparam logic [10:0] BiasCycles   = 11'd1024;
    localparam logic [10:0] SettleCycles = 11'd23;
    localparam logic [10:0] LockCycles   = 11'd450;
    localparam logic [15:0] SearchWindow = 16'd180;
    localparam logic [4:0]  CodeStart    = 5'd16;

    // status encoding, also read back through the status register
    typedef enum logic [3:0] {
        Bias      = 4'd0,
        CalUp     = 4'd1,
        CalDown   = 4'd2,
        CalScale  = 4'd3,
        Search    = 4'd4,
        Close     = 4'd5,
        Locked    = 4'd6,
        Failed    = 4'd7
    } state_t;

    // fail_cause bits
    localparam int CauseCode    = 0;
    localparam int CauseBand    = 1;
    localparam int CauseLock    = 2;
    localparam int CauseCounter = 3;

    state_t      current;
    logic [10:0] timer;
    logic        counting;
    logic [15:0] count_up;
    logic [4:0]  code_kept;
    logic [4:0]  code_bit;
    logic [4:0]  nearest_code;
    logic [13:0] nearest_error;
    logic [2:0]  band_kept;
    logic [2:0]  band_bit;
    logic        check_fastest;
    logic        searched_again;

    logic [15:0] search_low;
    logic [15:0] search_high;
    logic [13:0] target_fixed;
    logic [13:0] tolerance;
    logic [13:0] cal_low;
    logic [13:0] cal_high;
    logic [16:0] difference_wide;
    logic [16:0] sum_wide;
    logic        settled;
    logic        cal_accept;
    logic        cal_below;
    logic [13:0] cal_error;
    logic        cal_closer;
    logic        code_at_end;
    logic [4:0]  code_next;
    logic [4:0]  code_nearest;
    logic [4:0]  code_final;
    logic        band_keep;
    logic [2:0]  band_next;

    // calibration window, 2^8 to 2^14 cycles
    always_comb begin
        if (cal_window_log2 < 4'd8) window_log2 = 4'd8;
        else if (cal_window_log2 > 4'd14) window_log2 = 4'd14;
        else window_log2 = cal_window_log2;
    end

    assign count_window = (current == Search) ? SearchWindow : 16'd1 << window_log2;
    assign settled      = !counting && timer == SettleCycles;
    assign state        = current;

    // band comparison at 180 counts, offset by half a band step
    assign search_low  = (band_offset > SearchWindow[7:0]) ? 16'd0
                                                           : SearchWindow - {8'd0, band_offset};
    assign search_high = SearchWindow + {8'd0, band_offset};
    assign band_keep   = count > search_low;
    assign band_next   = band_keep ? band : band_kept;

    // We accept within 7% of the target, so that the count error of about 3% at the reset target
    // still leaves the product within 10%. Values carry four fraction bits.
    assign target_fixed = {2'b00, cal_target, 4'b0000};
    assign tolerance    = {6'd0, cal_target} + {9'd0, cal_target[7:3]};
    assign cal_low      = target_fixed - tolerance;
    assign cal_high     = target_fixed + tolerance;
    assign cal_accept   = scaled >= cal_low && scaled <= cal_high;
    assign cal_below    = scaled < cal_low;
    assign code_next    = cal_below ? ip_code : code_kept;

    // Outside the window we keep the measured code nearest the target in counts rather than in
    // ratio, because the bandwidth limits lie an equal distance either side of 5 MHz. A search
    // that ran off either end of the code range still ends on code 0 or 31 and fails there.
    assign cal_error    = scaled >= target_fixed ? scaled - target_fixed : target_fixed - scaled;
    assign cal_closer   = cal_error < nearest_error;
    assign code_nearest = cal_closer ? ip_code : nearest_code;
    assign code_at_end  = code_next == 5'd0 || code_next == 5'd31;
    assign code_final   = cal_accept ? ip_code : code_at_end ? code_next : code_nearest;

    assign difference_wide = {1'b0, count_up} - {1'b0, count};
    assign sum_wide        = {1'b0, count_up} + {1'b0, count};

    // Controls to the analog blocks come straight from flops, so that a change of several state
    // bits never glitches them.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cp_en   <= 1'b0;
            vi_hold <= 1'b1;
            cal_up  <= 1'b0;
            cal_dn  <= 1'b0;
            lock    <= 1'b0;
        end else begin
            cp_en   <= current == Close || current == Locked || current == Failed;
            vi_hold <= !(current == Close || current == Locked || current == Failed);
            cal_up  <= current == CalUp;
            cal_dn  <= current == CalDown;
            lock    <= current == Locked && detector_lock && !cal_fail;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current          <= Bias;
            timer            <= '0;
            counting         <= 1'b0;
            count_start      <= 1'b0;
            count_up         <= '0;
            scale_start      <= 1'b0;
            scale_difference <= '0;
            scale_sum        <= '0;
            code_kept        <= '0;
            code_bit         <= CodeStart;
            nearest_code     <= CodeStart;
            nearest_error    <= '1;
            ip_code          <= CodeStart;
            band_kept        <= '0;
            band_bit         <= 3'b100;
            band             <= 3'd4;
            check_fastest    <= 1'b0;
            searched_again   <= 1'b0;
            cal_fail         <= 1'b0;
            fail_cause       <= '0;
        end else begin
            count_start <= 1'b0;
            scale_start <= 1'b0;
            if (timer != 11'h7ff) timer <= timer + 11'd1;

            if (restart) begin
                current        <= Bias;
                timer          <= '0;
                counting       <= 1'b0;
                searched_again <= 1'b0;
                cal_fail       <= 1'b0;
                fail_cause     <= '0;
            end else begin
                case (current)
                    Bias: begin
                        band <= preset_band;
                        if (timer == BiasCycles - 11'd1) begin
                            timer <= '0;
                            if (!code_manual) begin
                                current       <= CalUp;
                                code_kept     <= '0;
                                code_bit      <= CodeStart;
                                nearest_code  <= CodeStart;
                                nearest_error <= '1;
                                ip_code       <= CodeStart;
                            end else if (!band_manual) begin
                                current       <= Search;
                                band_kept     <= '0;
                                band_bit      <= 3'b100;
                                band          <= 3'b100;
                                check_fastest <= 1'b0;
                            end else begin
                                current <= Close;
                            end
                        end
                    end

                    // one window forced up, then one forced down
                    CalUp, CalDown: begin
                        if (settled) begin
                            count_start <= 1'b1;
                            counting    <= 1'b1;
                        end
                        if (count_timeout) begin
                            counting                 <= 1'b0;
                            cal_fail                 <= 1'b1;
                            fail_cause[CauseCounter] <= 1'b1;
                            current                  <= Failed;
                        end else if (count_done) begin
                            counting <= 1'b0;
                            timer    <= '0;
                            if (current == CalUp) begin
                                count_up <= count;
                                current  <= CalDown;
                            end else begin
                                scale_difference <= difference_wide[16] ? 10'd0
                                                  : |difference_wide[15:10] ? 10'h3ff
                                                  : difference_wide[9:0];
                                scale_sum   <= sum_wide[16] ? 16'hffff : sum_wide[15:0];
                                scale_start <= 1'b1;
                                current     <= CalScale;
                            end
                        end
                    end

                    // successive approximation of ip_code, largest bit first
                    CalScale: begin
                        if (scale_done) begin
                            timer <= '0;
                            if (cal_accept || code_bit == 5'd1) begin
                                ip_code <= code_final;
                                if (code_final == 5'd0 || code_final == 5'd31) begin
                                    cal_fail              <= 1'b1;
                                    fail_cause[CauseCode] <= 1'b1;
                                end
                                if (!band_manual) begin
                                    current       <= Search;
                                    band_kept     <= '0;
                                    band_bit      <= 3'b100;
                                    band          <= 3'b100;
                                    check_fastest <= 1'b0;
                                end else begin
                                    current <= Close;
                                end
                            end else begin
                                code_kept     <= code_next;
                                code_bit      <= code_bit >> 1;
                                nearest_code  <= code_nearest;
                                nearest_error <= cal_closer ? cal_error : nearest_error;
                                ip_code       <= code_next | (code_bit >> 1);
                                current       <= CalUp;
                            end
                        end
                    end

                    // binary search of band, a set bit lowers the frequency
                    Search: begin
                        if (settled) begin
                            count_start <= 1'b1;
                            counting    <= 1'b1;
                        end
                        if (count_timeout) begin
                            counting                 <= 1'b0;
                            band                     <= preset_band;
                            cal_fail                 <= 1'b1;
                            fail_cause[CauseCounter] <= 1'b1;
                            current                  <= Failed;
                        end else if (count_done) begin
                            counting <= 1'b0;
                            timer    <= '0;
                            if (check_fastest) begin
                                if (!band_keep) begin
                                    cal_fail              <= 1'b1;
                                    fail_cause[CauseBand] <= 1'b1;
                                end
                                current <= Close;
                            end else if (band_bit == 3'b001) begin
                                band <= band_next;
                                if (band_next == 3'd7 && count > search_high) begin
                                    cal_fail              <= 1'b1;
                                    fail_cause[CauseBand] <= 1'b1;
                                end
                                if (band_next == 3'd0) check_fastest <= 1'b1;
                                else current <= Close;
                            end else begin
                                band_kept <= band_next;
                                band_bit  <= band_bit >> 1;
                                band      <= band_next | (band_bit >> 1);
                            end
                        end
                    end

                    // loop closed, waiting for lock
                    Close: begin
                        if (cal_fail) begin
                            current <= Failed;
                        end else if (detector_lock) begin
                            current        <= Locked;
                            searched_again <= 1'b0;
                        end else if (timer == LockCycles - 11'd1) begin
                            timer <= '0;
                            if (!searched_again) begin
                                searched_again <= 1'b1;
                                if (!band_manual) begin
                                    current       <= Search;
                                    band_kept     <= '0;
                                    band_bit      <= 3'b100;
                                    band          <= 3'b100;
                                    check_fastest <= 1'b0;
                                end
                            end else begin
                                cal_fail              <= 1'b1;
                                fail_cause[CauseLock] <= 1'b1;
                                current               <= Failed;
                            end
                        end
                    end

                    Locked: begin
                        if (detector_lost) begin
                            timer <= '0;
                            if (!band_manual) begin
                                current       <= Search;
                                band_kept     <= '0;
                                band_bit      <= 3'b100;
                                band          <= 3'b100;
                                check_fastest <= 1'b0;
                            end else begin
                                current <= Close;
                            end
                        end
                    end

                    default: begin
                    end
                endcase
            end
        end
    end

endmodule
