`timescale 1ns / 1ps

// Icarus passes a string parameter on to an instance only as a literal, so the parameter
// file comes in as a macro (-DMODEL_PARAMETERS=\"path\")
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "model_parameters.txt"
`endif

module logic_tb;

    localparam real PERIOD = 5.0;
    localparam real SETTLE = 0.2;
    localparam int  HOLD_AFTER_POWER_DOWN = 32;

    logic         source = 1'b0;
    logic         pd_latched;
    logic         clk;
    logic         rst_n = 1'b1;
    logic         pd = 1'b0;
    logic         cal_en = 1'b0;
    real          vin = 0.0;
    real          vdd = 1.8;
    logic [15:0]  q_model;
    logic [15:0]  q_dut;
    logic [15:0]  poison_mask = '0;
    logic [15:0]  poison_value = '0;
    logic [3:0]   dout;
    logic [15:0]  cal;
    logic [15:0]  nbr;
    logic [159:0] trim_b;

    // clkdrv's gate: a latch that passes pd while the clock is low, so no pulse is cut
    always #(PERIOD / 2) source = ~source;

    always_latch
        if (!source) pd_latched = pd;

    assign clk = source & ~pd_latched;

    flash_model #(.PARAMETERS(`MODEL_PARAMETERS), .SEED(11)) model (
        .clk(clk), .vin(vin), .vdd(vdd), .cal(cal), .nbr(nbr), .trim_b(trim_b), .q(q_model)
    );

    // the first decision of a comparator after its selects change reaches the logic inverted
    // against what the code needs, so that using it shows in dout or in the searched word
    assign q_dut = (q_model & ~poison_mask) | (poison_value & poison_mask);

    flash_logic dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cal_en(cal_en), .q(q_dut),
        .dout(dout), .cal(cal), .nbr(nbr), .trim_b(trim_b)
    );

    int checks = 0;
    int failures = 0;
    bit started = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 50) $display("FAIL %.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit unknown_output();
        bit unknown;
        unknown = $isunknown(dout) || $isunknown(cal) || $isunknown(nbr);
        for (int k = 0; k < 5; k++) unknown |= $isunknown(trim_b[32*k +: 32]);
        return unknown;
    endfunction

    // trim word to plate enables, as sorrel.search.enables
    function automatic logic [9:0] enables(input int word);
        logic [9:0] levels;
        for (int b = 0; b < 5; b++) begin
            levels[5 + b] = !(word[5] && word[b]);
            levels[b] = !(!word[5] && word[b]);
        end
        return levels;
    endfunction

    // reference encoder
    `include "reference_encoder.svh"

    function automatic int served_threshold(input int i, input logic selected_nbr);
        return (i == 15 || selected_nbr) ? i - 1 : i;
    endfunction

    // the search rule, as sorrel.search.TrimSearch
    int search_first;
    int search_sign;
    int search_magnitude;
    int search_bit;
    bit search_done;
    int search_decisions[$];

    function automatic void search_start();
        search_first = -1;
        search_sign = 0;
        search_magnitude = 0;
        search_bit = -1;
        search_done = 0;
        search_decisions.delete();
    endfunction

    function automatic int search_code();
        if (search_done) return search_sign << 5 | search_magnitude;
        if (search_first < 0) return 0;
        return search_sign << 5 | search_magnitude | 1 << search_bit;
    endfunction

    function automatic void search_feed(input int decision);
        search_decisions.push_back(decision);
        if (search_first < 0) begin
            search_first = decision;
            search_sign = decision;
            search_bit = 4;
            return;
        end
        if (decision == search_first) search_magnitude |= 1 << search_bit;
        if (search_bit == 0) begin
            if (search_first == 1 && search_magnitude < 31) search_magnitude++;
            search_done = 1;
        end else begin
            search_bit--;
        end
    endfunction

    // reference of the sequencer
    bit          ref_flag;
    bit          ref_seen;
    bit          ref_seen_late;
    bit [1:0]    ref_run;
    int          ref_settle;
    int          ref_pointer;
    int          ref_step;
    int          ref_trial;
    logic [15:0] ref_cal;
    logic [15:0] ref_nbr;
    int          ref_word[16];
    int          release_edges;
    int          searches_done = 0;
    int          restarts = 0;
    int          last_calibrated = 15;
    logic [15:0] captured;
    int          eval_excluded;
    int          pending_excluded;
    logic [15:0] pending_q;
    bit          pending_valid;
    bit          eval_valid;
    int          last_expected;
    logic [15:0] seen_cal;
    logic [15:0] seen_nbr;
    int          fresh;

    task automatic reference_reset();
        ref_flag = 1;
        ref_seen = 1;
        ref_seen_late = 1;
        ref_run = 2'b00;
        ref_settle = 0;
        ref_pointer = 15;
        ref_step = 0;
        ref_trial = 0;
        ref_cal = 16'h8000;
        ref_nbr = '0;
        foreach (ref_word[k]) ref_word[k] = 0;
        release_edges = 0;
        eval_valid = 0;
        pending_valid = 0;
        last_expected = 0;
        seen_cal = 16'h8000;
        seen_nbr = '0;
        fresh = -1;
        last_calibrated = 15;
        poison_mask = '0;
        search_start();
    endtask

    initial reference_reset();

    always @(negedge rst_n) reference_reset();

    always @(posedge pd) begin
        ref_flag = 1;
        release_edges = 0;
    end

    function automatic bit dout_blanked();
        return pd || !rst_n || release_edges < 2;
    endfunction

    // rising edge: the capture and the flags
    always @(posedge clk) begin
        if (pd || !rst_n) release_edges = 0;
        else if (release_edges < 2) release_edges++;

        ref_seen_late = ref_seen;
        ref_seen = ref_flag;
        ref_flag = pd || !rst_n;

        captured = q_model;
        pending_valid = eval_valid;
        pending_q = q_model;
        pending_excluded = eval_excluded;
        eval_valid = rst_n;
        eval_excluded = ref_pointer;

        #0.05;
        poison_mask = '0;
        #(SETTLE - 0.05);
        if (started) begin
            check(!unknown_output(), "unknown output after a rising edge");
            check(dout === (dout_blanked() ? 4'd0 : 4'(last_expected)),
                  $sformatf("dout %0d changed at a rising edge", dout));
            check(cal === seen_cal && nbr === seen_nbr, "selects changed at a rising edge");
        end
    end

    // falling edge: the poison of the evaluation that has just ended, then the sequencer step
    always @(negedge clk) begin
        bit hold;
        bit open [16];
        int expected;
        int changed;
        int threshold;
        int calibrating;

        if (fresh >= 0) begin
            poison_mask = '0;
            poison_mask[fresh] = 1'b1;
            if (seen_cal[fresh]) begin
                poison_value[fresh] = !q_model[fresh];
            end else begin
                threshold = served_threshold(fresh, seen_nbr[fresh]);
                poison_value[fresh] = !((threshold < ref_pointer) ? q_model[threshold]
                                                                  : q_model[threshold + 1]);
            end
        end
        fresh = -1;

        expected = 0;
        if (!dout_blanked()) begin
            if (!pending_valid) check(0, "a code is expected with no evaluation since reset");
            expected = reference_code(pending_q, pending_excluded);
        end

        // sequencer, held in reset
        if (!rst_n) begin
            reference_reset();
        end else begin
            hold = ref_seen || ref_settle != 0 || !ref_run[1];
            foreach (open[k]) open[k] = ref_cal[k];
            if (ref_seen && (!ref_seen_late || ref_settle != 0)) ref_settle = HOLD_AFTER_POWER_DOWN - 1;
            else if (ref_settle != 0) ref_settle--;
            ref_run = {ref_run[0], cal_en};

            if (hold) begin
                if (ref_step <= 18) begin
                    if (ref_step != 0) restarts++;
                    ref_step = 0;
                end
            end else if (ref_step == 0) begin
                search_start();
                ref_trial = search_code();
                ref_step = 1;
            end else if (ref_step <= 18 && ref_step % 3 == 0) begin
                search_feed(captured[ref_pointer]);
                ref_trial = search_code();
                check(search_done == (ref_step == 18), "search length");
                if (search_done) begin
                    $display("search %0d decisions %0d %0d %0d %0d %0d %0d word %0d", ref_pointer,
                             search_decisions[0], search_decisions[1], search_decisions[2],
                             search_decisions[3], search_decisions[4], search_decisions[5], ref_trial);
                    searches_done++;
                end
                ref_step++;
            end else if (ref_step < 19) begin
                ref_step++;
            end else if (ref_step == 19) begin
                ref_cal = '0;
                ref_nbr[15] = 1'b1;
                ref_step = 20;
            end else if (ref_step == 20 && ref_pointer != 15) begin
                ref_pointer++;
                ref_cal[ref_pointer] = 1'b1;
                ref_nbr[ref_pointer] = 1'b0;
                ref_step = 0;
            end else begin
                ref_pointer--;
                if (ref_pointer == 0) begin
                    ref_cal[0] = 1'b1;
                    ref_step = 0;
                end else begin
                    ref_nbr[ref_pointer] = 1'b1;
                    ref_step = 21;
                end
            end
            foreach (open[k]) if (open[k] || ref_cal[k]) ref_word[k] = ref_trial;
        end

        #SETTLE;
        if (dout_blanked()) expected = 0;
        last_expected = expected;
        if (started && rst_n) begin
            check(!unknown_output(), "unknown output after a falling edge");
            check(dout === 4'(expected), $sformatf("dout %0d, expected %0d (q %h, excluded %0d)",
                                                  dout, expected, pending_q, pending_excluded));
            check(cal === ref_cal, $sformatf("cal %h, expected %h", cal, ref_cal));
            check(nbr === ref_nbr, $sformatf("nbr %h, expected %h", nbr, ref_nbr));
            for (int k = 0; k < 16; k++)
                check(trim_b[10*k +: 10] === enables(ref_word[k]),
                      $sformatf("trim of comparator %0d is %b, expected word %0d", k,
                                trim_b[10*k +: 10], ref_word[k]));

            // make-before-break: one comparator changes at a time, in rotation order
            changed = -1;
            calibrating = -1;
            for (int i = 0; i < 16; i++) begin
                if (cal[i] !== seen_cal[i] || nbr[i] !== seen_nbr[i]) begin
                    check(changed < 0, $sformatf("selects of comparators %0d and %0d changed together", changed, i));
                    changed = i;
                end
                if (cal[i] === 1'b1) calibrating = i;
                if (cal[i] === 1'b1 && seen_cal[i] !== 1'b1) begin
                    check(i == (last_calibrated + 1) % 16,
                          $sformatf("comparator %0d calibrates after %0d", i, last_calibrated));
                    last_calibrated = i;
                end
            end
            if (calibrating >= 0)
                for (int i = 0; i < 15; i++)
                    check(nbr[i] === (i > calibrating), $sformatf("nbr[%0d] while %0d calibrates", i, calibrating));
            fresh = changed;
            seen_cal = cal;
            seen_nbr = nbr;
        end
    end

    // input for the coming evaluation
    // Just after a serving comparator's selects change, the input sits near its threshold,
    // where the majority cannot hide a wrong bit.
    always @(negedge clk) begin
        #(SETTLE + 0.1);
        if (fresh >= 0 && !cal[fresh])
            vin = (served_threshold(fresh, nbr[fresh]) - 7) * 0.05
                  + ($urandom_range(1) ? 0.012 : -0.012);
        else if ($urandom_range(9) == 0)
            vin = ($urandom_range(1) ? 1.0 : -1.0) * (0.4 + 0.001 * $urandom_range(300));
        else
            vin = 0.001 * $urandom_range(900) - 0.45;
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge source);
    endtask

    task automatic power_down(input real rise_phase, input real fall_phase, input int count);
        @(posedge source);
        #(rise_phase);
        pd = 1'b1;
        #0.05;
        check(dout === 4'd0, $sformatf("dout %0d just after pd rose at phase %.2f", dout, rise_phase));
        cycles(count);
        #(fall_phase);
        pd = 1'b0;
    endtask

    real phases[] = '{0.3, 1.0, 2.0, 2.6, 3.4, 4.6};

    initial begin
        #0.5;
        rst_n = 1'b0;
        #2.6;
        check(!unknown_output(), "unknown output in reset");
        check(dout === 4'd0 && cal === 16'h8000 && nbr === 16'h0000, "reset values of dout and the selects");
        for (int k = 0; k < 16; k++) check(trim_b[10*k +: 10] === 10'h3ff, "reset value of a trim");
        #(2 * PERIOD);
        rst_n = 1'b1;
        started = 1;

        // held with cal_en low, then two whole rotations through the wrap
        cycles(40);
        cal_en = 1'b1;
        cycles(700);

        // cal_en low at several steps of a search, in a handover and in the walk
        for (int k = 0; k < 12; k++) begin
            cycles(3 + 5 * k);
            #(phases[k % phases.size()]);
            cal_en = 1'b0;
            cycles(1 + k % 4);
            #(phases[(k + 2) % phases.size()]);
            cal_en = 1'b1;
        end
        cycles(300);

        // power-down in mid-search at several clock phases, short and long
        foreach (phases[k]) begin
            cycles(4 + 3 * k);
            power_down(phases[k], phases[(k + 3) % phases.size()], 2 + 5 * k);
            cycles(10 + 9 * k);
        end

        // power-down during the settling hold, and with cal_en low
        power_down(1.7, 0.4, 6);
        cycles(12);
        power_down(3.1, 2.2, 3);
        cycles(60);
        cal_en = 1'b0;
        power_down(0.8, 3.9, 5);
        cycles(50);
        cal_en = 1'b1;
        cycles(520);

        // reset in the middle of operation
        foreach (phases[k]) begin
            cycles(17 + 11 * k);
            #(phases[k]);
            rst_n = 1'b0;
            #0.05;
            check(dout === 4'd0 && cal === 16'h8000 && nbr === 16'h0000,
                  $sformatf("outputs just after reset at phase %.2f", phases[k]));
            #(PERIOD + phases[(k + 2) % phases.size()]);
            rst_n = 1'b1;
        end
        cycles(300);

        check(searches_done >= 40, $sformatf("only %0d searches ended", searches_done));
        check(restarts >= 10, $sformatf("only %0d searches restarted", restarts));
        $display("checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        $finish;
    end

    initial begin
        #1ms;
        $display("FAIL simulation did not finish");
        $display("bench_failures = %0d", failures + 1);
        $finish;
    end

endmodule
