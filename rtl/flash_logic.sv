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

    // sequencer steps, counted in falling edges since cal rose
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
    logic [1:0]  run_sync;
    logic        run;
    logic [4:0]  settle;
    logic        hold;

    logic [3:0]  pointer;
    logic [3:0]  step;
    logic [5:0]  trial;
    logic [15:1] nbr_reg;
    logic        decision;
    logic [4:0]  tested;
    logic [4:0]  survivors;
    logic [4:0]  kept;

    logic [3:0]  pointer_eval;
    logic        decision_cap;
    logic [3:0]  code_cap;
    logic [14:0] thermometer;
    logic [16:0] padded;
    logic [14:0] corrected;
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

    // reset sets both so that no sequencer flop leaves reset on a clock edge with a new state
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pd_seen      <= 1'b1;
            pd_seen_late <= 1'b1;
        end else begin
            pd_seen      <= pd_flag;
            pd_seen_late <= pd_seen;
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) run_sync <= 2'b00;
        else        run_sync <= {run_sync[0], cal_en};

    assign run = run_sync[1];

    // ladder settling after a power-down, not after a reset
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)                                      settle <= '0;
        else if (pd_seen && (!pd_seen_late || settle != 0)) settle <= SETTLE_CYCLES;
        else if (settle != 0)                            settle <= settle - 5'd1;

    assign hold = pd_seen | (settle != 0) | ~run;

    // search of comparator c
    assign decision = decision_cap;
    assign tested = trial[4:0] & -trial[4:0];

    assign survivors = (decision == trial[5]) ? trial[4:0] : trial[4:0] & ~tested;

    // the one-sided finish: a search that began with q = 1 ends one step further up
    assign kept = (step != LAST_TRIAL)               ? survivors | tested >> 1
                : (trial[5] && survivors != 5'd31) ? survivors + 5'd1
                :                                    survivors;

    // sequencer
    // cal[c] rises on step 0 and the first trial is applied one edge later, so the first
    // decision after cal rises is never used. The word is final on step 12, cal[c] falls on
    // step 13 and the next comparator leaves service on step 14, so comparator c+1 covers
    // threshold c for one more cycle. From 15 the walk moves the serving comparators to their
    // neighbour thresholds one at a time before comparator 0 calibrates.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            pointer <= 4'd15;
            step    <= FIRST_TRIAL;
            trial   <= '0;
            cal     <= 16'h8000;
            nbr_reg <= '0;
        end else if (hold) begin
            if (step <= LAST_TRIAL) step <= FIRST_TRIAL;
        end else if (step == FIRST_TRIAL) begin
            trial <= '0;
            step  <= step + 4'd1;
        end else if (step == SIGN_TRIAL) begin
            trial <= {decision, 5'b10000};
            step  <= step + 4'd1;
        end else if (step < RETURN) begin
            if (!step[0]) trial[4:0] <= kept;
            step <= step + 4'd1;
        end else if (step == RETURN) begin
            cal         <= '0;
            nbr_reg[15] <= 1'b1;
            step        <= HANDOVER;
        end else if (step == HANDOVER && pointer != 4'd15) begin
            pointer <= pointer + 4'd1;
            cal     <= {nbr_reg & ~{nbr_reg[14:1], 1'b0}, 1'b0};
            nbr_reg <= nbr_reg & {nbr_reg[14:1], 1'b0};
            step    <= FIRST_TRIAL;
        end else begin
            pointer       <= pointer - 4'd1;
            nbr_reg[14:1] <= nbr_reg[14:1] | nbr_reg[15:2];
            if (pointer == 4'd1) begin
                cal[0] <= 1'b1;
                step   <= FIRST_TRIAL;
            end else begin
                step   <= WALK;
            end
        end

    assign nbr = {nbr_reg, 1'b0};

    // trim words
    for (genvar k = 0; k < 16; k++) begin : trims
        trim_word word (
            .clk_n   (clk_n),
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
        if (!rst_n) pointer_eval <= 4'd15;
        else        pointer_eval <= pointer;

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

    // ones count
    always_comb begin
        code = '0;
        for (int j = 0; j < 15; j++)
            code = code + 4'(corrected[j]);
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

// The latch follows the trial register through every low clock phase while enable is high,
// and one phase after it falls, and holds its word otherwise. The plate enables are decoded
// after the latch, since a word changes only while its comparator calibrates.
module trim_word (
    input  logic       clk_n,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [5:0] trial,
    output logic [9:0] plate_b
);

    logic       write;
    logic [5:0] word;

    clock_gate gate (
        .clk    (clk_n),
        .enable (enable),
        .gated  (write)
    );

`ifdef SYNTHESIS
    for (genvar b = 0; b < 6; b++) begin : bits
        sky130_fd_sc_hd__dlrtp_1 latch (
            .D       (trial[b]),
            .GATE    (write),
            .RESET_B (rst_n),
            .Q       (word[b])
        );
    end
`else
    always_latch
        if (!rst_n)     word <= '0;
        else if (write) word <= trial;
`endif

    // up array for sign 1, down array for sign 0, active low
    assign plate_b = {~({5{word[5]}} & word[4:0]), ~({5{~word[5]}} & word[4:0])};

endmodule

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 icg (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated)
    );
`else
    logic enabled;

    always_latch
        if (!clk) enabled <= enable;

    assign gated = clk & enabled;
`endif

endmodule
