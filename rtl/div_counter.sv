// Divider-cycle counter on div_clk, carried to ref_clk as Gray code through two flip-flops.
// ticks gives the divider cycles seen in each reference cycle, so windows of any length
// can be summed on ref_clk without a wide crossing.
module div_counter #(
    parameter int WIDTH = 5
) (
    input  logic             div_clk,
    input  logic             ref_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] ticks
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_last;

    // div_clk domain
    // rst_n is the ref_clk domain's reset. It is released while the divider is held, when
    // div_clk is idle, so its release needs no synchroniser here.
    assign count_next = count + 1'b1;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray <= '0;
        end else begin
            count <= count_next;
            gray <= count_next ^ (count_next >> 1);
        end
    end

    // ref_clk domain
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            binary_last <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            binary_last <= binary;
        end
    end

    // Gray to binary
    always_comb begin
        for (int i = 0; i < WIDTH; i++)
            binary[i] = ^(gray_sync >> i);
    end

    assign ticks = binary - binary_last;

endmodule
