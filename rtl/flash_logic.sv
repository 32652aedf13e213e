`timescale 1ns / 1ps

module flash_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        cal_en,
    input  logic [15:0] q,
    input  logic [3:0]  ptr_in,
    output logic [3:0]  dout,
    output logic [15:0] cal,
    output logic [15:0] nbr
);

    logic [3:0]  ptr;
    logic [3:0]  ptr_eval;
    logic [3:0]  ptr_cap;
    logic [15:0] q_cap;
    logic        pd_set;
    logic [1:0]  pd_sync;
    logic        pd_flag;
    logic [14:0] thermometer;
    logic [16:0] padded;
    logic [14:0] corrected;
    logic [3:0]  code;
    logic [3:0]  dout_reg;

    // power-down flag
    // Reset sets the flag as well as pd, so every restart leaves dout at 0 until
    // the second rising edge and no flop comes out of reset on a clock edge.
    assign pd_set = pd | ~rst_n;

    always_ff @(posedge clk or posedge pd_set)
        if (pd_set) pd_sync <= 2'b11;
        else        pd_sync <= {pd_sync[0], 1'b0};

    assign pd_flag = pd_sync[1];

    // pointer and selects
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)                  ptr <= 4'd15;
        else if (cal_en && !pd_flag) ptr <= ptr_in;

    always_comb
        for (int i = 0; i < 16; i++) begin
            cal[i] = (ptr == i);
            nbr[i] = (i > ptr);
        end

    // capture with the pointer of each evaluation
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ptr_eval <= 4'd15;
            ptr_cap  <= 4'd15;
            q_cap    <= '0;
        end else begin
            ptr_eval <= ptr;
            ptr_cap  <= ptr_eval;
            q_cap    <= q;
        end

    // drop the calibrating comparator
    always_comb
        for (int j = 0; j < 15; j++)
            thermometer[j] = (j < ptr_cap) ? q_cap[j] : q_cap[j + 1];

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

    // output register
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)       dout_reg <= '0;
        else if (pd_flag) dout_reg <= '0;
        else              dout_reg <= code;

    // The gate clears dout as soon as pd rises, because clkdrv stops clk_dig in power-down.
    assign dout = pd_flag ? 4'd0 : dout_reg;

endmodule
