`timescale 1ns / 1ps

module flash_model #(parameter string PARAMETERS = "model_parameters.txt", parameter int SEED = 1) (
    input  logic         clk,
    input  real          vin,
    input  real          vdd,
    input  logic [15:0]  cal,
    input  logic [15:0]  nbr,
    input  logic [159:0] trim_b,
    output logic [15:0]  q
);

    localparam int COMPARATORS = 16;
    localparam int BITS = 5;
    localparam int UP = 0;
    localparam int DOWN = 1;

    // parameters at the low [0] and high [1] supply end
    real supply [2];
    real tap [1:15][2];
    real offset [COMPARATORS][2][2];   // own pair, neighbour pair
    real weight [3][2][BITS][2];       // pair 0, 7, 14; up, down; bit
    real overdrive_small, overdrive_large;
    real decision_small [2];
    real decision_large [2];
    real sigma [2];

    // each decision carries its evaluation's number, so that one resolving after the falling
    // edge, or after a later evaluation has begun, is dropped
    int unsigned evaluation;
    logic [32:0] resolved [COMPARATORS];
    int seed;

    // parameter file
    function automatic byte first_character(input logic [8*64-1:0] word);
        for (int k = 63; k >= 0; k--)
            if (word[8*k +: 8] != 0) return word[8*k +: 8];
        return 0;
    endfunction

    initial begin : read
        logic [8*256-1:0] line;
        logic [8*64-1:0] key, side;
        int file, count, index, bit_index, pair, filled;
        real low, high, value;
        bit seen_supply, seen_noise;
        bit seen_tap [1:15];
        bit seen_offset [COMPARATORS][2];
        bit seen_weight [3][2][BITS];
        bit seen_decision [2];

        seed = SEED;
        seen_supply = 0;
        seen_noise = 0;
        seen_decision[0] = 0;
        seen_decision[1] = 0;
        foreach (seen_tap[k]) seen_tap[k] = 0;
        foreach (seen_offset[k, n]) seen_offset[k][n] = 0;
        foreach (seen_weight[a, b, c]) seen_weight[a][b][c] = 0;

        file = $fopen(PARAMETERS, "r");
        if (file == 0) $fatal(1, "flash_model: cannot open %s", PARAMETERS);
        while ($fgets(line, file)) begin
            key = 0;
            if ($sscanf(line, "%s", key) != 1 || first_character(key) == "#") continue;
            if (key == "supply_v") begin
                count = $sscanf(line, "%s %f %f", key, low, high);
                if (count != 3 || !(high > low)) $fatal(1, "flash_model: bad line: %0s", line);
                supply[0] = low;
                supply[1] = high;
                seen_supply = 1;
            end else if (key == "tap_v") begin
                count = $sscanf(line, "%s %d %f %f", key, index, low, high);
                if (count != 4 || index < 1 || index > 15) $fatal(1, "flash_model: bad line: %0s", line);
                tap[index][0] = low;
                tap[index][1] = high;
                seen_tap[index] = 1;
            end else if (key == "offset_mv" || key == "neighbour_offset_mv") begin
                count = $sscanf(line, "%s %d %f %f", key, index, low, high);
                if (count != 4 || index < 0 || index >= COMPARATORS) $fatal(1, "flash_model: bad line: %0s", line);
                pair = key == "offset_mv" ? 0 : 1;
                offset[index][pair][0] = low * 1e-3;
                offset[index][pair][1] = high * 1e-3;
                seen_offset[index][pair] = 1;
            end else if (key == "weight_mv") begin
                count = $sscanf(line, "%s %d %s %d %f %f", key, index, side, bit_index, low, high);
                pair = index == 0 ? 0 : index == 7 ? 1 : index == 14 ? 2 : -1;
                if (count != 6 || pair < 0 || !(side == "up" || side == "down") || bit_index < 0 || bit_index >= BITS
                    || low < 0 || high < 0)
                    $fatal(1, "flash_model: bad line: %0s", line);
                weight[pair][side == "up" ? UP : DOWN][bit_index][0] = low * 1e-3;
                weight[pair][side == "up" ? UP : DOWN][bit_index][1] = high * 1e-3;
                seen_weight[pair][side == "up" ? UP : DOWN][bit_index] = 1;
            end else if (key == "decision_ns") begin
                count = $sscanf(line, "%s %f %f %f", key, value, low, high);
                if (count != 4 || !(value > 0) || !(low > 0) || !(high > 0)) $fatal(1, "flash_model: bad line: %0s", line);
                if (!seen_decision[0]) begin
                    overdrive_small = value * 1e-3;
                    decision_small[0] = low;
                    decision_small[1] = high;
                    seen_decision[0] = 1;
                end else if (!seen_decision[1]) begin
                    overdrive_large = value * 1e-3;
                    decision_large[0] = low;
                    decision_large[1] = high;
                    seen_decision[1] = 1;
                end else
                    $fatal(1, "flash_model: more than two decision_ns lines");
            end else if (key == "noise_mv") begin
                count = $sscanf(line, "%s %f %f", key, low, high);
                if (count != 3 || low < 0 || high < 0) $fatal(1, "flash_model: bad line: %0s", line);
                sigma[0] = low * 1e-3;
                sigma[1] = high * 1e-3;
                seen_noise = 1;
            end else
                $fatal(1, "flash_model: unknown line: %0s", line);
        end
        $fclose(file);

        filled = seen_supply + seen_noise + seen_decision[0] + seen_decision[1];
        foreach (seen_tap[k]) filled += seen_tap[k];
        foreach (seen_offset[k, n]) filled += seen_offset[k][n];
        foreach (seen_weight[a, b, c]) filled += seen_weight[a][b][c];
        if (filled != 4 + 15 + 2 * COMPARATORS + 3 * 2 * BITS)
            $fatal(1, "flash_model: %s lacks %0d parameters", PARAMETERS, 4 + 15 + 2 * COMPARATORS + 3 * 2 * BITS - filled);
        if (!(overdrive_large > overdrive_small))
            $fatal(1, "flash_model: the second decision_ns line must be at the larger overdrive");
    end

    // supply interpolation
    function automatic real at_supply(input real low, input real high);
        return low + (vdd - supply[0]) / (supply[1] - supply[0]) * (high - low);
    endfunction

    function automatic real reference(input int j);
        return at_supply(tap[j + 1][0], tap[j + 1][1]) - at_supply(tap[15 - j][0], tap[15 - j][1]);
    endfunction

    // parabola through the weights at pairs 0, 7 and 14
    function automatic real bit_weight(input int j, input int side, input int b);
        real w0, w7, w14, x;
        w0 = at_supply(weight[0][side][b][0], weight[0][side][b][1]);
        w7 = at_supply(weight[1][side][b][0], weight[1][side][b][1]);
        w14 = at_supply(weight[2][side][b][0], weight[2][side][b][1]);
        x = j - 7;
        return w7 + (w14 - w0) / 14.0 * x + (w0 + w14 - 2.0 * w7) / 98.0 * x * x;
    endfunction

    function automatic real threshold(input int i, input int j, input int neighbour);
        real level;
        level = reference(j) + at_supply(offset[i][neighbour][0], offset[i][neighbour][1]);
        for (int b = 0; b < BITS; b++) begin
            if (!trim_b[10 * i + 5 + b]) level += bit_weight(j, UP, b);
            if (!trim_b[10 * i + b]) level -= bit_weight(j, DOWN, b);
        end
        return level;
    endfunction

    // regeneration: logarithmic in the overdrive between the two measured points
    function automatic real decision_time(input real overdrive);
        real slow, fast;
        slow = at_supply(decision_small[0], decision_small[1]);
        fast = at_supply(decision_large[0], decision_large[1]);
        if (overdrive >= overdrive_large) return fast;
        return slow + (fast - slow) * $ln(overdrive / overdrive_small) / $ln(overdrive_large / overdrive_small);
    endfunction

    initial begin
        q = '0;
        evaluation = 0;
        foreach (resolved[i]) resolved[i] = '0;
    end

    // Comparator i decides on the rising edge of clk:
    //   u_i = cal_i ? Vref(own_i) : vin
    //   T_i = Vref(j) + offset_i(j) + sum_k up_k(j) upon_ik - sum_k down_k(j) downon_ik
    //   q_i = u_i + n_i > T_i,  n_i ~ N(0, sigma)
    // where j = nbr_i ? max(i - 1, 0) : min(i, 14), Vref(j) = tap(j + 1) - tap(15 - j), and offset_i(j)
    // is the comparator's offset at its own or its neighbour pair. Every
    // parameter follows vdd linearly between the two supply ends, and a bit's weight at pair j is
    // the parabola through its weights at pairs 0, 7 and 14. q moves t(|u_i + n_i - T_i|) after the
    // edge, and a decision still unresolved at the falling edge is lost, so q keeps its last value
    // as the slice's SR latch does.
    always @(posedge clk) begin : evaluate
        int j, own;
        real input_level, overdrive, delay;
        evaluation = evaluation + 1;
        for (int i = 0; i < COMPARATORS; i++) begin
            own = i < 15 ? i : 14;
            j = nbr[i] ? (i > 0 ? i - 1 : 0) : own;
            input_level = cal[i] ? reference(own) : vin;
            overdrive = input_level - threshold(i, j, nbr[i])
                        + at_supply(sigma[0], sigma[1]) * real'($dist_normal(seed, 0, 1000000)) * 1e-6;
            if ((^{cal[i], nbr[i], trim_b[10 * i +: 10]}) === 1'bx)
                resolved[i] <= {evaluation, 1'bx};
            else if (overdrive != 0.0) begin
                delay = decision_time(overdrive > 0 ? overdrive : -overdrive);
                resolved[i] <= #(delay) {evaluation, overdrive > 0};
            end
        end
    end

    for (genvar i = 0; i < COMPARATORS; i++) begin : latch
        always @(resolved[i])
            if (clk === 1'b1 && resolved[i][32:1] == evaluation)
                q[i] = resolved[i][0];
    end

endmodule
