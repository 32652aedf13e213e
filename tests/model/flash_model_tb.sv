`timescale 1ns / 1ps

// Icarus passes a string parameter on to an instance only as a literal, so the parameter
// file comes in as a macro (-DMODEL_PARAMETERS=\"path\")
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "model_parameters.txt"
`endif

module flash_model_tb;

    logic         clk = 0;
    real          vin = 0.0;
    real          vdd = 1.8;
    logic [15:0]  cal = '0;
    logic [15:0]  nbr = '0;
    logic [159:0] trim_b = '1;
    logic [15:0]  q;

    flash_model #(.PARAMETERS(`MODEL_PARAMETERS), .SEED(7)) dut (
        .clk(clk), .vin(vin), .vdd(vdd), .cal(cal), .nbr(nbr), .trim_b(trim_b), .q(q)
    );

    always #2.5 clk = ~clk;

    real rise_time, moved_time;
    always @(posedge clk) rise_time = $realtime;

    // one evaluation at the given input, applied in precharge, read late in the next one
    task automatic decide(input real level, input int comparator, output logic decision);
        @(negedge clk);
        vin = level;
        @(posedge clk);
        #2.4;
        decision = q[comparator];
    endtask

    task automatic bisect(input int comparator, output real level);
        real low, high, middle;
        logic decision;
        low = -0.6;
        high = 0.6;
        repeat (32) begin
            middle = 0.5 * (low + high);
            decide(middle, comparator, decision);
            if (decision) high = middle;
            else low = middle;
        end
        level = 0.5 * (low + high);
    endtask

    task automatic enable(input int comparator, input string side, input int bit_index);
        trim_b[10 * comparator + (side == "up" ? 5 : 0) + bit_index] = 1'b0;
    endtask

    task automatic report_threshold(input string name, input int comparator);
        real level;
        bisect(comparator, level);
        $display("%s = %.6f", name, level * 1e3);
        trim_b = '1;
        cal = '0;
        nbr = '0;
        vdd = 1.8;
    endtask

    // time from the rising edge to q moving, after a decision the other way
    task automatic report_time(input string name, input int comparator, input real start, input real level);
        logic decision;
        decide(start, comparator, decision);
        @(negedge clk);
        vin = level;
        @(q[comparator]);
        $display("%s = %.6f", name, $realtime - rise_time);
    endtask

    initial begin
        logic decision;
        int ones;

        if ($test$plusargs("noise")) begin
            ones = 0;
            repeat (4000) begin
                decide(0.0065, 7, decision);
                ones += decision;
            end
            $display("ones_at_plus_5mv = %.6f", ones / 4000.0);
            $finish;
        end

        report_threshold("code0_c7_mv", 7);

        enable(7, "up", 3);
        report_threshold("up3_c7_mv", 7);

        enable(7, "down", 1);
        report_threshold("down1_c7_mv", 7);

        enable(7, "up", 3);
        enable(7, "up", 2);
        enable(7, "up", 0);
        report_threshold("up13_c7_mv", 7);

        enable(3, "up", 2);
        report_threshold("up2_c3_mv", 3);

        nbr[5] = 1'b1;
        report_threshold("nbr_c5_mv", 5);

        nbr[15] = 1'b1;
        report_threshold("nbr_c15_mv", 15);

        vdd = 1.6;
        enable(7, "up", 3);
        bisect(7, moved_time);
        $display("up3_c7_low_supply_mv = %.6f", moved_time * 1e3);
        trim_b = '1;
        vdd = 1.8;

        // calibrating: the input pair sits on the own taps, so vin does not matter
        cal[9] = 1'b1;
        decide(0.6, 9, decision);
        $display("cal_code0_high = %0d", decision);
        decide(-0.6, 9, decision);
        $display("cal_code0_low = %0d", decision);
        enable(9, "down", 2);
        decide(0.6, 9, decision);
        $display("cal_down2_high = %0d", decision);
        decide(-0.6, 9, decision);
        $display("cal_down2_low = %0d", decision);
        cal = '0;
        trim_b = '1;

        // comparator 7 sits at 1.5 mV at 1.8 V and at 0.5 mV at 1.6 V
        report_time("decide_1mv_ns", 7, -0.1, 0.0025);
        report_time("decide_10mv_ns", 7, -0.1, 0.0115);
        report_time("decide_200mv_ns", 7, -0.1, 0.2015);
        report_time("decide_falling_10mv_ns", 7, 0.1, -0.0085);

        vdd = 1.6;
        decide(-0.1, 7, decision);
        decide(0.00050001, 7, decision);
        $display("lost_q = %0d", decision);
        decide(0.0015, 7, decision);
        $display("kept_q = %0d", decision);

        $display("done = 1");
        $finish;
    end

endmodule
