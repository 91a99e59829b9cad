// =============================================================================
// logic_tb.sv - conversion control checked against the analog model
// =============================================================================

`timescale 1ns/1ps

module logic_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam int  CAPS       = 11;
    localparam int  CYCLES     = 12;
    localparam int  SPLIT_CODE = 12;
    localparam real LSB        = 2.0 / 1024;
    localparam real VCM        = 0.5;
    localparam real REACH_V    = 1.0;
    localparam real HIGH_NS    = 200.0;
    localparam real LOW_NS     = 800.0;
    localparam real SETTLE_NS  = 1.0;
    localparam real LIMIT_NS   = 5.0e6;

    real nominal_weight [1:CAPS] = '{192, 112, 64, 48, 32, 32, 16, 8, 4, 2, 1};

    // Plusargs
    logic   ideal;
    integer ideal_conversions;
    integer seed;
    real    code_gain;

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

    // The kit's cell models have no delay, so DONE and TEST_SIGN move in the
    // same time step. The hold checks use DONE as it was just before the step.
    logic done_before;
    assign #0.001 done_before = DONE;

    // -------------------------------------------------------------------------
    // Failures
    // -------------------------------------------------------------------------

    integer failures    = 0;
    integer conversions = 0;
    integer completed   = 0;
    integer cut_short   = 0;
    string  case_name   = "start-up";

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0.3f ns [%s] %s", $realtime, case_name, what);
    endtask

    // -------------------------------------------------------------------------
    // Expected test-mode sequence
    // -------------------------------------------------------------------------

    // Setting taken at the rising edge that starts a pair, halves + - - +
    logic       setting_test = 1'b0;
    logic [3:0] setting_cap  = 4'd0;
    integer     half_index   = 0;

    // Sample now tracking or converting
    logic       sample_test     = 1'b0;
    integer     sample_cap      = 0;
    logic       sample_split    = 1'b0;
    logic       sample_negative = 1'b0;
    real        sample_input    = 0.0;

    function automatic logic pair_starts();
        return !setting_test || (half_index % 2 == 1);
    endfunction

    task automatic take_setting();
        if (pair_starts()) begin
            if (TEST_EN && setting_test && TEST_CAP == setting_cap) half_index = (half_index + 1) % 4;
            else                                                    half_index = 0;
            setting_test = TEST_EN;
            setting_cap  = TEST_CAP;
        end else begin
            half_index = half_index + 1;
        end

        sample_test     = setting_test;
        sample_split    = setting_test && setting_cap == SPLIT_CODE;
        sample_cap      = !setting_test ? 0 : sample_split ? 1 : setting_cap;
        sample_negative = setting_test && (half_index == 1 || half_index == 2);
    endtask

    // -------------------------------------------------------------------------
    // Conversion state
    // -------------------------------------------------------------------------

    logic    armed     = 1'b0;
    logic    active    = 1'b0;
    logic    started   = 1'b0;
    logic    done_seen = 1'b0;
    logic    released  = 1'b0;
    realtime t_start, t_done, t_release, t_rise;
    integer  switches [1:CAPS];

    always @(negedge RST_N) begin
        armed           = 1'b0;
        active          = 1'b0;
        setting_test    = 1'b0;
        setting_cap     = 4'd0;
        half_index      = 0;
        sample_test     = 1'b0;
        sample_cap      = 0;
        sample_split    = 1'b0;
        sample_negative = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Plate checks
    // -------------------------------------------------------------------------

    function automatic string plate_name(input logic up, input logic down);
        if (up && !down) return "VREFP";
        if (down && !up) return "VREFN";
        return "VCM";
    endfunction

    // Expected P-side driver state of capacitor k while tracking
    function automatic logic [1:0] tracking_state(input integer k);
        if (k != sample_cap) return 2'b00;
        return sample_negative ? 2'b10 : 2'b01;
    endfunction

    // $isunknown of a concatenation reads 1 in Icarus 13, so unknown bits are
    // found with a reduction XOR instead.
    task automatic check_tracking(input string when);
        if ((^{CONV_EN, RSTL, DONE, TEST_SIGN, DOUT, UP, DN}) === 1'bx)
            fail($sformatf("unknown output %s", when));
        if (CONV_EN) fail($sformatf("CONV_EN high while tracking, %s", when));
        if (DONE)    fail($sformatf("DONE high while tracking, %s", when));
        if (!RSTL)   fail($sformatf("LSB-side reset open while tracking, %s", when));
        for (int k = 1; k <= CAPS; k++)
            if ({UP[k], DN[k]} !== tracking_state(k))
                fail($sformatf("C%0d P side at %s while tracking, expected %s, %s", k, plate_name(UP[k], DN[k]),
                               plate_name(tracking_state(k) >> 1, tracking_state(k) & 1), when));
    endtask

    // Zero-delay cells let the last conversion's switch state and the
    // test-mode drive overlap for no time at the rising CLK edge, so the plate
    // checks watch UP and DN through a 1 ps inertial delay.
    logic [1:CAPS] up_settled, dn_settled;
    assign #0.001 up_settled = UP;
    assign #0.001 dn_settled = DN;

    logic [1:CAPS] up_last = '0;
    logic [1:CAPS] dn_last = '0;

    task automatic plate_moved(input integer k);
        logic was_vcm, now_vcm;

        was_vcm = !up_last[k] && !dn_last[k];
        now_vcm = !up_settled[k] && !dn_settled[k];

        if (CLK) begin
            if ($realtime - t_rise > SETTLE_NS)
                fail($sformatf("C%0d moved to %s while tracking", k, plate_name(up_settled[k], dn_settled[k])));
        end else if (was_vcm) begin
            if (!started)
                fail($sformatf("C%0d switched before CONV_EN", k));
            else if (sample_split && k == 1)
                fail("C1 switched during a code 12 conversion");
            else begin
                switches[k]++;
                if (switches[k] > 1)
                    fail($sformatf("C%0d switched %0d times", k, switches[k]));
                if (u_analog.cycles < k)
                    fail($sformatf("C%0d switched after %0d decisions", k, u_analog.cycles));
                else if (dn_settled[k] !== u_analog.decisions[k])
                    fail($sformatf("C%0d P side to %s after decision %b", k, plate_name(up_settled[k], dn_settled[k]),
                                   u_analog.decisions[k]));
            end
        end else if (now_vcm && k == sample_cap && !released && u_analog.cycles == 0) begin
            released  = 1'b1;
            t_release = $realtime;
        end else begin
            fail($sformatf("C%0d moved from %s to %s during the conversion", k, plate_name(up_last[k], dn_last[k]),
                           plate_name(up_settled[k], dn_settled[k])));
        end
    endtask

    always @(up_settled or dn_settled) begin
        for (int k = 1; k <= CAPS; k++) begin
            if (up_settled[k] === up_last[k] && dn_settled[k] === dn_last[k]) continue;
            if ($realtime <= 0.001) begin
            end else if ((up_settled[k] ^ dn_settled[k]) === 1'bx)
                fail($sformatf("C%0d control unknown (UP %b, DN %b)", k, up_settled[k], dn_settled[k]));
            else if (up_settled[k] && dn_settled[k])
                fail($sformatf("C%0d has UP and DN both high", k));
            else if (RST_N && active)
                plate_moved(k);
            up_last[k] = up_settled[k];
            dn_last[k] = dn_settled[k];
        end
    end

    // -------------------------------------------------------------------------
    // Decision checks
    // -------------------------------------------------------------------------

    // Before decision n the capacitors of the earlier cycles are switched and
    // the rest, the measured one included, are at VCM.
    always @(u_analog.cycles) begin
        if (u_analog.cycles > 0 && active && RST_N && !CLK) begin
            if (u_analog.cycles > CYCLES)
                fail($sformatf("decision %0d taken, CONV_EN still high", u_analog.cycles));
            if (RSTL)
                fail($sformatf("decision %0d with the LSB-side reset closed", u_analog.cycles));
            if (DONE)
                fail($sformatf("DONE high at decision %0d", u_analog.cycles));
            for (int k = 1; k <= CAPS; k++) begin
                logic switched;
                switched = k < u_analog.cycles && !(sample_split && k == 1);
                if (switched != (UP[k] || DN[k]))
                    fail($sformatf("C%0d at %s at decision %0d", k, plate_name(UP[k], DN[k]), u_analog.cycles));
            end
            if (u_analog.cycles == 1 && sample_cap != 0 && (!released || t_release - t_start > SETTLE_NS
                                                            || t_start - t_release > SETTLE_NS))
                fail($sformatf("C%0d did not return to VCM with CONV_EN", sample_cap));
        end
    end

    // -------------------------------------------------------------------------
    // Loop control and output checks
    // -------------------------------------------------------------------------

    always @(posedge CONV_EN) begin
        if (!RST_N)         fail("CONV_EN rose during reset");
        else if (CLK)       fail("CONV_EN rose while CLK high");
        else if (!armed)    fail("CONV_EN rose before a falling CLK edge followed reset");
        else if (started)   fail("CONV_EN rose twice in one conversion");
        else begin
            started = 1'b1;
            t_start = $realtime;
            conversions++;
        end
    end

    always @(negedge CONV_EN)
        if (RST_N && !CLK && u_analog.cycles != CYCLES)
            fail($sformatf("CONV_EN fell after %0d decisions", u_analog.cycles));

    function automatic real reconstructed();
        real value;
        value = 0.0;
        for (int k = 1; k <= CAPS; k++)
            value += (u_analog.decisions[k] ? 1.0 : -1.0) * nominal_weight[k];
        return value + (u_analog.decisions[CYCLES] ? 0.5 : -0.5);
    endfunction

    task automatic check_outputs(input string when);
        for (int k = 1; k <= CYCLES; k++)
            if (DOUT[CYCLES - k] !== u_analog.decisions[k])
                fail($sformatf("DOUT[%0d] is %b but decision %0d was %b, %s", CYCLES - k, DOUT[CYCLES - k], k,
                               u_analog.decisions[k], when));
        if (sample_test && TEST_SIGN !== sample_negative)
            fail($sformatf("TEST_SIGN %b with a %s half, %s", TEST_SIGN, sample_negative ? "negative" : "positive",
                           when));
    endtask

    always @(posedge DONE) begin
        if (!RST_N)                        fail("DONE rose during reset");
        else if (CLK)                      fail("DONE rose while CLK high");
        else if (!active || !started)      fail("DONE rose with no conversion");
        else if (done_seen)                fail("DONE rose twice in one conversion");
        else begin
            done_seen = 1'b1;
            t_done    = $realtime;
            completed++;

            if (u_analog.cycles != CYCLES)
                fail($sformatf("DONE rose after %0d decisions", u_analog.cycles));
            for (int k = 1; k <= CAPS; k++)
                if (switches[k] != ((sample_split && k == 1) ? 0 : 1))
                    fail($sformatf("C%0d switched %0d times in the conversion", k, switches[k]));

            if (ideal && (reconstructed() - sample_input * code_gain / LSB > 1.0
                          || sample_input * code_gain / LSB - reconstructed() > 1.0))
                fail($sformatf("code %0.2f LSB for an input of %0.2f LSB", reconstructed(), sample_input / LSB));
        end
    end

    always @(posedge DONE) begin
        #SETTLE_NS;
        if (RST_N && active && !CLK) check_outputs("1 ns after DONE");
    end

    always @(negedge DONE)
        if (RST_N && !CLK) fail("DONE fell before CLK rose");

    always @(DOUT)
        if (RST_N && done_before && !CLK) fail("DOUT changed while DONE high");

    always @(TEST_SIGN) begin
        if (!RST_N || $realtime == 0) begin
        end else if (done_before) begin
            fail("TEST_SIGN changed while DONE high");
        end else if (CLK || !active || u_analog.cycles != CYCLES) begin
            fail("TEST_SIGN changed with no new DOUT");
        end
    end

    // -------------------------------------------------------------------------
    // Sample clock
    // -------------------------------------------------------------------------

    // Checks before CLK rises, for the conversion now ending
    task automatic end_conversion();
        if (!active) return;
        if (!started) begin
            fail("no CONV_EN after the falling edge");
        end else if (done_seen) begin
            if (!DONE) fail("DONE low before CLK rose");
            check_outputs("before CLK rose");
        end else if (u_analog.cycles >= CYCLES) begin
            fail("twelve decisions and no DONE");
        end else begin
            cut_short++;
        end
    endtask

    task automatic begin_conversion();
        if (RST_N) armed = 1'b1;
        active    = armed;
        started   = 1'b0;
        done_seen = 1'b0;
        released  = 1'b0;
        for (int k = 1; k <= CAPS; k++) switches[k] = 0;
    endtask

    // One CLK period: track the held input, then convert it
    task automatic period(input real input_v, input real high_ns, input real low_ns);
        end_conversion();
        if (RST_N) take_setting();
        vinp   = VCM + input_v / 2;
        vinn   = VCM - input_v / 2;
        t_rise = $realtime;
        CLK    = 1'b1;

        #SETTLE_NS;
        check_tracking("after CLK rose");
        #(high_ns - 2 * SETTLE_NS);
        check_tracking("before CLK fell");
        #SETTLE_NS;

        sample_input = input_v;
        begin_conversion();
        CLK = 1'b0;
        #low_ns;
    endtask

    function automatic real random_input();
        return REACH_V * $dist_uniform(seed, -1000000, 1000000) / 1.0e6;
    endfunction

    task automatic periods(input integer count);
        repeat (count) period(random_input(), HIGH_NS, LOW_NS);
    endtask

    // -------------------------------------------------------------------------
    // Reset helpers
    // -------------------------------------------------------------------------

    task automatic check_cleared(input string when);
        if (CONV_EN !== 1'b0)   fail($sformatf("CONV_EN is %b in reset, %s", CONV_EN, when));
        if (UP !== '0)          fail($sformatf("UP is %b in reset, %s", UP, when));
        if (DN !== '0)          fail($sformatf("DN is %b in reset, %s", DN, when));
        if (DOUT !== '0)        fail($sformatf("DOUT is %b in reset, %s", DOUT, when));
        if (DONE !== 1'b0)      fail($sformatf("DONE is %b in reset, %s", DONE, when));
        if (TEST_SIGN !== 1'b0) fail($sformatf("TEST_SIGN is %b in reset, %s", TEST_SIGN, when));
    endtask

    task automatic assert_reset(input real delay_ns);
        #delay_ns RST_N = 1'b0;
        #SETTLE_NS check_cleared("1 ns after RST_N fell");
    endtask

    task automatic release_reset(input real delay_ns);
        #delay_ns;
        check_cleared("before RST_N rose");
        RST_N = 1'b1;
    endtask

    task automatic reset_pulse(input real delay_ns, input real width_ns);
        assert_reset(delay_ns);
        release_reset(width_ns - SETTLE_NS);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    task automatic conversion_case();
        case_name = "conversion";
        periods(200);
    endtask

    task automatic test_mode_case();
        for (int code = 1; code <= SPLIT_CODE; code++) begin
            case_name = $sformatf("test code %0d", code);
            TEST_EN   = 1'b1;
            TEST_CAP  = code;
            periods(8);
        end
        case_name = "test mode off";
        TEST_EN   = 1'b0;
        periods(2);
    endtask

    task automatic setting_change_case();
        // TEST_CAP changed 5 ns before the falling edge after an odd sample
        case_name = "TEST_CAP late in a pair";
        TEST_EN   = 1'b1;
        TEST_CAP  = 4'd2;
        periods(1);
        fork
            period(random_input(), HIGH_NS, LOW_NS);
            #(HIGH_NS - 5.0) TEST_CAP = 4'd1;
        join
        periods(4);

        // TEST_CAP changed before the rising edge in the middle of a pair
        case_name = "TEST_CAP mid-pair";
        periods(1);
        TEST_CAP = 4'd5;
        periods(5);

        // Same setting again across a change and back within one low time
        case_name = "TEST_CAP glitch";
        fork
            period(random_input(), HIGH_NS, LOW_NS);
            begin
                #(HIGH_NS + 100.0) TEST_CAP = 4'd9;
                #100.0             TEST_CAP = 4'd5;
            end
        join
        periods(3);

        // TEST_EN falling mid-pair keeps the pair
        case_name = "TEST_EN falls mid-pair";
        TEST_CAP = 4'd12;
        periods(3);
        TEST_EN = 1'b0;
        periods(3);

        // TEST_EN rising 5 ns before the falling edge
        case_name = "TEST_EN late";
        TEST_CAP = 4'd1;
        fork
            period(random_input(), HIGH_NS, LOW_NS);
            #(HIGH_NS - 5.0) TEST_EN = 1'b1;
        join
        periods(4);

        // Random changes anywhere but at the rising edge
        case_name = "random settings";
        repeat (48) begin
            fork
                period(random_input(), HIGH_NS, LOW_NS);
                repeat ($dist_uniform(seed, 0, 2)) begin
                    #($dist_uniform(seed, 2, 480));
                    TEST_EN  = $dist_uniform(seed, 0, 4) != 0;
                    TEST_CAP = $dist_uniform(seed, 1, SPLIT_CODE);
                end
            join
        end
        TEST_EN = 1'b0;
        periods(2);
    endtask

    task automatic reset_case();
        // Asserted and released during one conversion
        case_name = "reset in a conversion";
        fork
            period(random_input(), HIGH_NS, LOW_NS);
            begin
                #HIGH_NS;
                reset_pulse(60.0, 100.0);
            end
        join
        periods(2);

        // Asserted during a conversion, released while CLK is high
        case_name = "reset across a rising edge";
        fork
            period(random_input(), HIGH_NS, LOW_NS);
            #HIGH_NS assert_reset(100.0);
        join
        fork
            period(random_input(), HIGH_NS, LOW_NS);
            release_reset(HIGH_NS / 2);
        join
        periods(2);

        // Asserted while DOUT is valid
        case_name = "reset after DONE";
        fork
            period(random_input(), HIGH_NS, LOW_NS);
            #HIGH_NS reset_pulse(LOW_NS - 100.0, 50.0);
        join
        periods(2);

        // Test mode, asserted in the second half of a pair
        case_name = "reset in a test pair";
        TEST_EN  = 1'b1;
        TEST_CAP = 4'd3;
        periods(1);
        fork
            period(random_input(), HIGH_NS, LOW_NS);
            #HIGH_NS reset_pulse(90.0, 20.0);
        join
        periods(4);

        // Test mode, asserted while tracking
        case_name = "reset while tracking";
        fork
            period(random_input(), HIGH_NS, LOW_NS);
            reset_pulse(50.0, 50.0);
        join
        periods(4);
        TEST_EN = 1'b0;
        periods(1);
    endtask

    task automatic early_clock_case();
        real cut_ns [4] = '{15.0, 30.0, 100.0, 170.0};

        foreach (cut_ns[index]) begin
            case_name = $sformatf("CLK rising %0.0f ns into a conversion", cut_ns[index]);
            period(random_input(), HIGH_NS, cut_ns[index]);
            periods(1);
        end

        case_name = "CLK rising early in a test pair";
        TEST_EN  = 1'b1;
        TEST_CAP = 4'd7;
        periods(1);
        period(random_input(), HIGH_NS, 100.0);
        periods(3);
        TEST_EN = 1'b0;
        periods(1);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        ideal = $test$plusargs("ideal");
        if (!$value$plusargs("conversions=%d", ideal_conversions)) ideal_conversions = 200;
        if (!$value$plusargs("seed=%d", seed))                     seed = 1;
        if (!$value$plusargs("code_gain=%f", code_gain))           code_gain = 1.0;

        // Start-up: reset released while CLK is low, no conversion before a sample.
        // RST_N starts unknown so that the asserting edge reaches the registers.
        RST_N = 1'b0;
        #50.0 RST_N = 1'b1;
        #400.0;

        if (ideal) begin
            case_name = "noiseless conversion";
            periods(ideal_conversions);
        end else begin
            conversion_case();
            test_mode_case();
            setting_change_case();
            reset_case();
            early_clock_case();
        end

        case_name = "end";
        period(0.0, HIGH_NS, LOW_NS);
        end_conversion();
        $display("RESULT conversions=%0d completed=%0d cut_short=%0d failures=%0d", conversions, completed, cut_short,
                 failures);
        $finish;
    end

    initial begin
        #LIMIT_NS;
        fail("simulation time limit reached");
        $fatal(1, "time limit");
    end

endmodule
