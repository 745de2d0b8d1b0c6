// Duty and quadrature calibration of the four receive lanes, twelve 4-bit trims at once.
// Once the loop is locked and every lane reports ready, each of four steps sets the next bit of
// every code (MSB first from code 8), waits the settle count and clears that bit wherever the
// lane's detector reads high. A lane that gives no ready within ReadyCycles, or drops it during
// the steps, ends the run in fail with every code back at mid.

module lane_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        locked,
    input  logic        enable,
    input  logic        manual,
    input  logic        rerun,
    input  logic [2:0]  settle_log2,
    input  logic [3:0]  code_index,
    input  logic [3:0]  code_data,
    input  logic        code_write,
    input  logic [11:0] lane_detect,
    input  logic [3:0]  lane_ready,
    output logic [47:0] lane_trim,
    output logic        done,
    output logic        fail
);

    localparam int          Trims      = 12;
    localparam logic [3:0]  CodeMid    = 4'd8;
    localparam logic [10:0] ReadyLast  = 11'd1023;

    typedef enum logic [1:0] {
        Idle,
        Wait,
        Step
    } phase_t;

    phase_t      phase;
    logic        pending;
    logic [10:0] timer;
    logic [3:0]  trial;
    logic [10:0] settle_last;
    logic        allowed;
    logic        all_ready;

    logic [11:0] detect_sync1;
    logic [11:0] detect_sync2;
    logic [3:0]  ready_sync1;
    logic [3:0]  ready_sync2;

    // detector synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            detect_sync1 <= '0;
            detect_sync2 <= '0;
            ready_sync1  <= '0;
            ready_sync2  <= '0;
        end else begin
            detect_sync1 <= lane_detect;
            detect_sync2 <= detect_sync1;
            ready_sync1  <= lane_ready;
            ready_sync2  <= ready_sync1;
        end
    end

    // settle of 16 to 2048 cycles
    assign settle_last = (11'd16 << settle_log2) - 11'd1;
    assign allowed     = enable && !manual && locked;
    assign all_ready   = &ready_sync2;

    // A run that loses lock, or is stopped by enable or manual, keeps pending set and starts
    // again from code 8 when allowed again.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= Idle;
            pending   <= 1'b1;
            done      <= 1'b0;
            fail      <= 1'b0;
            timer     <= '0;
            trial     <= 4'b1000;
            lane_trim <= {Trims{CodeMid}};
        end else begin
            timer <= timer + 11'd1;

            if (rerun) begin
                phase   <= Idle;
                pending <= 1'b1;
                done    <= 1'b0;
                fail    <= 1'b0;
            end else begin
                case (phase)
                    Idle: begin
                        if (pending && allowed) begin
                            phase <= Wait;
                            timer <= '0;
                        end
                    end

                    // every lane clock running
                    Wait: begin
                        if (!allowed) begin
                            phase <= Idle;
                        end else if (all_ready) begin
                            phase     <= Step;
                            timer     <= '0;
                            trial     <= 4'b1000;
                            lane_trim <= {Trims{CodeMid}};
                        end else if (timer == ReadyLast) begin
                            phase   <= Idle;
                            pending <= 1'b0;
                            fail    <= 1'b1;
                        end
                    end

                    // one bit of every code a step
                    Step: begin
                        if (!allowed) begin
                            phase <= Idle;
                        end else if (!all_ready) begin
                            phase     <= Idle;
                            pending   <= 1'b0;
                            fail      <= 1'b1;
                            lane_trim <= {Trims{CodeMid}};
                        end else if (timer == settle_last) begin
                            timer <= '0;
                            trial <= trial >> 1;
                            for (int k = 0; k < Trims; k++) begin
                                lane_trim[k*4 +: 4] <= (lane_trim[k*4 +: 4] & ~(detect_sync2[k] ? trial : 4'd0))
                                                       | (trial >> 1);
                            end
                            if (trial == 4'b0001) begin
                                phase   <= Idle;
                                pending <= 1'b0;
                                done    <= 1'b1;
                            end
                        end
                    end

                    default: phase <= Idle;
                endcase
            end

            // register writes of the codes, taken only in manual
            if (manual && code_write) begin
                for (int k = 0; k < Trims; k++) begin
                    if (code_index == 4'(k)) lane_trim[k*4 +: 4] <= code_data;
                end
            end
        end
    end

endmodule
