// Integrated clock gate: the kit's latch-and-AND cell in synthesis, the same behaviour in
// simulation. The latch is open while clk is low, so an enable that settles before the rising
// edge gives a gated clock without glitches.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 u_cell (
        .CLK(clk),
        .GATE(enable),
        .GCLK(gated_clk)
    );
`else
    logic enable_latched;

    // Blocking assignments only, so that the gated edge comes in the same time step as clk
    // and every register samples before any of them updates.
    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;
`endif

endmodule
