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

    // simulation-only trim load
    // +trims stores the words of flash_trims.hex, comparator 0 first, in the trim latches once
    // reset is released, as if a rotation had searched them. The sequencer then overwrites each
    // word when its comparator calibrates. The latch of the comparator that calibrates from
    // reset is open and follows the trial register, so its word is not loaded.
    logic [5:0] loaded [16];

    initial
        if ($test$plusargs("trims")) begin
            $readmemh("flash_trims.hex", loaded);
            for (int k = 0; k < 16; k++)
                if ($isunknown(loaded[k])) $fatal(1, "flash_trims.hex holds no word for comparator %0d", k);
        end

    for (genvar k = 0; k < 16; k++) begin : load
        initial
            if ($test$plusargs("trims")) begin
                @(posedge din[18]);
                #1 if (!core.cal[k]) core.trims[k].word.word = loaded[k];
            end
    end

    // simulation-only trial log
    // +trials writes flash_trials.log: each search's start, every trial with the word on the
    // calibrating slice's plate enables and the decision the sequencer takes, and the stored word.
    flash_trial_log log (
        .clk      (din[19]),
        .pointer  (core.pointer),
        .starting (!core.hold && core.step == core.FIRST_TRIAL),
        .deciding (!core.hold && (core.step == core.SIGN_TRIAL
                                  || (core.step > core.SIGN_TRIAL && core.step <= core.LAST_TRIAL && !core.step[0]))),
        .storing  (!core.hold && core.step == core.RETURN),
        .decision (core.decision),
        .trim_b   ({trims4, trims3, trims2, trims1, trims0})
    );

endmodule

module flash_trial_log (
    input logic         clk,
    input logic [3:0]   pointer,
    input logic         starting,
    input logic         deciding,
    input logic         storing,
    input logic         decision,
    input logic [159:0] trim_b
);

    int file;
    bit enabled;

    initial begin
        file = 0;
        enabled = $test$plusargs("trials");
    end

    function automatic int word_on(input logic [9:0] plate_b);
        logic [4:0] up, down;
        up = ~plate_b[9:5];
        down = ~plate_b[4:0];
        if ($isunknown(plate_b) || (|up && |down)) return 99;
        return |up ? 32 + up : down;
    endfunction

    // the sequencer's flops change with nonblocking assignments, so these reads see the state
    // before the edge: the word in force during the evaluation whose decision is taken now
    always @(negedge clk)
        if (enabled && (starting || deciding || storing)) begin
            if (file == 0) file = $fopen("flash_trials.log", "w");
            if (starting)
                $fdisplay(file, "start %0d", pointer);
            else if (deciding)
                $fdisplay(file, "trial %0d %0d %0d", pointer, word_on(trim_b[10 * pointer +: 10]), decision);
            else
                $fdisplay(file, "store %0d %0d", pointer, word_on(trim_b[10 * pointer +: 10]));
            $fflush(file);
        end

endmodule
