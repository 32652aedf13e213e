`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD = 5.0;

    logic         clk;
    logic         clk_run = 1'b0;
    logic         rst_n;
    logic         pd;
    logic         cal_en;
    logic [15:0]  q;
    logic [3:0]   dout;
    logic [15:0]  cal;
    logic [15:0]  nbr;
    logic [159:0] trim_b;
    logic [195:0] outputs;
    logic [195:0] ever_unknown = '0;
    int           checks = 0;
    bit           armed = 0;

    flash_logic dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cal_en(cal_en), .q(q),
        .dout(dout), .cal(cal), .nbr(nbr), .trim_b(trim_b)
    );

    assign outputs = {dout, cal, nbr, trim_b};

    // Icarus reports a concatenation wider than 32 bits as unknown, so each bit is tested alone
    task automatic sample();
        if (!armed) return;
        checks++;
        for (int b = 0; b < 196; b++)
            if ($isunknown(outputs[b])) ever_unknown[b] = 1'b1;
    endtask

    always begin
        #(PERIOD / 2);
        if (clk_run) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // every output checked shortly after each clock edge and each input change
    always @(clk) begin
        #0.3;
        sample();
    end

    // decisions of the slices, known once the comparators run
    always @(posedge clk) begin
        #1.2;
        q = 16'($urandom);
    end

    task automatic cycles(input int count);
        repeat (count) begin
            #PERIOD;
            sample();
        end
    endtask

    initial begin
        // power-up with every input unknown, then reset with the clock stopped low
        #1;
        clk = 1'b0;
        rst_n = 1'b0;
        #0.5;
        armed = 1;
        sample();
        cycles(2);
        pd = 1'b0;
        cal_en = 1'b1;
        q = '0;
        cycles(2);

        // release, and run through searches, a power-down and cal_en low
        clk_run = 1'b1;
        cycles(3);
        rst_n = 1'b1;
        cycles(120);
        pd = 1'b1;
        cycles(4);
        clk_run = 1'b0;
        cycles(3);
        pd = 1'b0;
        clk_run = 1'b1;
        cycles(60);
        cal_en = 1'b0;
        cycles(10);
        cal_en = 1'b1;

        // reset again with the clock running and pd high, released with pd still high
        rst_n = 1'b0;
        pd = 1'b1;
        cycles(3);
        rst_n = 1'b1;
        cycles(3);
        pd = 1'b0;
        cycles(80);

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
