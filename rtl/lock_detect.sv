// Lock and loss-of-lock detector on the phase detector's sticky lock-window flag.
// We judge the flag in slots of two ctrl_clk cycles: lockwin_clr holds the flag clear for one
// cycle, the flag is live for the next, and the edge that ends the live cycle samples it. Lock is
// declared after 32 clean slots (64 cycles), and lost when flagged slots cover 4 of the last 16
// cycles (2 of the last 8 slots), which gives a one-cycle pulse on lost.

module lock_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic lockwin,
    output logic lockwin_clr,
    output logic lock,
    output logic lost
);

    localparam int CleanSlots = 32;

    logic       lockwin_sync1;
    logic       lockwin_sync2;
    logic       primed;
    logic [5:0] clean_slots;
    logic [6:0] history;
    logic [7:0] history_next;
    logic       slot_end;
    logic       two_flagged;

    // flag synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lockwin_sync1 <= 1'b0;
            lockwin_sync2 <= 1'b0;
        end else begin
            lockwin_sync1 <= lockwin;
            lockwin_sync2 <= lockwin_sync1;
        end
    end

    // The sample taken at the end of a live cycle reaches lockwin_sync2 one cycle later, so it is
    // judged at the end of the following live cycle.
    assign slot_end = enable && !lockwin_clr;
    assign history_next = {history, lockwin_sync2};
    assign two_flagged = |(history_next & (history_next - 8'd1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lockwin_clr <= 1'b1;
            primed      <= 1'b0;
            clean_slots <= '0;
            history     <= '0;
            lock        <= 1'b0;
            lost        <= 1'b0;
        end else if (!enable) begin
            lockwin_clr <= 1'b1;
            primed      <= 1'b0;
            clean_slots <= '0;
            history     <= '0;
            lock        <= 1'b0;
            lost        <= 1'b0;
        end else begin
            lockwin_clr <= !lockwin_clr;
            lost        <= 1'b0;

            if (slot_end && !primed) begin
                primed <= 1'b1;
            end else if (slot_end && !lock) begin
                if (lockwin_sync2) begin
                    clean_slots <= '0;
                end else if (clean_slots == 6'(CleanSlots - 1)) begin
                    lock <= 1'b1;
                end else begin
                    clean_slots <= clean_slots + 6'd1;
                end
                history <= '0;
            end else if (slot_end) begin
                if (two_flagged) begin
                    lock        <= 1'b0;
                    lost        <= 1'b1;
                    clean_slots <= '0;
                    history     <= '0;
                end else begin
                    history <= history_next[6:0];
                end
            end
        end
    end

endmodule
