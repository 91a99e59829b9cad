// =============================================================================
// logic_reset_tb.sv - unknown outputs of sar_logic after reset
// =============================================================================

`timescale 1ns/1ps

module logic_reset_tb;

    localparam real STEP_NS   = 100.0;
    localparam real SETTLE_NS = 1.0;

    integer checks   = 0;
    integer unknowns = 0;

    // -------------------------------------------------------------------------
    // Unknown output count
    // -------------------------------------------------------------------------

    function automatic string level_name(input logic level);
        if (level) return "high";
        return "low";
    endfunction

    task automatic count_bits(input string where, input string name, input logic [31:0] value, input integer width);
        for (int bit_index = 0; bit_index < width; bit_index++)
            if (value[bit_index] === 1'bx || value[bit_index] === 1'bz) begin
                unknowns++;
                $display("UNKNOWN %0.3f ns %s %s bit %0d is %b", $realtime, where, name, bit_index,
                         value[bit_index]);
            end
    endtask

    // -------------------------------------------------------------------------
    // Release with CLK low, and with CLK high in test mode
    // -------------------------------------------------------------------------

    for (genvar release_high = 0; release_high < 2; release_high++) begin : g_case

        logic        CLK      = 1'b0;
        logic        RST_N    = 1'b1;
        logic        TEST_EN  = release_high;
        logic [3:0]  TEST_CAP = release_high ? 4'd12 : 4'd3;
        logic        DECP     = 1'b0;
        logic        BITCLK   = 1'b0;

        logic        CONV_EN, RSTL, DONE, TEST_SIGN;
        logic [1:11] UP, DN;
        logic [11:0] DOUT;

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

        task automatic check(input string when);
            string where;
            where = $sformatf("release with CLK %s, %s:", level_name(release_high), when);
            checks++;
            count_bits(where, "CONV_EN",   CONV_EN,   1);
            count_bits(where, "RSTL",      RSTL,      1);
            count_bits(where, "UP",        UP,        11);
            count_bits(where, "DN",        DN,        11);
            count_bits(where, "DOUT",      DOUT,      12);
            count_bits(where, "DONE",      DONE,      1);
            count_bits(where, "TEST_SIGN", TEST_SIGN, 1);
        endtask

        task automatic clock_to(input logic level, input string state);
            #STEP_NS CLK = level;
            #SETTLE_NS check($sformatf("%s, CLK %s", state, level_name(level)));
        endtask

        initial begin
            // Power-up with every register unknown
            #STEP_NS RST_N = 1'b0;
            #SETTLE_NS check("reset held, CLK low");
            clock_to(1'b1, "reset held");
            clock_to(1'b0, "reset held");
            if (release_high) clock_to(1'b1, "reset held");

            #STEP_NS RST_N = 1'b1;
            #SETTLE_NS check("reset released");

            repeat (4) clock_to(!CLK, "after release");
        end

    end

    initial begin
        #(20 * STEP_NS);
        $display("RESULT checks=%0d unknowns=%0d", checks, unknowns);
        $finish;
    end

endmodule
