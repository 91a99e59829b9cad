// =============================================================================
// sar_logic.sv - SAR conversion control and test-mode sequencing
// =============================================================================

module sar_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        TEST_EN,
    input  logic [3:0]  TEST_CAP,
    input  logic        DECP,
    input  logic        BITCLK,
    output logic        CONV_EN,
    output logic        RSTL,
    output logic [1:11] UP,
    output logic [1:11] DN,
    output logic [11:0] DOUT,
    output logic        DONE,
    output logic        TEST_SIGN
);

    localparam int CAPS       = 11;
    localparam int CYCLES     = CAPS + 1;
    localparam int SPLIT_CODE = 12;

    // -------------------------------------------------------------------------
    // Sample clock taps
    // -------------------------------------------------------------------------

    // After the falling CLK edge the sampling switches open first; the drawn
    // switch's gate is down 1.7 to 1.8 ns after CLK at tt, slow and fast. RSTL
    // opens the LSB-node reset and moves C4's plates from the inputs to VCM, so
    // it falls at the release tap, eight delay cells after CLK (2.4 ns at fast,
    // 3.9 ns at slow), once the top plates float. The measured capacitor returns
    // to VCM with CONV_EN at the start tap, two cells later, so no charge of the
    // measured step is lost.
    localparam int RELEASE_TAP = 8;
    localparam int START_TAP   = RELEASE_TAP + 2;

    logic [START_TAP:0] clock_tap;
    logic               clk_release;
    logic               clk_start;

    assign clock_tap[0] = CLK;

    for (genvar i = 0; i < START_TAP; i++) begin : g_delay
        (* keep *)
        sg13g2_dlygate4sd3_1 u_delay (.A(clock_tap[i]), .X(clock_tap[i+1]));
    end

    assign clk_release = clock_tap[RELEASE_TAP];
    assign clk_start   = clock_tap[START_TAP];

    // -------------------------------------------------------------------------
    // Start-up
    // -------------------------------------------------------------------------

    // No conversion before a falling CLK edge has followed reset: the plates
    // hold no sample before it.
    logic armed_q;

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) armed_q <= 1'b0;
        else        armed_q <= 1'b1;
    end

    // -------------------------------------------------------------------------
    // Test-mode registers
    // -------------------------------------------------------------------------

    logic       test_q;
    logic [3:0] cap_q;
    logic [1:0] phase_q;
    logic       pair_start;
    logic       same_setting;
    logic       negative;

    assign pair_start   = !test_q || phase_q[0];
    assign same_setting = TEST_EN && test_q && (TEST_CAP == cap_q);

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            test_q  <= 1'b0;
            cap_q   <= 4'd0;
            phase_q <= 2'd0;
        end else if (pair_start) begin
            test_q  <= TEST_EN;
            cap_q   <= TEST_CAP;
            phase_q <= same_setting ? phase_q + 2'd1 : 2'd0;
        end else begin
            phase_q <= phase_q + 2'd1;
        end
    end

    // Halves run + - - + over two pairs
    assign negative = phase_q[1] ^ phase_q[0];

    // -------------------------------------------------------------------------
    // Bit sequence
    // -------------------------------------------------------------------------

    // Thermometer of the cycles done, cleared while CLK is high
    logic              clear_n;
    logic [1:CYCLES]   made_q;
    logic [0:CYCLES]   made_in;

    assign clear_n = RST_N && !CLK;
    assign made_in = {1'b1, made_q};

    always_ff @(posedge BITCLK or negedge clear_n) begin
        if (!clear_n) made_q <= '0;
        else          made_q <= made_in[0:CYCLES-1];
    end

    // Each decision is stored once, by a latch that closes as its cycle's
    // flag rises; DECP is held by the comparator until after that edge.
    logic [1:CYCLES] decision_q;

    for (genvar k = 1; k <= CYCLES; k++) begin : g_decision
        sar_decision_latch u_latch (.RESET_N(RST_N), .HOLD(made_q[k]), .D(DECP), .Q(decision_q[k]));
    end

    // -------------------------------------------------------------------------
    // Switch controls
    // -------------------------------------------------------------------------

    // Code 12 holds C1 at its reference while tracking and keeps it at VCM
    // through the conversion, so the other capacitors digitise its weight.
    logic [1:CAPS] drive;
    logic [1:CAPS] switched;

    always_comb begin
        for (int k = 1; k <= CAPS; k++) begin
            drive[k]    = test_q && clk_start && (cap_q == k || (k == 1 && cap_q == SPLIT_CODE));
            switched[k] = made_q[k] && !(k == 1 && test_q && cap_q == SPLIT_CODE);
        end
    end

    assign UP = (switched & ~decision_q[1:CAPS]) | (drive & {CAPS{negative}});
    assign DN = (switched &  decision_q[1:CAPS]) | (drive & {CAPS{!negative}});

    // -------------------------------------------------------------------------
    // Loop control and outputs
    // -------------------------------------------------------------------------

    logic sign_q;

    always_ff @(posedge made_q[CYCLES] or negedge RST_N) begin
        if (!RST_N) sign_q <= 1'b0;
        else        sign_q <= negative;
    end

    // DONE waits one gate delay so the last decision is stored first
    (* keep *)
    sg13g2_dlygate4sd3_1 u_done (.A(made_q[CYCLES]), .X(DONE));

    assign RSTL      = clk_release;
    assign CONV_EN   = armed_q && !CLK && !clk_start && !made_q[CYCLES];
    assign TEST_SIGN = sign_q;

    always_comb begin
        for (int k = 1; k <= CYCLES; k++)
            DOUT[CYCLES-k] = decision_q[k];
    end

endmodule

// -----------------------------------------------------------------------------
// Decision latch: transparent until its cycle is done
// -----------------------------------------------------------------------------

module sar_decision_latch (
    input  logic RESET_N,
    input  logic HOLD,
    input  logic D,
    output logic Q
);

    always_latch begin
        if (!RESET_N)  Q = 1'b0;
        else if (!HOLD) Q = D;
    end

endmodule
