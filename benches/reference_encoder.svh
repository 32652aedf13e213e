// The code is the OR of the positions where the corrected thermometer steps from 1 to 0,
// counted from 0 below the lowest threshold. A single bubble leaves one such step.
function automatic int reference_code(input logic [15:0] decisions, input int excluded);
    int thermometer[-1:15];
    int corrected[-1:15];
    int k;
    int code;

    k = 0;
    for (int i = 0; i < 16; i++)
        if (i != excluded) begin
            thermometer[k] = decisions[i];
            k++;
        end
    thermometer[-1] = 1;
    thermometer[15] = 0;

    corrected[-1] = 1;
    corrected[15] = 0;
    for (int j = 0; j < 15; j++)
        corrected[j] = (thermometer[j - 1] + thermometer[j] + thermometer[j + 1] >= 2);

    code = 0;
    for (int j = 0; j < 16; j++)
        if (corrected[j - 1] == 1 && corrected[j] == 0) code |= j;
    return code;
endfunction
