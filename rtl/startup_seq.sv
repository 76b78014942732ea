// Start-up and calibration sequencer. After enable it waits for the bias (the ring's filtered
// bias follows it while the ring is stopped), loads the ratio with the divider held, runs the
// band search with vctrl preset to v_mid and closes the loop from there. A new ratio, a manual
// band, a recalibrate write or, with autorecal, a lost lock starts the calibration again, and
// a request made in standby waits for wake. Standby during calibration parks the loop, and
// wake then calibrates from the start.
module startup_seq #(
    parameter int BIAS_CYCLES = 320,
    parameter int PRESET_CYCLES = 25
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       standby,
    input  logic       band_manual_en,
    input  logic [2:0] band_manual,
    input  logic       recal_request,
    input  logic       autorecal,
    input  logic       lost_after_lock,

    input  logic       search_busy,
    input  logic       search_counting,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [1:0] search_level,
    input  logic [2:0] search_band,
    output logic       search_start,
    output logic       search_abort,

    input  logic       standby_awake,
    input  logic       standby_asleep,
    input  logic       standby_pump_off,
    input  logic       standby_loop_off,
    input  logic       standby_ring_off,
    input  logic [1:0] standby_phase,
    output logic       closed_state,
    output logic       loop_start,

    output logic       bias_en,
    output logic       ring_en,
    output logic       div_run,
    output logic       cp_en,
    output logic       iso,
    output logic [1:0] preset,
    output logic [2:0] band,
    output logic       load_ratio,
    output logic       calibrating,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [3:0] state
);

    typedef enum logic [2:0] {
        OFF,
        BIAS_WAIT,
        LOAD,
        SEARCH,
        PRESET,
        CLOSED,
        CAL_FAIL,
        PARKED
    } seq_t;

    localparam logic [1:0] PRESET_NONE = 2'b00;
    localparam logic [1:0] PRESET_MID = 2'b10;

    // STATUS.state
    localparam logic [3:0] STATE_OFF = 4'd0;
    localparam logic [3:0] STATE_BIAS_WAIT = 4'd1;
    localparam logic [3:0] STATE_LOAD = 4'd2;
    localparam logic [3:0] STATE_SETTLE = 4'd3;
    localparam logic [3:0] STATE_COUNT = 4'd4;
    localparam logic [3:0] STATE_PRESET = 4'd5;
    localparam logic [3:0] STATE_CLOSED = 4'd6;
    localparam logic [3:0] STATE_STANDBY_ENTRY = 4'd7;
    localparam logic [3:0] STATE_STANDBY = 4'd8;
    localparam logic [3:0] STATE_WAKE = 4'd9;
    localparam logic [3:0] STATE_CAL_FAIL = 4'd10;
    localparam logic [3:0] STATE_PARKED = 4'd11;

    seq_t seq;
    logic [8:0] cycle;
    logic recal_pending;
    logic [2:0] cal_band;
    logic recal_now;
    logic wake_to_recal;
    logic standby_waking;
    logic waiting;
    logic clock_enable;
    logic gated_clk;

    assign closed_state = seq == CLOSED;
    assign recal_now = recal_request || (autorecal && lost_after_lock);
    assign standby_waking = standby_loop_off && !standby_ring_off;

    // A request is taken as it arrives, in wake too, so that the pump never runs ahead of the
    // search. Only standby entry and a standby still asked for hold it back.
    assign wake_to_recal = (recal_pending || recal_now)
                        && (standby_awake || standby_waking || (standby_asleep && !standby));

    // The ratio output only follows DIV in LOAD, where the divider is held.
    assign load_ratio = seq == LOAD;
    assign calibrating = seq == OFF || seq == LOAD;

    // The search starts on the edge that enters SEARCH and runs only while the sequencer
    // stays there.
    assign search_start = seq == LOAD && cycle != 9'd0 && !standby && !band_manual_en;
    assign search_abort = search_busy && seq != SEARCH;

    // In lock, after a failed calibration and parked in standby nothing changes until a request,
    // a disable or the end of standby, so the clock is stopped there. loop_start keeps it
    // running for the cycle that clears it.
    assign waiting = seq == CLOSED || seq == CAL_FAIL || (seq == PARKED && standby);
    assign clock_enable = !waiting || !enable || recal_now || recal_pending || loop_start;

    clock_gate u_clock_gate (
        .clk(clk),
        .enable(clock_enable),
        .gated_clk(gated_clk)
    );

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            seq <= OFF;
            cycle <= '0;
            recal_pending <= 1'b0;
            cal_band <= 3'd0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            loop_start <= 1'b0;
        end else begin
            loop_start <= 1'b0;

            if (!enable) begin
                seq <= OFF;
                recal_pending <= 1'b0;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end else begin
                case (seq)
                    OFF: begin
                        seq <= BIAS_WAIT;
                        cycle <= '0;
                    end

                    BIAS_WAIT: begin
                        if (cycle == 9'(BIAS_CYCLES - 1)) begin
                            cycle <= '0;
                            if (standby)
                                seq <= PARKED;
                            else
                                seq <= LOAD;
                        end else begin
                            cycle <= cycle + 9'd1;
                        end
                    end

                    // two cycles, so that the new ratio reaches the divider after it is held
                    LOAD: begin
                        recal_pending <= 1'b0;
                        cal_done <= 1'b0;
                        cal_fail <= 1'b0;
                        if (cycle == 9'd0) begin
                            cycle <= 9'd1;
                        end else begin
                            cycle <= '0;
                            if (standby) begin
                                seq <= PARKED;
                            end else if (band_manual_en) begin
                                seq <= PRESET;
                                cal_band <= band_manual;
                                cal_done <= 1'b1;
                            end else begin
                                seq <= SEARCH;
                            end
                        end
                    end

                    SEARCH: begin
                        if (standby) begin
                            seq <= PARKED;
                        end else if (recal_now) begin
                            seq <= LOAD;
                            cycle <= '0;
                        end else if (search_done) begin
                            cal_band <= search_band;
                            cycle <= '0;
                            if (search_fail) begin
                                seq <= CAL_FAIL;
                                cal_fail <= 1'b1;
                            end else begin
                                seq <= PRESET;
                                cal_done <= 1'b1;
                            end
                        end
                    end

                    PRESET: begin
                        if (standby) begin
                            seq <= PARKED;
                        end else if (recal_now) begin
                            seq <= LOAD;
                            cycle <= '0;
                        end else if (cycle == 9'(PRESET_CYCLES - 1)) begin
                            seq <= CLOSED;
                            loop_start <= 1'b1;
                        end else begin
                            cycle <= cycle + 9'd1;
                        end
                    end

                    CLOSED: begin
                        if (recal_now)
                            recal_pending <= 1'b1;
                        if (wake_to_recal) begin
                            seq <= LOAD;
                            cycle <= '0;
                        end
                    end

                    CAL_FAIL: begin
                        if (recal_request) begin
                            seq <= LOAD;
                            cycle <= '0;
                        end
                    end

                    PARKED: begin
                        if (!standby) begin
                            seq <= LOAD;
                            cycle <= '0;
                        end
                    end

                    default: seq <= OFF;
                endcase
            end
        end
    end

    // analog controls
    always_comb begin
        bias_en = 1'b1;
        ring_en = 1'b0;
        div_run = 1'b0;
        cp_en = 1'b0;
        iso = 1'b0;
        preset = PRESET_NONE;
        band = cal_band;
        state = STATE_OFF;
        case (seq)
            OFF: begin
                bias_en = 1'b0;
            end
            BIAS_WAIT: begin
                preset = PRESET_MID;
                state = STATE_BIAS_WAIT;
            end
            LOAD: begin
                ring_en = 1'b1;
                preset = PRESET_MID;
                state = STATE_LOAD;
            end
            SEARCH: begin
                ring_en = 1'b1;
                div_run = 1'b1;
                preset = search_level;
                band = search_band;
                state = search_counting ? STATE_COUNT : STATE_SETTLE;
            end
            PRESET: begin
                ring_en = 1'b1;
                preset = PRESET_MID;
                state = STATE_PRESET;
            end
            CLOSED: begin
                ring_en = !standby_ring_off;
                div_run = !standby_loop_off;
                cp_en = !standby_pump_off;
                iso = standby_loop_off;
                case (standby_phase)
                    2'd0: state = STATE_CLOSED;
                    2'd1: state = STATE_STANDBY_ENTRY;
                    2'd2: state = STATE_STANDBY;
                    default: state = STATE_WAKE;
                endcase
            end
            CAL_FAIL: begin
                preset = PRESET_MID;
                state = STATE_CAL_FAIL;
            end
            PARKED: begin
                iso = 1'b1;
                state = STATE_PARKED;
            end
            default: ;
        endcase
    end

endmodule
