`timescale 1ns / 1ps

// flash_logic around the model for one whole rotation, with the co-simulation wrapper's trial log
module rotation_tb;

    localparam real SUPPLY = 1.8;

    logic         clk = 0;
    logic         rst_n;
    logic [15:0]  q;
    logic [3:0]   dout;
    logic [15:0]  cal, nbr;
    logic [159:0] trim_b;
    int           cycles;

    flash_logic logic_core (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (1'b0),
        .cal_en (1'b1),
        .q      (q),
        .dout   (dout),
        .cal    (cal),
        .nbr    (nbr),
        .trim_b (trim_b)
    );

    flash_model #(.PARAMETERS("rotation_parameters.txt")) analog (
        .clk    (clk),
        .vin    (0.0),
        .vdd    (SUPPLY),
        .cal    (cal),
        .nbr    (nbr),
        .trim_b (trim_b),
        .q      (q)
    );

    flash_trial_log log (
        .clk      (clk),
        .enabled  (1'b1),
        .pointer  (logic_core.pointer),
        .starting (!logic_core.hold && logic_core.step == logic_core.FIRST_TRIAL),
        .deciding (!logic_core.hold && logic_core.deciding),
        .storing  (!logic_core.hold && logic_core.step == logic_core.RETURN),
        .decision (logic_core.decision),
        .trim_b   (trim_b)
    );

    always #2.5 clk = ~clk;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "rotation_tb needs +cycles=N");
        #0.5 rst_n = 0;
        #2.6 rst_n = 1;
        repeat (cycles) @(posedge clk);
        $finish;
    end

endmodule
