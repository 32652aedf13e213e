`timescale 1ns / 1ps

// Icarus passes a string parameter on to an instance only as a literal
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "model_parameters.txt"
`endif

module model_levels_tb;

    localparam real PERIOD = 5.0;

    logic         clk = 0;
    real          vin = 0.0;
    real          vdd = 1.8;
    logic [15:0]  cal = '0;
    logic [15:0]  nbr = '0;
    logic [159:0] trim_b = '1;
    logic [15:0]  q;

    flash_model #(.PARAMETERS(`MODEL_PARAMETERS), .SEED(1)) analog (
        .clk(clk), .vin(vin), .vdd(vdd), .cal(cal), .nbr(nbr), .trim_b(trim_b), .q(q)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [9:0] plate_enables(input logic [5:0] code);
        logic [9:0] enables;
        for (int b = 0; b < 5; b++) begin
            enables[5 + b] = !(code[5] && code[b]);
            enables[b] = !(!code[5] && code[b]);
        end
        return enables;
    endfunction

    // transition of one comparator under a pointer at a trim word, all others at +0
    task automatic bisect(input int pointer, input int comparator, input logic [5:0] code, output real level);
        real low, high, middle;
        trim_b = '1;
        trim_b[10 * comparator +: 10] = plate_enables(code);
        for (int i = 0; i < 16; i++) begin
            cal[i] = i == pointer;
            nbr[i] = i > pointer;
        end
        low = -0.6;
        high = 0.6;
        repeat (40) begin
            middle = 0.5 * (low + high);
            @(negedge clk) vin = middle;
            @(posedge clk) #(0.48 * PERIOD);
            if (q[comparator] === 1'b1) high = middle;
            else if (q[comparator] === 1'b0) low = middle;
            else $fatal(1, "model_levels_tb: comparator %0d gave %b", comparator, q[comparator]);
        end
        level = 0.5 * (low + high);
    endtask

    initial begin
        string path;
        int file, pointer, comparator, code, count;
        real level;
        if (!$value$plusargs("cases=%s", path)) $fatal(1, "model_levels_tb: no +cases=FILE");
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_levels_tb: no +vdd=VOLTS");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model_levels_tb: cannot open %s", path);
        count = 0;
        while ($fscanf(file, "%d %d %d", pointer, comparator, code) == 3) begin
            bisect(pointer, comparator, code[5:0], level);
            $display("level %0d %0d %.4f", pointer, comparator, level * 1e3);
            count++;
        end
        $display("model_levels_tb: %0d levels", count);
        $finish;
    end

endmodule
