// Reset test: every output of lhs_ctrl must be 0 or 1 from reset on, with div_clk idle.
`timescale 1ns / 1ps

module reset_tb;

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic rst_n = 1'b0;
    logic psel = 1'b0;
    logic penable = 1'b0;
    logic pwrite = 1'b0;
    logic [3:0] paddr = 4'h0;
    logic [7:0] pwdata = 8'h00;

    logic [7:0] prdata;
    logic pready, bias_en, ring_en, iso, cp_en, div_run, locked;
    logic [2:0] band;
    logic [3:0] n_code;
    logic [1:0] preset;

    int errors = 0;
    int checks = 0;

    lhs_ctrl dut (.*);

    always #10 ref_clk = ~ref_clk;

    wire [29:0] outputs = {prdata, pready, bias_en, ring_en, band, n_code, preset, iso, cp_en, div_run, locked};

    // checked half a cycle after every reference edge
    always @(negedge ref_clk) begin
        checks++;
        if (^outputs === 1'bx) begin
            errors++;
            if (errors <= 10)
                $display("reset test: unknown output at %0t ns: %b", $time, outputs);
        end
    end

    task automatic read(input logic [3:0] address);
        @(posedge ref_clk);
        psel <= 1'b1;
        paddr <= address;
        @(posedge ref_clk);
        penable <= 1'b1;
        @(posedge ref_clk);
        psel <= 1'b0;
        penable <= 1'b0;
    endtask

    initial begin
        repeat (5) @(posedge ref_clk);
        rst_n <= 1'b1;

        // through the bias wait into the first search count, reading every register
        repeat (20) @(posedge ref_clk);
        for (int address = 0; address < 16; address++)
            read(address[3:0]);
        repeat (400) @(posedge ref_clk);

        // reset again in mid-sequence
        rst_n <= 1'b0;
        repeat (3) @(posedge ref_clk);
        rst_n <= 1'b1;
        repeat (50) @(posedge ref_clk);

        if (errors == 0 && checks > 400)
            $display("reset test: pass");
        else
            $display("reset test: fail, %0d unknown of %0d checks", errors, checks);
        $finish;
    end

endmodule
