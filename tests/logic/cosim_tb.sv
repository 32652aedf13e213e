`timescale 1ns / 1ps

module cosim_tb;

    logic        clk = 0;
    logic        rst_n;
    logic [15:0] q = '0;
    logic [3:0]  dout;
    logic [31:0] selects, trims4, trims3, trims2, trims1, trims0;
    logic [159:0] trim_b;
    int          seed = 7;

    flash_cosim dut (
        .din     ({clk, rst_n, 1'b0, 1'b1, q}),
        .dout    (dout),
        .selects (selects),
        .trims4  (trims4),
        .trims3  (trims3),
        .trims2  (trims2),
        .trims1  (trims1),
        .trims0  (trims0)
    );

    assign trim_b = {trims4, trims3, trims2, trims1, trims0};

    always #2.5 clk = ~clk;

    // decisions change after each rising edge, as the slices' do
    always @(posedge clk) q <= #1.2 16'($urandom(seed));

    initial begin
        #0.5 rst_n = 0;
        #2.6 rst_n = 1;
        #5;
        for (int k = 0; k < 16; k++)
            $display("word %0d %b", k, trim_b[10 * k +: 10]);
        #490;
        $finish;
    end

endmodule
