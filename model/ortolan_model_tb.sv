// =============================================================================
// ortolan_model_tb.sv - conversions of a stimulus file on the model
// =============================================================================

`timescale 1ns/1ps

module ortolan_model_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real VCM      = 0.5;
    localparam real HIGH_NS  = 2000.0;
    localparam real LOW_NS   = 8000.0;
    localparam real RESET_NS = 500.0;

    // -------------------------------------------------------------------------
    // Logic and model
    // -------------------------------------------------------------------------

    logic        CLK      = 1'b0;
    logic        RST_N;
    logic        TEST_EN  = 1'b0;
    logic [3:0]  TEST_CAP = 4'd0;
    real         vinp     = VCM;
    real         vinn     = VCM;

    logic        CONV_EN, RSTL, DONE, TEST_SIGN;
    logic [1:11] UP, DN;
    logic [11:0] DOUT;
    logic        DECP, DECN, BITCLK;

    sar_logic u_logic (
        .CLK      (CLK),
        .RST_N    (RST_N),
        .TEST_EN  (TEST_EN),
        .TEST_CAP (TEST_CAP),
        .DECP     (DECP),
        .BITCLK   (BITCLK),
        .CONV_EN  (CONV_EN),
        .RSTL     (RSTL),
        .UP       (UP),
        .DN       (DN),
        .DOUT     (DOUT),
        .DONE     (DONE),
        .TEST_SIGN(TEST_SIGN)
    );

    ortolan_analog u_analog (
        .vinp    (vinp),
        .vinn    (vinn),
        .CLK     (CLK),
        .RSTL    (RSTL),
        .CONV_EN (CONV_EN),
        .UP      (UP),
        .DN      (DN),
        .DECP    (DECP),
        .DECN    (DECN),
        .BITCLK  (BITCLK)
    );

    logic done_seen;

    always @(posedge DONE) done_seen = 1'b1;

    // -------------------------------------------------------------------------
    // Stimulus and codes
    // -------------------------------------------------------------------------

    // A stimulus line holds the differential input in V, TEST_EN and TEST_CAP.
    // A code line holds DOUT[11:0], TEST_SIGN and whether DONE rose.
    initial begin
        string  stimulus_path;
        string  codes_path;
        string  line;
        integer stimulus;
        integer codes;
        integer found;
        integer line_number;
        integer test_en;
        integer test_cap;
        real    difference;

        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "ortolan_model_tb: no +stimulus=FILE");
        if (!$value$plusargs("codes=%s", codes_path))       $fatal(1, "ortolan_model_tb: no +codes=FILE");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) $fatal(1, "ortolan_model_tb: cannot open %s", stimulus_path);
        codes = $fopen(codes_path, "w");
        if (codes == 0) $fatal(1, "ortolan_model_tb: cannot write %s", codes_path);

        // Reset released while CLK is low. RST_N starts unknown, so that its
        // asserting edge reaches the registers.
        RST_N = 1'b0;
        #(RESET_NS) RST_N = 1'b1;
        #(RESET_NS);

        line_number = 0;
        while ($fgets(line, stimulus) != 0) begin
            line_number++;
            found = $sscanf(line, "%f %d %d", difference, test_en, test_cap);
            if (found != 3 || test_en < 0 || test_en > 1 || test_cap < 0 || test_cap > 15)
                $fatal(1, "ortolan_model_tb: %s line %0d unreadable: %s", stimulus_path, line_number, line);

            // Settings are taken at the rising edge, the input at the falling one
            TEST_EN   = test_en[0];
            TEST_CAP  = test_cap[3:0];
            vinp      = VCM + difference / 2.0;
            vinn      = VCM - difference / 2.0;
            done_seen = 1'b0;
            #(LOW_NS / 2) CLK = 1'b1;
            #(HIGH_NS)    CLK = 1'b0;
            #(LOW_NS / 2);

            $fdisplay(codes, "%b %b %b", DOUT, TEST_SIGN, done_seen);
        end

        $fclose(stimulus);
        $fclose(codes);
        $finish;
    end

endmodule
