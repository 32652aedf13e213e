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

    // simulation-only options
    // Each option is a plus argument or a word of flash_cosim.args in the working folder. The
    // benches use the file, because ngspice 45 can crash while it reads a d_cosim sim_args list
    // of more than one string.
    function automatic bit option(input string name);
        int file;
        string word;
        if ($test$plusargs(name)) return 1;
        file = $fopen("flash_cosim.args", "r");
        if (file == 0) return 0;
        while ($fscanf(file, "%s", word) == 1)
            if (word == name) begin
                $fclose(file);
                return 1;
            end
        $fclose(file);
        return 0;
    endfunction

    // switching activity dump
    // The option vcd writes flash_logic.vcd in the working folder, and +vcd=FILE names the file.
    // Building with -DFLASH_VCD dumps without an option.
    initial begin
        string path;
        path = "flash_logic.vcd";
        if ($value$plusargs("vcd=%s", path) || option("vcd")
`ifdef FLASH_VCD
            || 1'b1
`endif
        ) begin
            $dumpfile(path);
            $dumpvars(0, core);
        end
    end

    // simulation-only trim load
    // The option trims stores the words of flash_trims.hex, comparator 0 first, in the trim latches once
    // reset is released, as if a rotation had searched them. The sequencer then overwrites each
    // word when its comparator calibrates. The latch of the comparator that calibrates from
    // reset is open and follows the trial register, so its word is not loaded.
    logic [5:0] loaded [16];

    initial
        if (option("trims")) begin
            $readmemh("flash_trims.hex", loaded);
            for (int k = 0; k < 16; k++)
                if ($isunknown(loaded[k])) $fatal(1, "flash_trims.hex holds no word for comparator %0d", k);
        end

    for (genvar k = 0; k < 16; k++) begin : load
        initial
            if (option("trims")) begin
                @(posedge din[18]);
                #1 if (!core.cal[k]) core.trims[k].word.word = loaded[k];
            end
    end

    // simulation-only trial log
    // The option trials writes flash_trials.log: each search's start, every trial with the word on the
    // calibrating slice's plate enables and the decision the sequencer takes, and the stored word.
    bit log_trials;

    initial log_trials = option("trials");

    flash_trial_log log (
        .clk      (din[19]),
        .enabled  (log_trials),
        .pointer  (core.pointer),
        .starting (!core.hold && core.step == core.FIRST_TRIAL),
        .deciding (!core.hold && core.deciding),
        .storing  (!core.hold && core.step == core.RETURN),
        .decision (core.decision),
        .trim_b   ({trims4, trims3, trims2, trims1, trims0})
    );

endmodule

module flash_trial_log (
    input logic         clk,
    input logic         enabled,
    input logic [3:0]   pointer,
    input logic         starting,
    input logic         deciding,
    input logic         storing,
    input logic         decision,
    input logic [159:0] trim_b
);

    int file;

    initial file = 0;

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
