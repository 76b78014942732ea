// Lock detect: sums divider cycles over windows of LOCK_CYCLES reference cycles while the loop
// is closed, and reads locked while the last four windows are each within one count and their
// sum within one of 4 x LOCK_CYCLES. A window off by two, or a running difference of two once
// the loop has read locked (a loop slipping slowly at a rail), is a lost lock. After wake the
// first window is WAKE_CYCLES long and only checks the restart.
module lock_detect #(
    parameter int COUNT_WIDTH = 13,
    parameter int TICK_WIDTH = 5,
    parameter int LOCK_CYCLES = 256,
    parameter int WAKE_CYCLES = 32,
    parameter int LATENCY = 3
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic                   wake,
    input  logic                   clear,
    input  logic                   closed,
    input  logic [TICK_WIDTH-1:0]  ticks,
    output logic                   locked,
    output logic                   lost,
    output logic                   lost_after_lock,
    output logic                   window_done,
    output logic [COUNT_WIDTH-1:0] window_count,
    output logic                   window_short
);

    logic [1:0] delay;
    logic pending;
    logic counting;
    logic short_window;
    logic [8:0] cycle;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] total;
    logic signed [COUNT_WIDTH:0] error;
    logic [COUNT_WIDTH-1:0] length;
    logic [2:0] entries;
    logic signed [1:0] history_oldest;
    logic signed [1:0] history_middle;
    logic signed [1:0] history_newest;
    logic signed [3:0] history_sum;
    logic signed [2:0] drift;
    logic signed [3:0] drift_next;
    logic armed;
    logic last_cycle;
    logic big_error;
    logic good_error;
    logic drift_lost;
    logic window_enable;
    logic window_clk;

    assign total = count + COUNT_WIDTH'(ticks);
    assign length = short_window ? COUNT_WIDTH'(WAKE_CYCLES) : COUNT_WIDTH'(LOCK_CYCLES);
    assign error = $signed({1'b0, total}) - $signed({1'b0, length});
    assign last_cycle = counting && cycle == 9'(length - 1);
    assign big_error = error >= 2 || error <= -2;
    assign good_error = !big_error;
    assign history_sum = 4'(history_oldest) + 4'(history_middle) + 4'(history_newest) + 4'(error);
    assign drift_next = 4'(drift) + 4'(error);
    assign drift_lost = armed && (drift_next >= 2 || drift_next <= -2);

    // Every window end, and the first cycle of each pulse, needs the clock of the window
    // registers. In lock that is one cycle in LOCK_CYCLES, so they get their own gate.
    assign window_enable = clear || start || wake || last_cycle || lost || lost_after_lock || window_done;

    clock_gate u_clock_gate (
        .clk(clk),
        .enable(window_enable),
        .gated_clk(window_clk)
    );

    // window counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay <= '0;
            pending <= 1'b0;
            counting <= 1'b0;
            cycle <= '0;
            count <= '0;
        end else begin
            // Wait out the output register and the synchroniser before the first window, so
            // that it holds only cycles of the closed loop. The pulses come one cycle after
            // the release, hence LATENCY - 2.
            if (clear) begin
                pending <= 1'b0;
                counting <= 1'b0;
            end else if (start || wake) begin
                pending <= 1'b1;
                delay <= '0;
                counting <= 1'b0;
            end else if (!closed) begin
                // frozen: a window cut short is dropped, flags and history are kept
                pending <= 1'b0;
                counting <= 1'b0;
            end else if (pending) begin
                if (delay == 2'(LATENCY - 2)) begin
                    pending <= 1'b0;
                    counting <= 1'b1;
                    cycle <= '0;
                    count <= '0;
                end else begin
                    delay <= delay + 2'd1;
                end
            end else if (counting) begin
                count <= total;
                cycle <= cycle + 9'd1;
                if (last_cycle) begin
                    cycle <= '0;
                    count <= '0;
                end
            end
        end
    end

    // window results and lock state
    always_ff @(posedge window_clk or negedge rst_n) begin
        if (!rst_n) begin
            short_window <= 1'b0;
            entries <= '0;
            history_oldest <= '0;
            history_middle <= '0;
            history_newest <= '0;
            drift <= '0;
            armed <= 1'b0;
            locked <= 1'b0;
            lost <= 1'b0;
            lost_after_lock <= 1'b0;
            window_done <= 1'b0;
            window_count <= '0;
            window_short <= 1'b0;
        end else begin
            lost <= 1'b0;
            lost_after_lock <= 1'b0;
            window_done <= 1'b0;

            if (clear) begin
                entries <= '0;
                locked <= 1'b0;
                armed <= 1'b0;
                drift <= '0;
            end else if (start || wake) begin
                short_window <= wake;
                drift <= '0;
                if (start) begin
                    entries <= '0;
                    locked <= 1'b0;
                    armed <= 1'b0;
                end
            end else if (closed && !pending && last_cycle) begin
                short_window <= 1'b0;
                window_done <= 1'b1;
                window_count <= total;
                window_short <= short_window;

                if (big_error || (drift_lost && !short_window)) begin
                    entries <= '0;
                    locked <= 1'b0;
                    armed <= 1'b0;
                    drift <= '0;
                    lost <= 1'b1;
                    lost_after_lock <= armed;
                end else if (!short_window) begin
                    history_oldest <= history_middle;
                    history_middle <= history_newest;
                    history_newest <= 2'(error);
                    if (entries != 3'd4)
                        entries <= entries + 3'd1;
                    if (armed) begin
                        drift <= 3'(drift_next);
                    end
                    if (entries >= 3'd3 && (history_sum >= -1 && history_sum <= 1)) begin
                        locked <= 1'b1;
                        if (!armed) begin
                            armed <= 1'b1;
                            drift <= '0;
                        end
                    end else begin
                        locked <= 1'b0;
                    end
                end
            end
        end
    end

endmodule
