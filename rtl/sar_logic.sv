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

    localparam int DELAY_STAGES = 6;
    localparam int CAPS         = 11;
    localparam int SPLIT_CODE   = 12;

    // -------------------------------------------------------------------------
    // Sample clock delay
    // -------------------------------------------------------------------------

    // The test-mode registers settle on CLK before the delayed clock drives the
    // measured capacitor. The decision registers clear two stages ahead of clkd,
    // so a stored switch state falls before the test drive of that pair rises.
    logic [DELAY_STAGES:0] clock_tap;
    logic                  clkd;
    logic                  clear_early;

    assign clock_tap[0] = CLK;

    for (genvar i = 0; i < DELAY_STAGES; i++) begin : g_delay
        (* keep *)
        sg13g2_dlygate4sd3_1 u_delay (.A(clock_tap[i]), .X(clock_tap[i+1]));
    end

    assign clkd        = clock_tap[DELAY_STAGES];
    assign clear_early = clock_tap[DELAY_STAGES-2];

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
    // Decision registers
    // -------------------------------------------------------------------------

    logic           clear_n;
    logic [1:CAPS]  up_q;
    logic [1:CAPS]  dn_q;
    logic           last_q;
    logic           done_q;
    logic [0:CAPS]  made;

    assign clear_n = RST_N && !clear_early;
    assign made    = {1'b1, up_q | dn_q};

    always_ff @(posedge BITCLK or negedge clear_n) begin
        if (!clear_n) begin
            up_q   <= '0;
            dn_q   <= '0;
            last_q <= 1'b0;
            done_q <= 1'b0;
        end else begin
            for (int k = 1; k <= CAPS; k++) begin
                if (made[k-1] && !made[k]) begin
                    dn_q[k] <= DECP;
                    up_q[k] <= !DECP;
                end
            end

            if (made[CAPS] && !done_q) begin
                last_q <= DECP;
                done_q <= 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Switch controls
    // -------------------------------------------------------------------------

    // Code 12 holds C1 at its reference while tracking and keeps it at VCM
    // through the conversion, so the other capacitors digitise its weight.
    logic [1:CAPS] drive;
    logic [1:CAPS] skip;

    always_comb begin
        for (int k = 1; k <= CAPS; k++) begin
            drive[k] = test_q && clkd && (cap_q == k || (k == 1 && cap_q == SPLIT_CODE));
            skip[k]  = test_q && k == 1 && cap_q == SPLIT_CODE;
        end
    end

    assign UP = (up_q & ~skip) | (drive & {CAPS{negative}});
    assign DN = (dn_q & ~skip) | (drive & {CAPS{!negative}});

    // -------------------------------------------------------------------------
    // Loop control and outputs
    // -------------------------------------------------------------------------

    assign RSTL      = clkd;
    assign CONV_EN   = !clkd && !done_q && RST_N;
    assign DONE      = done_q;
    assign TEST_SIGN = negative;

    always_comb begin
        for (int k = 1; k <= CAPS; k++)
            DOUT[CAPS+1-k] = dn_q[k];
        DOUT[0] = last_q;
    end

endmodule
