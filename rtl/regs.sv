// APB register file: CTRL, DIV, BAND and STATUS on ref_clk, zero wait states once out of reset.
module regs (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,

    output logic       enable,
    output logic       standby,
    output logic       band_manual_en,
    output logic       autorecal,
    output logic [2:0] band_manual,
    output logic [3:0] n_code,
    output logic       recal_request,
    output logic       lost_lock,

    input  logic       locked,
    input  logic       lost_lock_set,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic [3:0] state,
    input  logic [2:0] band
);

    localparam logic [3:0] ADDR_CTRL   = 4'h0;
    localparam logic [3:0] ADDR_DIV    = 4'h1;
    localparam logic [3:0] ADDR_BAND   = 4'h2;
    localparam logic [3:0] ADDR_STATUS = 4'h3;

    logic write;
    logic write_ctrl, write_div, write_band, write_status;
    logic clock_enable;
    logic gated_clk;

    // Wait states while the synchronised reset still holds the registers, so that an access
    // started straight out of reset completes only when it can take effect.
    assign pready = rst_n;
    assign write = psel & penable & pwrite;
    assign write_ctrl = write && paddr == ADDR_CTRL;
    assign write_div = write && paddr == ADDR_DIV;
    assign write_band = write && paddr == ADDR_BAND;
    assign write_status = write && paddr == ADDR_STATUS;

    // Between accesses the registers hold, except for the clearing of recal_request and the
    // setting of lost_lock, so the clock runs only for a write and for those two.
    assign clock_enable = write || recal_request || lost_lock_set;

    clock_gate u_clock_gate (
        .clk(clk),
        .enable(clock_enable),
        .gated_clk(gated_clk)
    );

    // control fields
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1;
            standby <= 1'b0;
            band_manual_en <= 1'b0;
            autorecal <= 1'b0;
            band_manual <= 3'd0;
            n_code <= 4'hf;
        end else begin
            if (write_ctrl) begin
                enable <= pwdata[0];
                standby <= pwdata[1];
                band_manual_en <= pwdata[2];
                autorecal <= pwdata[4];
            end
            if (write_div)
                n_code <= pwdata[3:0];
            if (write_band)
                band_manual <= pwdata[2:0];
        end
    end

    // A new ratio or a new manual band is only taken up by a fresh calibration, so every
    // such write asks for one. The sequencer decides whether and when it is honoured.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n)
            recal_request <= 1'b0;
        else
            recal_request <= (write_ctrl && pwdata[3])
                          || write_div
                          || (write_band && band_manual_en)
                          || (write_ctrl && pwdata[2] != band_manual_en);
    end

    // sticky lost lock, write 1 to clear
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n)
            lost_lock <= 1'b0;
        else if (lost_lock_set)
            lost_lock <= 1'b1;
        else if (write_status && pwdata[1])
            lost_lock <= 1'b0;
    end

    // read data
    always_comb begin
        prdata = 8'h00;
        if (psel && !pwrite) begin
            case (paddr)
                ADDR_CTRL:   prdata = {3'b000, autorecal, 1'b0, band_manual_en, standby, enable};
                ADDR_DIV:    prdata = {4'h0, n_code};
                ADDR_BAND:   prdata = {5'b00000, band};
                ADDR_STATUS: prdata = {state, cal_fail, cal_done, lost_lock, locked};
                default:     prdata = 8'h00;
            endcase
        end
    end

endmodule
