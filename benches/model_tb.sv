`timescale 1ns / 1ps

// Icarus passes a string parameter on to an instance only as a literal
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "model_parameters.txt"
`endif
`ifndef MODEL_SEED
`define MODEL_SEED 1
`endif

module model_tb;

    localparam real PERIOD = 5.0;
    localparam int WARMUP = 600;
    localparam real SUPPLY_START = 1.98;
    localparam real SUPPLY_END = 1.62;

    logic         clk = 0;
    logic         rst_n = 1;
    logic         pd = 0;
    logic         cal_en = 1;
    real          vin = 0.0;
    real          vdd = SUPPLY_START;
    logic [15:0]  q;
    logic [15:0]  cal;
    logic [15:0]  nbr;
    logic [159:0] trim_b;
    logic [3:0]   dout;

    flash_model #(.PARAMETERS(`MODEL_PARAMETERS), .SEED(`MODEL_SEED)) analog (
        .clk(clk), .vin(vin), .vdd(vdd), .cal(cal), .nbr(nbr), .trim_b(trim_b), .q(q)
    );

    flash_logic logic_core (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cal_en(cal_en), .q(q),
        .dout(dout), .cal(cal), .nbr(nbr), .trim_b(trim_b)
    );

    always #(PERIOD / 2) clk = ~clk;

    // stimulus: the input of sample n is applied at the falling edge before its rising edge
    real start, stop, amplitude;
    int cycles;
    int samples;
    int file;
    string path;
    bit ramp;

    function automatic real level(input int n);
        if (ramp) return start + (stop - start) * n / (samples - 1);
        return amplitude * $sin(2.0 * 3.14159265358979 * cycles * n / samples + 0.3);
    endfunction

    initial begin
        ramp = $test$plusargs("ramp");
        if (!$value$plusargs("start=%f", start)) start = -0.45;
        if (!$value$plusargs("stop=%f", stop)) stop = 0.45;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.385;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 2017;
        if (!$value$plusargs("samples=%d", samples)) samples = 16384;
        if (!$value$plusargs("out=%s", path)) path = "dout.txt";
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model_tb: cannot write %s", path);

        // a reset pulse across the first falling edge, so that its edge is an event
        #(0.1) rst_n = 0;
        #(PERIOD) rst_n = 1;
    end

    // the supply stays at its start while the first rotation runs, then ramps over the record
    int edge_count = 0;
    always @(negedge clk) begin
        int n;
        n = edge_count - WARMUP;
        if (n >= 0 && n < samples) begin
            vin = level(n);
            vdd = SUPPLY_START + (SUPPLY_END - SUPPLY_START) * n / (samples - 1);
        end else if (n < 0)
            vin = level(0);
        edge_count++;
    end

    // sample n is decided on rising edge WARMUP + n + 1, captured on the next and leaves dout on
    // the falling edge after that, so it is read on rising edge WARMUP + n + 3
    int rise_count = 0;
    always @(posedge clk) begin
        int n;
        n = rise_count - WARMUP - 3;
        if (n >= 0 && n < samples) $fdisplay(file, "%b", dout);
        if (n == samples) begin
            $fclose(file);
            $display("model_tb: %0d samples written to %s", samples, path);
            $finish;
        end
        rise_count++;
    end

endmodule
