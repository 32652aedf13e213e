`timescale 1ns / 1ps

module flash_logic (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         pd,
    input  logic         cal_en,
    input  logic [15:0]  q,
    output logic [3:0]   dout,
    output logic [15:0]  cal,
    output logic [15:0]  nbr,
    output logic [159:0] trim_b
);

    // sequencer steps; the odd steps of a search last two falling edges
    localparam logic [3:0] FIRST_TRIAL = 4'd0;
    localparam logic [3:0] SIGN_TRIAL  = 4'd2;
    localparam logic [3:0] LAST_TRIAL  = 4'd12;
    localparam logic [3:0] RETURN      = 4'd13;
    localparam logic [3:0] HANDOVER    = 4'd14;
    localparam logic [3:0] WALK        = 4'd15;

    // falling edges the sequencer holds after a power-down: the slowest ladder mode, about 15 ns
    // at ss_cold, takes a 375 mV tap step to under 10 uV in 160 ns
    localparam logic [4:0] SETTLE_CYCLES = 5'd31;

    logic        clk_n;
    logic        pd_set;
    logic        pd_flag;
    logic        pd_seen;
    logic        pd_seen_late;
    logic        awake;
    logic        awake_late;
    logic [1:0]  run_sync;
    logic        run;
    logic [4:0]  settle;
    logic        settling;
    logic        holding;
    logic        running;
    logic        hold;
    logic        search_clock;
    logic        select_clock;

    logic [3:0]  pointer;
    logic [3:0]  pointer_n;
    logic [3:0]  step;
    logic [3:0]  step_reg;
    logic [3:0]  step_next;
    logic        waited;
    logic        pausing;
    logic        restart;
    logic [5:0]  trial;
    logic [15:1] nbr_reg;
    logic        decision;
    logic        sign;
    logic [4:0]  magnitude;
    logic [4:0]  tested;
    logic [4:0]  kept;
    logic [4:0]  dropped;
    logic [4:0]  finish_kept;
    logic [4:0]  finish_dropped;
    logic [5:0]  trial_if_high;
    logic [5:0]  trial_if_low;
    logic        trying;
    logic        deciding;
    logic [5:0]  trial_low;
    logic [5:0]  trial_high;
    logic [5:0]  trial_next;

    logic [3:0]  pointer_eval;
    logic [3:0]  pointer_eval_n;
    logic        decision_cap;
    logic [3:0]  code_cap;
    logic [14:0] thermometer;
    logic [16:0] padded;
    logic [14:0] corrected;
    logic [16:0] bounded;
    logic [15:0] edges;
    logic [3:0]  code;

    assign clk_n = ~clk;

    // power-down flag and its synchronizer
    // Only dout's register sees the asynchronous flag, as a clear. Everything else waits for
    // pd_seen, which changes on rising edges alone, so a pd edge near a falling edge cannot
    // update some sequencer flops and not others.
    assign pd_set = pd | ~rst_n;

    always_ff @(posedge clk or posedge pd_set)
        if (pd_set) pd_flag <= 1'b1;
        else        pd_flag <= 1'b0;

    // Reset sets both so that no sequencer flop leaves reset on a clock edge with a new state.
    // They are held inverted, as the flops that reset to 0 are faster than those that set.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            awake      <= 1'b0;
            awake_late <= 1'b0;
        end else begin
            awake      <= ~pd_flag;
            awake_late <= awake;
        end

    assign pd_seen = ~awake;
    assign pd_seen_late = ~awake_late;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) run_sync <= 2'b00;
        else        run_sync <= {run_sync[0], cal_en};

    assign run = run_sync[1];

    // ladder settling after a power-down, not after a reset
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            settle   <= '0;
            settling <= 1'b0;
        end else if (pd_seen && (!pd_seen_late || settling)) begin
            settle   <= SETTLE_CYCLES;
            settling <= 1'b1;
        end else if (settling) begin
            settle   <= settle - 5'd1;
            settling <= settle != 5'd1;
        end

    // The hold of each falling edge is registered on the rising edge before it, from pd_flag
    // as pd_seen takes it and from settle and run, which only change on falling edges. It stops
    // the sequencer's clock through a clock gate, whose enable then has half a cycle.
    assign holding = pd_flag | settling | ~run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) running <= 1'b0;
        else        running <= ~holding;

    assign hold = ~running;

    // one gate for the step, pointer and trial registers, and one for the selects, so that the
    // pointer, which the rising edge takes into pointer_eval, sees a light clock net
    clock_gate #(.DRIVE(4)) search_gate (
        .clk    (clk_n),
        .enable (running),
        .gated  (search_clock)
    );

    clock_gate #(.DRIVE(4)) select_gate (
        .clk    (clk_n),
        .enable (running),
        .gated  (select_clock)
    );

    // search of comparator c
    // Both possible next trials are formed from the trial and step registers a cycle ahead, so
    // the decision, captured half a cycle before the falling edge, only selects between them.
    assign decision = decision_cap;
    assign sign = trial[5];
    assign magnitude = trial[4:0];
    assign tested = magnitude & -magnitude;

    assign kept = magnitude | tested >> 1;
    assign dropped = (magnitude & ~tested) | tested >> 1;

    // the one-sided finish: a search that began with q = 1 ends one step further up
    assign finish_kept = (sign && magnitude != 5'd31) ? magnitude + 5'd1 : magnitude;
    assign finish_dropped = sign ? (magnitude & ~tested) + 5'd1 : magnitude & ~tested;

    always_comb
        if (step == FIRST_TRIAL) begin
            trial_if_high = '0;
            trial_if_low  = '0;
        end else if (step == SIGN_TRIAL) begin
            trial_if_high = 6'b110000;
            trial_if_low  = 6'b010000;
        end else if (step == LAST_TRIAL) begin
            trial_if_high = {sign, sign ? finish_kept : finish_dropped};
            trial_if_low  = {sign, sign ? finish_dropped : finish_kept};
        end else begin
            trial_if_high = {sign, sign ? kept : dropped};
            trial_if_low  = {sign, sign ? dropped : kept};
        end

    // sequencer
    // cal[c] rises on step 0 and the first trial is applied one edge later, so the first
    // decision after cal rises is never used. The word is final on step 12, cal[c] falls on
    // step 13 and the next comparator leaves service on step 14, so comparator c+1 covers
    // threshold c for one more cycle. From 15 the walk moves the serving comparators to their
    // neighbour thresholds one at a time before comparator 0 calibrates.
    // Each trial takes three cycles: the odd step after it lasts two edges, so the evaluation
    // half a cycle after the trial, which may see the plate enables still settling, is
    // discarded, and the one a cycle later is decided.
    assign pausing = step[0] && step <= LAST_TRIAL && !waited;

    always_comb
        if (step <= LAST_TRIAL)                         step_next = step + {3'd0, !pausing};
        else if (step == RETURN)                        step_next = HANDOVER;
        else if (step == HANDOVER && pointer != 4'd15)  step_next = FIRST_TRIAL;
        else if (pointer == 4'd1)                       step_next = FIRST_TRIAL;
        else                                            step_next = WALK;

    // A hold in mid-search restarts the search. The step register stops with the gated clock,
    // and restart stands for step 0 until the first falling edge that is not held.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) restart <= 1'b0;
        else        restart <= hold && step <= LAST_TRIAL;

    assign step = restart ? FIRST_TRIAL : step_reg;

    // A kit multiplexer keeps the decision at the last gate before the register, where synthesis
    // would otherwise fold it into the finish's increment.
    assign trying = !step[0] && step <= LAST_TRIAL;
    assign deciding = trying && step != FIRST_TRIAL;
    assign trial_low = trying ? trial_if_low : trial;
    assign trial_high = trying ? trial_if_high : trial;

    for (genvar b = 0; b < 6; b++) begin : choose
        select late (
            .low    (trial_low[b]),
            .high   (trial_high[b]),
            .choice (decision),
            .chosen (trial_next[b])
        );
    end

    // pointer held inverted, so that its flops reset to 0
    always_ff @(posedge search_clock or negedge rst_n)
        if (!rst_n) begin
            step_reg  <= FIRST_TRIAL;
            waited    <= 1'b0;
            pointer_n <= '0;
            trial     <= '0;
        end else begin
            step_reg <= step_next;
            waited   <= pausing;
            trial    <= trial_next;
            if (step == HANDOVER && pointer != 4'd15) pointer_n <= pointer_n - 4'd1;
            else if (step >= HANDOVER)                pointer_n <= pointer_n + 4'd1;
        end

    always_ff @(posedge select_clock or negedge rst_n)
        if (!rst_n) begin
            cal     <= 16'h8000;
            nbr_reg <= '0;
        end else if (step == RETURN) begin
            cal         <= '0;
            nbr_reg[15] <= 1'b1;
        end else if (step == HANDOVER && pointer != 4'd15) begin
            cal     <= {nbr_reg & ~{nbr_reg[14:1], 1'b0}, 1'b0};
            nbr_reg <= nbr_reg & {nbr_reg[14:1], 1'b0};
        end else if (step >= HANDOVER) begin
            nbr_reg[14:1] <= nbr_reg[14:1] | nbr_reg[15:2];
            if (pointer == 4'd1) cal[0] <= 1'b1;
        end

    assign pointer = ~pointer_n;

    assign nbr = {nbr_reg, 1'b0};

    // trim words
    for (genvar k = 0; k < 16; k++) begin : trims
        trim_word word (
            .rst_n   (rst_n),
            .enable  (cal[k]),
            .trial   (trial),
            .plate_b (trim_b[10*k +: 10])
        );
    end

    // capture, with the pointer of each evaluation
    // The code is formed straight from the slices' SR latches, which hold decision n from its
    // resolution until decision n+1 forms, and captured on rising edge n+1 with the pointer
    // that was in force during evaluation n.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pointer_eval_n <= '0;
        else        pointer_eval_n <= pointer_n;

    assign pointer_eval = ~pointer_eval_n;

    // drop the excluded comparator
    always_comb
        for (int j = 0; j < 15; j++)
            thermometer[j] = (j < pointer_eval) ? q[j] : q[j + 1];

    // bubble correction
    assign padded = {1'b0, thermometer, 1'b1};

    always_comb
        for (int j = 0; j < 15; j++)
            corrected[j] = (padded[j] & padded[j + 1]) | (padded[j + 1] & padded[j + 2])
                         | (padded[j] & padded[j + 2]);

    // encoder
    // Each step from 1 to 0 going up the corrected thermometer marks a code, and every code bit
    // is an OR over the marks. A single bubble leaves one mark after the majority. With several
    // marks left the code is the OR of their codes.
    assign bounded = {1'b0, corrected, 1'b1};
    assign edges = bounded[15:0] & ~bounded[16:1];

    always_comb
        for (int b = 0; b < 4; b++) begin
            code[b] = 1'b0;
            for (int k = 0; k < 16; k++)
                if (k[b]) code[b] = code[b] | edges[k];
        end

    always_ff @(posedge clk) begin
        code_cap     <= code;
        decision_cap <= q[pointer_eval];
    end

    // output register
    // The asynchronous clear zeroes dout as soon as pd rises, because clkdrv stops clk_dig in
    // power-down. The code of the first edge after a release comes from stale decisions.
    always_ff @(negedge clk or posedge pd_set)
        if (pd_set)       dout <= '0;
        else if (pd_seen) dout <= '0;
        else              dout <= code_cap;

endmodule

// The latch is open while the comparator calibrates and follows the trial register, which only
// changes on falling edges, and holds its word otherwise. Its enable is the comparator's cal
// flop, which rises and falls on falling edges while the trial register holds still. The plate
// enables are decoded after the latch, since a word changes only while its comparator calibrates.
module trim_word (
    input  logic       rst_n,
    input  logic       enable,
    input  logic [5:0] trial,
    output logic [9:0] plate_b
);

    logic [5:0] word;

`ifdef SYNTHESIS
    for (genvar b = 0; b < 6; b++) begin : bits
        sky130_fd_sc_hd__dlrtp_1 latch (
            .D       (trial[b]),
            .GATE    (enable),
            .RESET_B (rst_n),
            .Q       (word[b])
        );
    end
`else
    always_latch
        if (!rst_n)      word <= '0;
        else if (enable) word <= trial;
`endif

    // up array for sign 1, down array for sign 0, active low
    assign plate_b = {~({5{word[5]}} & word[4:0]), ~({5{~word[5]}} & word[4:0])};

endmodule

module clock_gate #(
    parameter int DRIVE = 1
) (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    if (DRIVE == 4) begin : wide
        sky130_fd_sc_hd__dlclkp_4 icg (
            .CLK  (clk),
            .GATE (enable),
            .GCLK (gated)
        );
    end else begin : narrow
        sky130_fd_sc_hd__dlclkp_1 icg (
            .CLK  (clk),
            .GATE (enable),
            .GCLK (gated)
        );
    end
`else
    logic enabled;

    always_latch
        if (!clk) enabled <= enable;

    assign gated = clk & enabled;
`endif

endmodule

module select (
    input  logic low,
    input  logic high,
    input  logic choice,
    output logic chosen
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__mux2_1 mux (
        .A0 (low),
        .A1 (high),
        .S  (choice),
        .X  (chosen)
    );
`else
    assign chosen = choice ? high : low;
`endif

endmodule
