// Counts both edges of fb4 over a gate of a given number of ctrl_clk cycles.
// The gate crosses into fb4 through a synchroniser on each edge, and each edge keeps its own
// counter. When both counters have stopped, ack returns through a synchroniser and the ctrl_clk
// side captures their sum, so the count is settled before it is sampled. A handshake that is not
// answered within two windows (no fb4) gives a timeout instead of done.

module fb4_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb4,
    input  logic        fb4_rst_n,
    input  logic        start,
    input  logic        cancel,
    input  logic [15:0] window,
    output logic        done,
    output logic        timeout,
    output logic [15:0] count
);

    typedef enum logic [1:0] {
        Idle,
        Gate,
        Wait
    } phase_t;

    phase_t      phase;
    logic        gate;
    logic [16:0] timer;
    logic        busy_seen;
    logic        ack_sync1;
    logic        ack_sync2;
    logic [15:0] count_sync;

    logic [1:0]  rst_fb4_sync;
    logic        fb4_reset_n;
    logic [1:0]  gate_sync_rise;
    logic        gate_rise_last;
    logic [14:0] count_rise;
    logic [1:0]  gate_sync_fall;
    logic        gate_fall_last;
    logic [14:0] count_fall;
    logic        ack;

    // ctrl_clk side
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ack_sync1 <= 1'b1;
            ack_sync2 <= 1'b1;
        end else begin
            ack_sync1 <= ack;
            ack_sync2 <= ack_sync1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= Idle;
            gate       <= 1'b0;
            timer      <= '0;
            busy_seen  <= 1'b0;
            done       <= 1'b0;
            timeout    <= 1'b0;
            count_sync <= '0;
        end else begin
            done    <= 1'b0;
            timeout <= 1'b0;
            timer   <= timer + 17'd1;
            if (!ack_sync2) busy_seen <= 1'b1;

            if (cancel) begin
                phase <= Idle;
                gate  <= 1'b0;
            end else begin
                case (phase)
                    Idle: begin
                        if (start) begin
                            phase     <= Gate;
                            gate      <= 1'b1;
                            timer     <= 17'd1;
                            busy_seen <= 1'b0;
                        end
                    end

                    Gate: begin
                        if (timer[15:0] >= window) begin
                            phase <= Wait;
                            gate  <= 1'b0;
                        end
                    end

                    default: begin
                        if (busy_seen && ack_sync2) begin
                            phase      <= Idle;
                            count_sync <= {1'b0, count_rise} + {1'b0, count_fall};
                            done       <= 1'b1;
                        end else if (timer >= {window, 1'b0}) begin
                            phase   <= Idle;
                            timeout <= 1'b1;
                        end
                    end
                endcase
            end
        end
    end

    assign count = count_sync;

    // fb4 reset release
    always_ff @(posedge fb4 or negedge fb4_rst_n) begin
        if (!fb4_rst_n) rst_fb4_sync <= 2'b00;
        else rst_fb4_sync <= {rst_fb4_sync[0], 1'b1};
    end

    assign fb4_reset_n = rst_fb4_sync[1];

    // rising edges of fb4
    always_ff @(posedge fb4 or negedge fb4_reset_n) begin
        if (!fb4_reset_n) begin
            gate_sync_rise <= 2'b00;
            gate_rise_last <= 1'b0;
            count_rise     <= '0;
            ack            <= 1'b1;
        end else begin
            gate_sync_rise <= {gate_sync_rise[0], gate};
            gate_rise_last <= gate_sync_rise[1];
            if (gate_sync_rise[1]) count_rise <= gate_rise_last ? count_rise + 15'd1 : 15'd1;
            ack <= !gate_sync_rise[1] && !gate_sync_fall[1];
        end
    end

    // falling edges of fb4
    always_ff @(negedge fb4 or negedge fb4_reset_n) begin
        if (!fb4_reset_n) begin
            gate_sync_fall <= 2'b00;
            gate_fall_last <= 1'b0;
            count_fall     <= '0;
        end else begin
            gate_sync_fall <= {gate_sync_fall[0], gate};
            gate_fall_last <= gate_sync_fall[1];
            if (gate_sync_fall[1]) count_fall <= gate_fall_last ? count_fall + 15'd1 : 15'd1;
        end
    end

endmodule
