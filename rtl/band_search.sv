// Band search: a three-step binary search for the fastest band that is not too fast with
// vctrl preset to v_mid, then a fourth count at whichever end the search landed on. Each count
// sums divider cycles over COUNT_CYCLES reference cycles after SETTLE_CYCLES of settling, and
// level gives the preset each count wants. The end counts are taken at the window edges and
// judged against the target alone: code 7 still faster at v_lo means the target is below
// every band, code 0 still slower at v_hi means it is above, and either reports fail.
module band_search #(
    parameter int COUNT_WIDTH = 13,
    parameter int TICK_WIDTH = 5,
    parameter int SETTLE_CYCLES = 25,
    parameter int LATENCY = 3,
    parameter int COUNT_CYCLES = 128,
    parameter int TOO_FAST_COUNT = 142,
    parameter int END_SLOW_COUNT = 128,
    parameter int END_FAST_COUNT = 129
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic                   abort,
    input  logic [TICK_WIDTH-1:0]  ticks,
    output logic                   busy,
    output logic                   counting,
    output logic                   done,
    output logic                   fail,
    output logic [1:0]             level,
    output logic [2:0]             band,
    output logic [COUNT_WIDTH-1:0] count,
    output logic                   count_done
);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT
    } phase_t;

    // preset codes, as the sequencer drives them
    localparam logic [1:0] LEVEL_LO = 2'b01;
    localparam logic [1:0] LEVEL_MID = 2'b10;
    localparam logic [1:0] LEVEL_HI = 2'b11;

    phase_t phase;
    logic [7:0] cycle;
    logic [1:0] step;
    logic [2:0] low;
    logic [2:0] high;
    logic [COUNT_WIDTH-1:0] total;
    logic too_fast;
    logic [2:0] next_low;
    logic [2:0] next_high;
    logic clock_enable;
    logic gated_clk;

    assign busy = phase != IDLE;
    assign counting = phase == COUNT;
    assign total = count + COUNT_WIDTH'(ticks);
    assign too_fast = total >= COUNT_WIDTH'(TOO_FAST_COUNT);

    // Idle with no request, every register holds, so its clock is stopped. The two pulses
    // keep it running for the cycle that clears them.
    assign clock_enable = start || abort || busy || done || count_done;

    clock_gate u_clock_gate (
        .clk(clk),
        .enable(clock_enable),
        .gated_clk(gated_clk)
    );

    // search bounds after this count
    always_comb begin
        next_low = low;
        next_high = high;
        if (too_fast)
            next_low = band + 3'd1;
        else
            next_high = band;
    end

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            cycle <= '0;
            step <= '0;
            low <= 3'd0;
            high <= 3'd7;
            band <= 3'd3;
            level <= LEVEL_MID;
            count <= '0;
            count_done <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            done <= 1'b0;
            count_done <= 1'b0;

            if (abort) begin
                phase <= IDLE;
            end else if (start) begin
                phase <= SETTLE;
                cycle <= '0;
                step <= '0;
                low <= 3'd0;
                high <= 3'd7;
                band <= 3'd3;
                level <= LEVEL_MID;
                fail <= 1'b0;
            end else begin
                case (phase)
                    IDLE: ;

                    // The settling wait also covers the output register and the two
                    // synchroniser stages, so the first cycle counted starts a full
                    // SETTLE_CYCLES after the band reaches the ring.
                    SETTLE: begin
                        if (cycle == 8'(SETTLE_CYCLES + LATENCY - 1)) begin
                            phase <= COUNT;
                            cycle <= '0;
                            count <= '0;
                        end else begin
                            cycle <= cycle + 8'd1;
                        end
                    end

                    COUNT: begin
                        count <= total;
                        if (cycle == 8'(COUNT_CYCLES - 1)) begin
                            count_done <= 1'b1;
                            cycle <= '0;
                            if (step != 2'd3) begin
                                low <= next_low;
                                high <= next_high;
                            end
                            if (step == 2'd3) begin
                                phase <= IDLE;
                                done <= 1'b1;
                                if (level == LEVEL_HI)
                                    fail <= total < COUNT_WIDTH'(END_SLOW_COUNT);
                                else
                                    fail <= total >= COUNT_WIDTH'(END_FAST_COUNT);
                            end else if (step == 2'd2 && next_low == 3'd7) begin
                                // ended on 7: count it at v_lo
                                phase <= SETTLE;
                                step <= 2'd3;
                                band <= 3'd7;
                                level <= LEVEL_LO;
                            end else if (step == 2'd2 && next_low == 3'd0) begin
                                // ended on 0: count it at v_hi
                                phase <= SETTLE;
                                step <= 2'd3;
                                band <= 3'd0;
                                level <= LEVEL_HI;
                            end else if (step == 2'd2) begin
                                phase <= IDLE;
                                done <= 1'b1;
                                band <= next_low;
                            end else begin
                                phase <= SETTLE;
                                step <= step + 2'd1;
                                band <= 3'((32'(next_low) + 32'(next_high)) / 2);
                            end
                        end else begin
                            cycle <= cycle + 8'd1;
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule
