// Scales the calibration's count difference by (2W/S)^3, which is (f_target/f_cal)^3 for a
// window of W = 2^e cycles and a sum S of the up and down counts. One serial restoring divider
// computes x * 2^(e+1) / S three times, one quotient bit a cycle, with x starting at the
// difference. Results carry four fraction bits and saturate at the top of their 14 bits, which
// also covers a sum of zero.

module bw_scale (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [9:0]  difference,
    input  logic [15:0] sum,
    input  logic [3:0]  window_log2,
    output logic        done,
    output logic [13:0] scaled
);

    logic        running;
    logic [1:0]  pass;
    logic [4:0]  step;
    logic [4:0]  last_step;
    logic [15:0] remainder;
    logic [13:0] dividend;
    logic [13:0] quotient;
    logic        overflow;
    logic [16:0] trial;
    logic        quotient_bit;
    logic [13:0] quotient_next;
    logic        overflow_next;
    logic [13:0] result;

    // The dividend is x followed by e+1 zero bits.
    assign last_step     = 5'd14 + {1'b0, window_log2};
    assign trial         = {remainder, dividend[13]};
    assign quotient_bit  = trial >= {1'b0, sum};
    assign quotient_next = {quotient[12:0], quotient_bit};
    assign overflow_next = overflow || quotient[13];
    assign result        = overflow_next ? 14'h3fff : quotient_next;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            pass      <= '0;
            step      <= '0;
            remainder <= '0;
            dividend  <= '0;
            quotient  <= '0;
            overflow  <= 1'b0;
            done      <= 1'b0;
            scaled    <= '0;
        end else begin
            done <= 1'b0;

            if (start) begin
                running   <= 1'b1;
                pass      <= '0;
                step      <= '0;
                remainder <= '0;
                dividend  <= {difference, 4'b0000};
                quotient  <= '0;
                overflow  <= 1'b0;
            end else if (running) begin
                remainder <= quotient_bit ? 16'(trial - {1'b0, sum}) : trial[15:0];
                dividend  <= {dividend[12:0], 1'b0};
                quotient  <= quotient_next;
                overflow  <= overflow_next;
                step      <= step + 5'd1;

                if (step >= last_step) begin
                    step      <= '0;
                    remainder <= '0;
                    dividend  <= result;
                    quotient  <= '0;
                    overflow  <= 1'b0;
                    pass      <= pass + 2'd1;
                    if (pass == 2'd2) begin
                        running <= 1'b0;
                        done    <= 1'b1;
                        scaled  <= result;
                    end
                end
            end
        end
    end

endmodule
