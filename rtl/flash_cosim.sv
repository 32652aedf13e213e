`timescale 1ns / 1ps

// The outputs are split into vectors of at most 32 bits because the Icarus shim of d_cosim
// hangs on a wider port. Listed in the instance, they read as one vector
// {dout, cal, nbr, trim_b}, most significant bit first.
module flash_cosim (
    input  logic [19:0] din,
    output logic [3:0]  dout,
    output logic [31:0] selects,
    output logic [31:0] trims4,
    output logic [31:0] trims3,
    output logic [31:0] trims2,
    output logic [31:0] trims1,
    output logic [31:0] trims0
);

    flash_logic core (
        .clk    (din[19]),
        .rst_n  (din[18]),
        .pd     (din[17]),
        .cal_en (din[16]),
        .q      (din[15:0]),
        .dout   (dout),
        .cal    (selects[31:16]),
        .nbr    (selects[15:0]),
        .trim_b ({trims4, trims3, trims2, trims1, trims0})
    );

    // switching activity dump
    // +vcd among the simulator arguments writes flash_logic.vcd in the working folder, and
    // +vcd=FILE names the file. ngspice takes "=" in a .model line for an expression, so the
    // deck can only pass the plain form. Building with -DFLASH_VCD dumps without an argument.
    initial begin
        string path;
        path = "flash_logic.vcd";
        if ($value$plusargs("vcd=%s", path) || $test$plusargs("vcd")
`ifdef FLASH_VCD
            || 1'b1
`endif
        ) begin
            $dumpfile(path);
            $dumpvars(0, core);
        end
    end

endmodule
