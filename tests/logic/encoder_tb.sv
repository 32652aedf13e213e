`timescale 1ns / 1ps

module encoder_tb;

    localparam real PERIOD = 5.0;
    localparam real DECIDE = 1.2;
    localparam real SETTLE = 0.2;

    logic        clk = 1'b0;
    logic        clk_run = 1'b1;
    logic        rst_n = 1'b1;
    logic        pd = 1'b0;
    logic        cal_en = 1'b0;
    logic [15:0] q = '0;
    logic [3:0]  dout;
    logic [15:0] cal;
    logic [15:0] nbr;
    logic [159:0] trim_b;

    flash_logic dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .cal_en (cal_en),
        .q      (q),
        .dout   (dout),
        .cal    (cal),
        .nbr    (nbr),
        .trim_b (trim_b)
    );

    int checks = 0;
    int failures = 0;
    bit reset_seen = 0;

    // clock, stopped low while clk_run is low as clkdrv does in power-down
    always begin
        #(PERIOD / 2);
        if (clk_run || clk) clk = ~clk;
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %.1f ns: %s", $realtime, what);
        end
    endtask

    // Icarus 13 reports a concatenation wider than 32 bits as unknown, so each output is tested alone.
    function automatic bit unknown_output();
        bit unknown;
        unknown = $isunknown(dout) || $isunknown(cal) || $isunknown(nbr);
        for (int k = 0; k < 5; k++) unknown |= $isunknown(trim_b[32*k +: 32]);
        return unknown;
    endfunction

    // reference encoder
    `include "reference_encoder.svh"

    // decisions of an input above `code` thresholds, with the selects in force
    function automatic logic [15:0] decisions_for(input int code, input logic [15:0] selected_cal,
                                                  input logic [15:0] selected_nbr,
                                                  input logic offset_sign, input int bubble);
        logic [15:0] decisions;
        logic        above;
        int          threshold;

        for (int i = 0; i < 16; i++) begin
            if (selected_cal[i]) begin
                decisions[i] = offset_sign;
            end else begin
                threshold = (i == 15 || selected_nbr[i]) ? i - 1 : i;
                above = threshold < code;
                if (threshold == bubble) above = ~above;
                decisions[i] = above;
            end
        end
        return decisions;
    endfunction

    // model state
    // The excluded comparator is the calibrating one, or with none calibrating the one whose
    // selects changed last, so that its first decision after the change stays out of the code.
    int          model_excluded = 15;
    logic [15:0] seen_cal = 16'h8000;
    logic [15:0] seen_nbr = '0;
    int          release_edges = 0;
    bit          eval_valid = 0;
    int          eval_excluded = 15;
    logic [15:0] eval_cal = 16'h8000;
    logic [15:0] eval_nbr = '0;
    int          eval_intended = -1;
    bit          pending_valid = 0;
    logic [15:0] pending_q = '0;
    int          pending_excluded = 15;
    int          pending_intended = -1;
    int          last_expected = 0;

    function automatic bit model_flag();
        return pd || !rst_n || release_edges < 2;
    endfunction

    always @(negedge rst_n) begin
        model_excluded = 15;
        seen_cal = 16'h8000;
        seen_nbr = '0;
        release_edges = 0;
        eval_valid = 0;
        pending_valid = 0;
        last_expected = 0;
    end

    always @(posedge pd) release_edges = 0;

    // rising edge: capture and stability check
    always @(posedge clk) begin
        if (pd || !rst_n) release_edges = 0;
        else if (release_edges < 2) release_edges++;

        pending_valid = eval_valid;
        pending_q = q;
        pending_excluded = eval_excluded;
        pending_intended = eval_intended;
        eval_valid = rst_n;
        eval_excluded = model_excluded;
        eval_cal = cal;
        eval_nbr = nbr;
        eval_intended = -1;

        #SETTLE;
        if (reset_seen) begin
            check(!unknown_output(), "unknown output after rising edge");
            check(dout === (model_flag() ? 4'd0 : 4'(last_expected)),
                  $sformatf("dout %0d changed away from %0d at a rising edge", dout, last_expected));
            check(cal === seen_cal && nbr === seen_nbr, "selects changed at a rising edge");
        end
    end

    // falling edge: select change and dout check
    always @(negedge clk) begin
        int expected;
        int code;
        int changed;
        int calibrating;

        expected = 0;
        if (!model_flag()) begin
            if (!pending_valid) begin
                failures++;
                $display("FAIL %.1f ns: bench expects a code with no evaluation since reset", $realtime);
            end
            code = reference_code(pending_q, pending_excluded);
            if (pending_intended >= 0)
                check(code == pending_intended,
                      $sformatf("reference gives %0d for intended code %0d (q %h, excluded %0d)",
                                code, pending_intended, pending_q, pending_excluded));
            expected = code;
        end

        #SETTLE;
        if (model_flag()) expected = 0;
        last_expected = expected;
        if (reset_seen && rst_n) begin
            check(!unknown_output(), "unknown output after falling edge");
            check(dout === 4'(expected),
                  $sformatf("dout %0d, expected %0d (q %h, excluded %0d, flag %0d)",
                            dout, expected, pending_q, pending_excluded, model_flag()));

            changed = -1;
            calibrating = -1;
            for (int i = 0; i < 16; i++) begin
                if (cal[i] !== seen_cal[i] || nbr[i] !== seen_nbr[i]) begin
                    check(changed < 0, $sformatf("selects of comparators %0d and %0d changed at once", changed, i));
                    changed = i;
                end
                if (cal[i] === 1'b1) begin
                    check(calibrating < 0, "two comparators calibrating");
                    calibrating = i;
                end
            end
            check(nbr[0] === 1'b0, "nbr[0] high");
            if (calibrating >= 0) begin
                for (int i = 0; i < 15; i++)
                    check(nbr[i] === (i > calibrating), $sformatf("nbr[%0d] with comparator %0d calibrating", i, calibrating));
                model_excluded = calibrating;
            end else if (changed >= 0) begin
                model_excluded = changed;
            end
            seen_cal = cal;
            seen_nbr = nbr;
        end
    end

    // A lone flipped bit next to the transition, or one apart from it, shifts the code by
    // one under a three-input majority, so only bubbles two or more thresholds away count.
    function automatic bit removable(input int code, input int bubble);
        return bubble >= 0 && (bubble <= code - 3 || bubble >= code + 2);
    endfunction

    // one evaluation with a known code
    task automatic step(input int code, input int bubble = -1);
        @(posedge clk);
        #DECIDE;
        q = decisions_for(code, eval_cal, eval_nbr, 1'($urandom_range(1)), bubble);
        eval_intended = code;
    endtask

    // one evaluation with arbitrary decisions
    task automatic step_raw(input logic [15:0] decisions);
        @(posedge clk);
        #DECIDE;
        q = decisions;
    endtask

    // one evaluation whose thermometer, without the excluded comparator, is given
    task automatic step_thermometer(input logic [14:0] thermometer, input int code);
        logic [15:0] decisions;
        int k;
        @(posedge clk);
        #DECIDE;
        k = 0;
        for (int i = 0; i < 16; i++)
            if (i == eval_excluded) begin
                decisions[i] = 1'($urandom_range(1));
            end else begin
                decisions[i] = thermometer[k];
                k++;
            end
        q = decisions;
        eval_intended = code;
    endtask

    task automatic power_down(input real rise_phase, input real fall_phase, input int cycles,
                              input bit stop_clock);
        @(posedge clk);
        #(rise_phase);
        pd = 1'b1;
        #0.05;
        check(dout === 4'd0, $sformatf("dout %0d just after pd rose at phase %.2f", dout, rise_phase));
        if (stop_clock) begin
            @(negedge clk);
            clk_run = 1'b0;
            #(cycles * PERIOD);
            check(dout === 4'd0, "dout not 0 with the clock stopped in power-down");
            pd = 1'b0;
            #(fall_phase);
            clk_run = 1'b1;
        end else begin
            repeat (cycles) step($urandom_range(15));
            @(posedge clk);
            #(fall_phase);
            pd = 1'b0;
        end
    endtask

    int unequal[] = '{13, 2, 2, 13, 0, 15, 15, 0, 7, 8, 8, 7, 1, 14, 14, 1};
    real phases[] = '{0.3, 1.0, 2.0, 2.6, 3.4, 4.6};

    initial begin
        int code;
        int bubble;

        // reset with outputs known
        #0.5;
        rst_n = 1'b0;
        #2.6;
        reset_seen = 1;
        check(!unknown_output(), "unknown output in reset");
        check(dout === 4'd0 && cal === 16'h8000 && nbr === 16'h0000 && &trim_b[159:128] && &trim_b[127:96]
              && &trim_b[95:64] && &trim_b[63:32] && &trim_b[31:0], "reset values");
        #(2 * PERIOD);
        rst_n = 1'b1;

        // sequencer held while cal_en is low
        cal_en = 1'b0;
        for (int code = 0; code < 16; code++) step(code);
        for (int code = 15; code >= 0; code--) step(code);
        check(cal === 16'h8000 && nbr === 16'h0000, "selects moved with cal_en low");

        // a whole rotation and more, every code at every state, both offset signs,
        // through the wrap from 15 to 0 with decisions in flight
        cal_en = 1'b1;
        for (int cycle = 0; cycle < 300; cycle++) step(cycle % 16);
        for (int cycle = 0; cycle < 300; cycle++) step(15 - (7 * cycle) % 16);

        // unequal codes in both orders
        for (int n = 0; n < 20; n++)
            foreach (unequal[k]) step(unequal[k]);

        // single bubbles that the majority removes
        for (int code = 0; code < 16; code++)
            for (int bubble = 0; bubble < 15; bubble++)
                if (removable(code, bubble)) step(code, bubble);

        // several bubbles: the OR of the steps that the majority leaves, 4 | 12 and 2 | 4 | .. | 14
        step_thermometer(15'b000111100001111, 12);
        step_thermometer(15'b101010101010101, 14);
        step(5);
        step_thermometer(15'b101010101010101, 14);
        step_thermometer(15'b000111100001111, 12);

        // power-down entry and release at several phases
        foreach (phases[k]) begin
            step(11);
            power_down(phases[k], phases[(k + 3) % phases.size()], 3 + k, 1'b0);
            for (int n = 0; n < 5; n++) step((4 * n + k) % 16);
        end
        foreach (phases[k]) begin
            step(6);
            power_down(phases[k], phases[(k + 1) % phases.size()], 4, 1'b1);
            for (int n = 0; n < 5; n++) step((3 * n + k) % 16);
        end

        // arbitrary decisions, cal_en toggling
        for (int n = 0; n < 3000; n++) begin
            if ($urandom_range(15) == 0) cal_en = 1'($urandom_range(3) != 0);
            if ($urandom_range(1)) step_raw(16'($urandom));
            else begin
                code = $urandom_range(15);
                bubble = $urandom_range(14);
                step(code, removable(code, bubble) ? bubble : -1);
            end
        end

        // reset in the middle of operation
        cal_en = 1'b1;
        foreach (phases[k]) begin
            repeat (3 + 7 * k) step(9);
            @(posedge clk);
            #(phases[k]);
            rst_n = 1'b0;
            #0.05;
            check(dout === 4'd0 && cal === 16'h8000 && nbr === 16'h0000,
                  $sformatf("outputs just after reset at phase %.2f", phases[k]));
            #(PERIOD + phases[(k + 2) % phases.size()]);
            rst_n = 1'b1;
            repeat (6) step(13);
        end

        repeat (3) @(posedge clk);
        if (failures == 0) $display("%0d checks passed", checks);
        else $display("FAIL %0d of %0d checks failed", failures, checks);
        $finish;
    end

    // watchdog in simulated time
    initial begin
        #2ms;
        $display("FAIL simulation did not finish");
        $finish;
    end

endmodule
