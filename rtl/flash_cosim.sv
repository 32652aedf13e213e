`timescale 1ns / 1ps

// The outputs are split in two because the Icarus shim of d_cosim handles ports of up
// to 32 bits and hangs on a wider one. Listed in the instance, they read as one vector
// {dout, cal, nbr}, most significant bit first.
module flash_cosim (
    input  logic [23:0] din,
    output logic [3:0]  dout,
    output logic [31:0] selects
);

    flash_logic core (
        .clk    (din[23]),
        .rst_n  (din[22]),
        .pd     (din[21]),
        .cal_en (din[20]),
        .ptr_in (din[19:16]),
        .q      (din[15:0]),
        .dout   (dout),
        .cal    (selects[31:16]),
        .nbr    (selects[15:0])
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
