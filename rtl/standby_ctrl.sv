// Standby of the closed loop. Entry turns the pump off at one reference edge and then, one
// cycle later, isolates the filter, stops the ring and holds the divider, so the band and
// vctrl stay. Wake starts the ring and, WAKE_CYCLES later, releases the divider, the pump and
// the filter at one reference edge; release marks that edge for the lock detector.
module standby_ctrl #(
    parameter int WAKE_CYCLES = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic active,
    input  logic request,
    output logic awake,
    output logic asleep,
    output logic pump_off,
    output logic loop_off,
    output logic ring_off,
    output logic release_pulse,
    output logic [1:0] phase_code
);

    typedef enum logic [1:0] {
        AWAKE,
        ENTRY,
        ASLEEP,
        WAKING
    } phase_t;

    phase_t phase;
    logic [1:0] cycle;
    logic clock_enable;
    logic gated_clk;

    assign awake = phase == AWAKE;
    assign asleep = phase == ASLEEP;
    assign pump_off = phase != AWAKE;
    assign loop_off = phase == ASLEEP || phase == WAKING;
    assign ring_off = phase == ASLEEP;
    assign phase_code = phase;

    // awake and not asked to sleep, nothing changes
    assign clock_enable = phase != AWAKE || (active && request) || release_pulse;

    clock_gate u_clock_gate (
        .clk(clk),
        .enable(clock_enable),
        .gated_clk(gated_clk)
    );

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= AWAKE;
            cycle <= '0;
            release_pulse <= 1'b0;
        end else begin
            release_pulse <= 1'b0;
            if (!active) begin
                phase <= AWAKE;
            end else begin
                case (phase)
                    AWAKE:
                        if (request)
                            phase <= ENTRY;
                    ENTRY:
                        phase <= ASLEEP;
                    ASLEEP:
                        if (!request) begin
                            phase <= WAKING;
                            cycle <= '0;
                        end
                    WAKING:
                        if (cycle == 2'(WAKE_CYCLES - 1)) begin
                            phase <= AWAKE;
                            release_pulse <= 1'b1;
                        end else begin
                            cycle <= cycle + 2'd1;
                        end
                    default:
                        phase <= AWAKE;
                endcase
            end
        end
    end

endmodule
