// Control logic of the lockhalfstep PLL. The sequencer brings the loop up after the bias,
// calibrates the band by counting divider cycles against ref_clk, and closes the loop, the
// lock detector watches it, and the standby controller stops and restarts it. Everything runs
// on ref_clk except the divider-cycle counter, and every analog control leaves through a
// flip-flop so that the blocks never see a decode glitch.
module lhs_ctrl (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,

    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,

    output logic       bias_en,
    output logic       ring_en,
    output logic [2:0] band,
    output logic [3:0] n_code,
    output logic [1:0] preset,
    output logic       iso,
    output logic       cp_en,
    output logic       div_run,
    output logic       locked
);

    localparam int TICK_WIDTH = 5;
    localparam int COUNT_WIDTH = 13;
    localparam int LATENCY = 3;

    logic reset_meta;
    logic reset_n;

    logic enable, standby, band_manual_en, autorecal, recal_request, lost_lock;
    logic [2:0] band_manual;
    logic [3:0] n_code_reg;

    logic [TICK_WIDTH-1:0] ticks;

    logic search_start, search_abort, search_busy, search_counting, search_done, search_fail;
    logic search_count_done;
    logic [1:0] search_level;
    logic [2:0] search_band;
    logic [COUNT_WIDTH-1:0] search_count;

    logic closed_state, loop_start, calibrating;
    logic standby_awake, standby_asleep, standby_pump_off, standby_loop_off, standby_ring_off;
    logic standby_release;
    logic [1:0] standby_phase;

    logic lost, lost_after_lock, window_done, window_short;
    logic [COUNT_WIDTH-1:0] window_count;

    logic next_bias_en, next_ring_en, next_div_run, next_cp_en, next_iso, load_ratio;
    logic [1:0] next_preset;
    logic [2:0] next_band;
    logic cal_done, cal_fail;
    logic [3:0] state;
    logic output_enable;
    logic output_clk;

    // reset synchroniser
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    regs u_regs (
        .clk(ref_clk),
        .rst_n(reset_n),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .pready(pready),
        .enable(enable),
        .standby(standby),
        .band_manual_en(band_manual_en),
        .autorecal(autorecal),
        .band_manual(band_manual),
        .n_code(n_code_reg),
        .recal_request(recal_request),
        .lost_lock(lost_lock),
        .locked(locked),
        .lost_lock_set(lost),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .state(state),
        .band(next_band)
    );

    div_counter #(
        .WIDTH(TICK_WIDTH)
    ) u_div_counter (
        .div_clk(div_clk),
        .ref_clk(ref_clk),
        .rst_n(reset_n),
        .ticks(ticks)
    );

    band_search #(
        .COUNT_WIDTH(COUNT_WIDTH),
        .TICK_WIDTH(TICK_WIDTH),
        .LATENCY(LATENCY)
    ) u_band_search (
        .clk(ref_clk),
        .rst_n(reset_n),
        .start(search_start),
        .abort(search_abort),
        .ticks(ticks),
        .busy(search_busy),
        .counting(search_counting),
        .done(search_done),
        .fail(search_fail),
        .level(search_level),
        .band(search_band),
        .count(search_count),
        .count_done(search_count_done)
    );

    startup_seq u_startup_seq (
        .clk(ref_clk),
        .rst_n(reset_n),
        .enable(enable),
        .standby(standby),
        .band_manual_en(band_manual_en),
        .band_manual(band_manual),
        .recal_request(recal_request),
        .autorecal(autorecal),
        .lost_after_lock(lost_after_lock),
        .search_busy(search_busy),
        .search_counting(search_counting),
        .search_done(search_done),
        .search_fail(search_fail),
        .search_level(search_level),
        .search_band(search_band),
        .search_start(search_start),
        .search_abort(search_abort),
        .standby_awake(standby_awake),
        .standby_asleep(standby_asleep),
        .standby_pump_off(standby_pump_off),
        .standby_loop_off(standby_loop_off),
        .standby_ring_off(standby_ring_off),
        .standby_phase(standby_phase),
        .closed_state(closed_state),
        .loop_start(loop_start),
        .bias_en(next_bias_en),
        .ring_en(next_ring_en),
        .div_run(next_div_run),
        .cp_en(next_cp_en),
        .iso(next_iso),
        .preset(next_preset),
        .band(next_band),
        .load_ratio(load_ratio),
        .calibrating(calibrating),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .state(state)
    );

    standby_ctrl u_standby_ctrl (
        .clk(ref_clk),
        .rst_n(reset_n),
        .active(closed_state),
        .request(standby),
        .awake(standby_awake),
        .asleep(standby_asleep),
        .pump_off(standby_pump_off),
        .loop_off(standby_loop_off),
        .ring_off(standby_ring_off),
        .release_pulse(standby_release),
        .phase_code(standby_phase)
    );

    lock_detect #(
        .COUNT_WIDTH(COUNT_WIDTH),
        .TICK_WIDTH(TICK_WIDTH),
        .LATENCY(LATENCY)
    ) u_lock_detect (
        .clk(ref_clk),
        .rst_n(reset_n),
        .start(loop_start),
        .wake(standby_release),
        .clear(calibrating),
        .closed(closed_state && standby_awake),
        .ticks(ticks),
        .locked(locked),
        .lost(lost),
        .lost_after_lock(lost_after_lock),
        .window_done(window_done),
        .window_count(window_count),
        .window_short(window_short)
    );

    // output register, clocked only when a control is to change
    assign output_enable = {next_bias_en, next_ring_en, next_band, next_preset, next_iso, next_cp_en, next_div_run}
                        != {bias_en, ring_en, band, preset, iso, cp_en, div_run}
                        || (load_ratio && !div_run);

    clock_gate u_output_gate (
        .clk(ref_clk),
        .enable(output_enable),
        .gated_clk(output_clk)
    );

    always_ff @(posedge output_clk or negedge reset_n) begin
        if (!reset_n) begin
            bias_en <= 1'b0;
            ring_en <= 1'b0;
            band <= 3'd0;
            n_code <= 4'hf;
            preset <= 2'b00;
            iso <= 1'b0;
            cp_en <= 1'b0;
            div_run <= 1'b0;
        end else begin
            bias_en <= next_bias_en;
            ring_en <= next_ring_en;
            band <= next_band;
            preset <= next_preset;
            iso <= next_iso;
            cp_en <= next_cp_en;
            div_run <= next_div_run;
            if (load_ratio && !div_run)
                n_code <= n_code_reg;
        end
    end

endmodule
