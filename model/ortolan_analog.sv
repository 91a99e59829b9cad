// =============================================================================
// ortolan_analog.sv - real-number model of the macro's analog part
// =============================================================================

`timescale 1ns/1ps

module ortolan_analog (
    input  real         vinp,
    input  real         vinn,
    input  logic        CLK,
    input  logic        RSTL,
    input  logic        CONV_EN,
    input  logic [1:11] UP,
    input  logic [1:11] DN,
    output logic        DECP,
    output logic        DECN,
    output logic        BITCLK
);

    // -------------------------------------------------------------------------
    // Nodes and constants
    // -------------------------------------------------------------------------

    localparam int  CAPS      = 11;
    localparam int  CYCLES    = 12;
    localparam int  FLOATING  = 4;
    localparam int  NODES     = 28;
    localparam int  TOP_P     = 0;
    localparam int  TOP_N     = 1;
    localparam int  LSB_P     = 2;
    localparam int  LSB_N     = 3;
    localparam int  PLATE_P   = 3;     // plate_p[k] is node PLATE_P + k
    localparam int  PLATE_N   = 14;    // plate_n[k] is node PLATE_N + k
    localparam int  NODE_VCM  = 26;
    localparam int  NODE_VSS  = 27;
    localparam int  INPUT_CAP = 4;     // its plates follow the inputs while tracking
    localparam real BOLTZMANN = 1.380649e-23;

    // Loop timing, which only orders events
    localparam real DECISION_NS = 0.5;
    localparam real LAG_NS      = 0.7;
    localparam real HOLD_NS     = 0.8;
    localparam real SETTLE_NS   = 12.0;
    localparam real FIRST_NS    = 20.0;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // coupling[i][j]: capacitance between floating node i and node j
    real    coupling [0:FLOATING-1][0:NODES-1];
    real    temperature;
    real    comparator_offset;
    real    comparator_noise;
    real    vrefp;
    real    vrefn;
    real    vcm;
    integer noise_seed;
    integer sample_seed;
    logic   silent;

    // Icarus loses a $sformatf result returned from a conditional expression,
    // so the name goes through a variable
    function automatic string node_name(input int node);
        string name;
        if      (node == TOP_P)    name = "topp";
        else if (node == TOP_N)    name = "topn";
        else if (node == LSB_P)    name = "lsbp";
        else if (node == LSB_N)    name = "lsbn";
        else if (node == NODE_VCM) name = "vcm";
        else if (node == NODE_VSS) name = "vss";
        else if (node <= PLATE_N)  name = $sformatf("bp%0d", node - PLATE_P);
        else                       name = $sformatf("bn%0d", node - PLATE_N);
        return name;
    endfunction

    // Units of architecture section 2, with C_T about 32 Cu a side
    task automatic nominal_parameters();
        real unit;
        int  units [1:CAPS] = '{12, 7, 4, 3, 2, 2, 1, 8, 4, 2, 1};

        unit = 20e-15;
        foreach (coupling[i, j]) coupling[i][j] = 0.0;
        for (int k = 1; k <= CAPS; k++) begin
            if (k <= 7) begin
                coupling[TOP_P][PLATE_P + k] = units[k] * unit;
                coupling[TOP_N][PLATE_N + k] = units[k] * unit;
            end else begin
                coupling[LSB_P][PLATE_P + k] = units[k] * unit;
                coupling[LSB_N][PLATE_N + k] = units[k] * unit;
            end
        end
        coupling[LSB_P][NODE_VCM] = unit;
        coupling[LSB_N][NODE_VCM] = unit;
        coupling[TOP_P][LSB_P]    = 16.0 / 15.0 * unit;
        coupling[TOP_N][LSB_N]    = 16.0 / 15.0 * unit;
        coupling[LSB_P][TOP_P]    = coupling[TOP_P][LSB_P];
        coupling[LSB_N][TOP_N]    = coupling[TOP_N][LSB_N];
        // array wiring, then the sampling switch, comparator and top-level wiring
        coupling[TOP_P][NODE_VSS] = 0.024 * 32 * unit + 11.0e-15;
        coupling[TOP_N][NODE_VSS] = 0.024 * 32 * unit + 11.0e-15;

        temperature       = 300.15;
        comparator_offset = 0.0;
        comparator_noise  = 0.0;
        vrefp             = 1.0;
        vrefn             = 0.0;
        vcm               = 0.5;
    endtask

    // One "name value" a line in SI units. Every coupling must be given, so a
    // file cut short cannot fall back to nominal values.
    task automatic read_parameters(input string path);
        integer file;
        integer found;
        integer given;
        string  line;
        string  name;
        real    value;
        logic   known;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "ortolan_analog: cannot open %s", path);
        foreach (coupling[i, j]) coupling[i][j] = 0.0;
        given = 0;

        while ($fgets(line, file) != 0) begin
            for (int c = 0; c < line.len(); c++)
                if (line[c] == "#") begin
                    line = line.substr(0, c - 1);
                    break;
                end
            name  = "";
            found = $sscanf(line, "%s %f", name, value);
            if (name == "") continue;
            if (found != 2) $fatal(1, "ortolan_analog: %s: no value in '%s'", path, line);

            // Icarus compares strings in a case statement wrongly, so this is an if chain
            known = 1'b1;
            if      (name == "temperature")       temperature       = value;
            else if (name == "comparator_offset") comparator_offset = value;
            else if (name == "comparator_noise")  comparator_noise  = value;
            else if (name == "vrefp")             vrefp             = value;
            else if (name == "vrefn")             vrefn             = value;
            else if (name == "vcm")               vcm               = value;
            else                                  known             = 1'b0;
            if (known) begin
                given++;
                continue;
            end

            for (int i = 0; i < FLOATING && !known; i++)
                for (int j = i + 1; j < NODES && !known; j++)
                    if (name == {"c_", node_name(i), "_", node_name(j)}) begin
                        coupling[i][j] = value;
                        if (j < FLOATING) coupling[j][i] = value;
                        known = 1'b1;
                    end
            if (!known) $fatal(1, "ortolan_analog: %s: unknown parameter %s", path, name);
            given++;
        end
        $fclose(file);

        // 6 scalars, 6 couplings among the floating nodes, 4 x 24 to the driven ones
        if (given != 6 + 6 + FLOATING * (NODES - FLOATING))
            $fatal(1, "ortolan_analog: %s gives %0d values, not %0d", path, given, 6 + 6 + FLOATING * (NODES - FLOATING));
        if (temperature <= 0.0 || comparator_noise < 0.0)
            $fatal(1, "ortolan_analog: %s: temperature or noise out of range", path);
    endtask

    // -------------------------------------------------------------------------
    // Node state
    // -------------------------------------------------------------------------

    real         voltage [0:NODES-1];
    integer      floating;                 // bit i set while node i floats
    real         total   [0:FLOATING-1];   // each floating node's own capacitance

    real         top_p, top_n, lsb_p, lsb_n;
    real         plate_p [1:CAPS];
    real         plate_n [1:CAPS];
    logic [1:12] decisions;
    integer      cycles;

    assign top_p = voltage[TOP_P];
    assign top_n = voltage[TOP_N];
    assign lsb_p = voltage[LSB_P];
    assign lsb_n = voltage[LSB_N];

    // Charge balance on the floating set F: for every i in F,
    //     sum_j C_ij (V_i - V_j) = Q_i,  so  M_FF V_F = Q_F + sum_{j not in F} C_Fj V_j
    // with M_ii = sum_j C_ij and M_im = -C_im. The charges stay fixed while F
    // floats, so a node j outside F that moves by dV moves V_F by
    // sensitivity[F][.][j] dV = M_FF^-1 C_Fj dV. Each set F gets this once.
    real         sensitivity [0:15][0:FLOATING-1][0:NODES-1];

    // Scratch of the static tasks below
    real           work  [0:FLOATING-1][0:2*FLOATING-1];
    integer        order [0:FLOATING-1];
    integer        count, pivot, row, column, i, j, m, k;
    real           factor, swap, sum, delta;

    // $dist_normal returns an integer, so it draws in millionths
    function real sample_draw();
        sample_draw = silent ? 0.0 : $dist_normal(sample_seed, 0, 1000000) * 1.0e-6;
    endfunction

    function real noise_draw();
        noise_draw = $dist_normal(noise_seed, 0, 1000000) * 1.0e-6;
    endfunction

    // Gauss-Jordan inverse of M_FF, then M_FF^-1 C_Fj for every j outside F
    task prepare(input integer pattern);
        count = 0;
        for (i = 0; i < FLOATING; i++) if (pattern[i]) order[count++] = i;

        for (row = 0; row < count; row++)
            for (column = 0; column < 2 * count; column++)
                if (column < count) work[row][column] = (row == column) ? total[order[row]] : -coupling[order[row]][order[column]];
                else                work[row][column] = (column - count == row) ? 1.0 : 0.0;

        for (column = 0; column < count; column++) begin
            pivot = column;
            for (row = column + 1; row < count; row++)
                if ($abs(work[row][column]) > $abs(work[pivot][column])) pivot = row;
            if (work[pivot][column] == 0.0) $fatal(1, "ortolan_analog: a floating node has no capacitance");
            for (m = 0; m < 2 * count; m++) begin
                swap            = work[column][m];
                work[column][m] = work[pivot][m];
                work[pivot][m]  = swap;
            end
            factor = work[column][column];
            for (m = 0; m < 2 * count; m++) work[column][m] /= factor;
            for (row = 0; row < count; row++)
                if (row != column) begin
                    factor = work[row][column];
                    for (m = 0; m < 2 * count; m++) work[row][m] -= factor * work[column][m];
                end
        end

        for (i = 0; i < FLOATING; i++)
            for (j = 0; j < NODES; j++) sensitivity[pattern][i][j] = 0.0;
        for (row = 0; row < count; row++)
            for (j = 0; j < NODES; j++)
                if (!(j < FLOATING && pattern[j])) begin
                    sum = 0.0;
                    for (column = 0; column < count; column++)
                        sum += work[row][count + column] * coupling[order[column]][j];
                    sensitivity[pattern][order[row]][j] = sum;
                end
    endtask

    // Rows of nodes outside F are zero, so all four may be updated
    task move(input integer node, input real level);
        delta         = level - voltage[node];
        voltage[node] = level;
        voltage[0]   += sensitivity[floating][0][node] * delta;
        voltage[1]   += sensitivity[floating][1][node] * delta;
        voltage[2]   += sensitivity[floating][2][node] * delta;
        voltage[3]   += sensitivity[floating][3][node] * delta;
    endtask

    // -------------------------------------------------------------------------
    // Set-up
    // -------------------------------------------------------------------------

    initial begin
        string path;
        real   noise_override;

        if ($value$plusargs("model_params=%s", path)) read_parameters(path);
        else                                          nominal_parameters();
        if ($value$plusargs("comparator_noise=%f", noise_override)) comparator_noise = noise_override;
        if (!$value$plusargs("seed=%d", sample_seed)) sample_seed = 1;

        // Beside a transistor run, which is silent in transient, the model runs silent too
        silent = $test$plusargs("noiseless");
        if (silent) comparator_noise = 0.0;
        noise_seed = sample_seed + 7919;

        for (i = 0; i < FLOATING; i++) begin
            total[i] = 0.0;
            for (j = 0; j < NODES; j++) total[i] += coupling[i][j];
        end
        for (k = 0; k < 16; k++) prepare(k);

        for (j = 0; j < NODES; j++) voltage[j] = vcm;
        voltage[NODE_VSS] = 0.0;
        voltage[TOP_P]    = vinp;
        voltage[TOP_N]    = vinn;
        for (k = 1; k <= CAPS; k++) begin
            plate_p[k] = vcm;
            plate_n[k] = vcm;
        end
        floating  = 0;
        decisions = '0;
        cycles    = 0;
    end

    // -------------------------------------------------------------------------
    // Sampling and charge balance
    // -------------------------------------------------------------------------

    // Icarus may wake the blocks below for CLK and for the plates that CLK
    // moves in the same time step, in any order. So every block first opens
    // whichever switch has been released, sampling switches before the
    // LSB-node reset, as the circuit does, and only then moves its plates.
    task open_switches();
        if (CLK === 1'b0 && !floating[TOP_P]) begin
            move(TOP_P, vinp + $sqrt(BOLTZMANN * temperature / total[TOP_P]) * sample_draw());
            move(TOP_N, vinn + $sqrt(BOLTZMANN * temperature / total[TOP_N]) * sample_draw());
            floating[TOP_P] = 1'b1;
            floating[TOP_N] = 1'b1;
            decisions       = '0;
            cycles          = 0;
        end
        if (RSTL === 1'b0 && !floating[LSB_P]) begin
            floating[LSB_P] = 1'b1;
            floating[LSB_N] = 1'b1;
        end
    endtask

    always @(CLK, RSTL, vinp, vinn) begin
        if ((CLK === 1'b0 && !floating[TOP_P]) || (RSTL === 1'b0 && !floating[LSB_P])) open_switches();

        if (RSTL !== 1'b0 && floating[LSB_P]) begin
            floating[LSB_P] = 1'b0;
            floating[LSB_N] = 1'b0;
            move(LSB_P, vcm);
            move(LSB_N, vcm);
        end
        if (CLK !== 1'b0) begin
            floating[TOP_P] = 1'b0;
            floating[TOP_N] = 1'b0;
            if (voltage[TOP_P] != vinp) move(TOP_P, vinp);
            if (voltage[TOP_N] != vinn) move(TOP_N, vinn);
        end
    end

    // Bottom plates, one block a capacitor so that a wake touches one pair.
    // Icarus runs each task call as a thread, so the steps of move are
    // written out here, where most events land. C4's driver joins its plates
    // to the inputs while the LSB-node reset is closed and neither reference
    // is chosen, so the top plates sample the input on C_T less C4.
    for (genvar c = 1; c <= CAPS; c++) begin : g_plate
        real  level_p, level_n, delta_p, delta_n;
        logic on_input;

        always @(UP[c], DN[c], RSTL, vinp, vinn) begin
            if ((CLK === 1'b0 && !floating[TOP_P]) || (RSTL === 1'b0 && !floating[LSB_P])) open_switches();

            on_input   = c == INPUT_CAP && RSTL === 1'b1 && UP[c] === 1'b0 && DN[c] === 1'b0;
            level_p    = on_input ? vinp : (UP[c] === 1'b1 && DN[c] === 1'b0) ? vrefp : (DN[c] === 1'b1 && UP[c] === 1'b0) ? vrefn : vcm;
            level_n    = on_input ? vinn : (DN[c] === 1'b1 && UP[c] === 1'b0) ? vrefp : (UP[c] === 1'b1 && DN[c] === 1'b0) ? vrefn : vcm;
            delta_p    = level_p - plate_p[c];
            delta_n    = level_n - plate_n[c];
            plate_p[c] = level_p;
            plate_n[c] = level_n;

            voltage[PLATE_P + c] = level_p;
            voltage[PLATE_N + c] = level_n;
            voltage[TOP_P]      += sensitivity[floating][TOP_P][PLATE_P + c] * delta_p + sensitivity[floating][TOP_P][PLATE_N + c] * delta_n;
            voltage[TOP_N]      += sensitivity[floating][TOP_N][PLATE_P + c] * delta_p + sensitivity[floating][TOP_N][PLATE_N + c] * delta_n;
            voltage[LSB_P]      += sensitivity[floating][LSB_P][PLATE_P + c] * delta_p + sensitivity[floating][LSB_P][PLATE_N + c] * delta_n;
            voltage[LSB_N]      += sensitivity[floating][LSB_N][PLATE_P + c] * delta_p + sensitivity[floating][LSB_N][PLATE_N + c] * delta_n;
        end
    end

    // -------------------------------------------------------------------------
    // Comparator and ready-and-delay loop
    // -------------------------------------------------------------------------

    logic   CLKC;
    integer run;
    integer loop_run;
    real    input_difference;

    initial begin
        DECP   = 1'b0;
        DECN   = 1'b0;
        BITCLK = 1'b0;
        CLKC   = 1'b0;
        run    = 0;
    end

    // A rising CLK ends any unfinished conversion
    always @(posedge CLK) begin
        run++;
        CLKC   = 1'b0;
        DECP   = 1'b0;
        DECN   = 1'b0;
        BITCLK = 1'b0;
    end

    always begin
        wait (CONV_EN === 1'b1);
        loop_run = run;
        #(FIRST_NS);

        while (CONV_EN === 1'b1 && loop_run == run) begin
            CLKC = 1'b1;
            #(DECISION_NS);
            if (loop_run != run) break;
            input_difference = top_p - top_n + comparator_offset + comparator_noise * noise_draw();
            cycles++;
            if (cycles <= CYCLES) decisions[cycles] = input_difference > 0.0;
            DECP = input_difference > 0.0;
            DECN = !DECP;

            #(LAG_NS);
            if (loop_run != run) break;
            BITCLK = 1'b1;

            // The decision is stored on BITCLK, so only then may the comparator
            // reset. BITCLK follows DECP down in the same step, which saves an
            // event a cycle, because the logic uses only its rising edge.
            #(HOLD_NS);
            if (loop_run != run) break;
            DECP   = 1'b0;
            DECN   = 1'b0;
            CLKC   = 1'b0;
            BITCLK = 1'b0;

            #(SETTLE_NS);
        end

        wait (CONV_EN !== 1'b1);
    end

endmodule
