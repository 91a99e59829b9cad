* ==============================================================================
* comparator_loop.sp - comparator and ready loop timing bench
* ==============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/comparator.spice
.include ../build/xschem/ready_loop.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vcm=0.5
.param lsb={2.0/1024}
.param vin={0.1*lsb} pattern=1 rsource=500

* ------------------------------------------------------------------------------
* Supplies, split for energy
* ------------------------------------------------------------------------------

* Every source ramps from zero over the first 10 ns, so that the operating
* point at t = 0 has every node at 0 V: with the supplies standing at full
* value the latches' and flops' loops leave the operating point to gmin and
* source stepping, which failed at slow for the -0.93 V case.
VCOMP   vdd_comp   0  pwl(0 0 10n {vdd})
VLOOP   vdd_loop   0  pwl(0 0 10n {vdd})
VLOGIC  vdd_logic  0  pwl(0 0 10n {vdd})
VCM     vcm_ref    0  pwl(0 0 10n {vcm})

* ------------------------------------------------------------------------------
* Enable and register reset
* ------------------------------------------------------------------------------

VENS    en_src   0  pwl(0 0 24n 0 24.2n {vdd})
RENS    en_src   en_pin   200
VRSTS   rst_src  0  pwl(0 0 21n 0 21.1n {vdd})
RRSTS   rst_src  rst_b    200

* ------------------------------------------------------------------------------
* Input: +vin, or with pattern=1 the signs + - - + + - of cycles 1 to 6
* ------------------------------------------------------------------------------

* The sign is decoded from the cycle flags, so the changes at cycles 4 and 6
* come right after two equal decisions.
BSIGN   sign_raw  0  v = {pattern}*(u(v(made1) - 0.5*{vdd})*u(0.5*{vdd} - v(made3))
+                               + u(v(made5) - 0.5*{vdd})*u(0.5*{vdd} - v(made6)))
RSIGN   sign_raw  sign  1k
CSIGN   sign      0     0.2p
* the input scales with VCM, so it ramps from zero with the supplies
BINP    src_p  0  v = v(vcm_ref)*(1 + 0.5*{vin}*(1 - 2*v(sign))/{vcm})
BINN    src_n  0  v = v(vcm_ref)*(1 - 0.5*{vin}*(1 - 2*v(sign))/{vcm})
RINP    src_p  inp  {rsource}
RINN    src_n  inn  {rsource}
* 500 ohm beside the source until 20 ns, so the floating top plates of the
* kickback run (rsource 1 Gohm) reach VCM with the ramp; open after
RSTARTP src_p  inp  r = 'time < 20n ? 500 : 1e12'
RSTARTN src_n  inn  r = 'time < 20n ? 500 : 1e12'
CTOPP   inp    0    640f
CTOPN   inn    0    640f

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------

XCOMP   inp inn clkc xp xn decp decn vdd_comp 0  comparator
XLOOP   decp decn conv_en clkc bitclk vdd_loop 0  ready_loop

* CONV_EN falls when the twelfth flag rises, as the logic drops it
XENABLE conv_en made12 en_pin vdd_logic 0  sg13g2_nor2b_1

* ------------------------------------------------------------------------------
* Logic's decision path: cycle flags and decision latches
* ------------------------------------------------------------------------------

* Each cycle flag is a flip-flop on BITCLK, as made_q[k] in the logic, and
* gates its own decision latch on DECP. The two gates on each flag stand for
* the switch decode that the flag also drives.
XMADE1  made1   bitclk  vdd_logic  rst_b  vdd_logic 0  sg13g2_dfrbpq_1
XMADE2  made2   bitclk  made1      rst_b  vdd_logic 0  sg13g2_dfrbpq_1
XMADE3  made3   bitclk  made2      rst_b  vdd_logic 0  sg13g2_dfrbpq_1
XMADE4  made4   bitclk  made3      rst_b  vdd_logic 0  sg13g2_dfrbpq_1
XMADE5  made5   bitclk  made4      rst_b  vdd_logic 0  sg13g2_dfrbpq_1
XMADE6  made6   bitclk  made5      rst_b  vdd_logic 0  sg13g2_dfrbpq_1
XMADE7  made7   bitclk  made6      rst_b  vdd_logic 0  sg13g2_dfrbpq_1
XMADE8  made8   bitclk  made7      rst_b  vdd_logic 0  sg13g2_dfrbpq_1
XMADE9  made9   bitclk  made8      rst_b  vdd_logic 0  sg13g2_dfrbpq_1
XMADE10 made10  bitclk  made9      rst_b  vdd_logic 0  sg13g2_dfrbpq_1
XMADE11 made11  bitclk  made10     rst_b  vdd_logic 0  sg13g2_dfrbpq_1
XMADE12 made12  bitclk  made11     rst_b  vdd_logic 0  sg13g2_dfrbpq_1

XDEC1   dec1   decp  made1   rst_b  vdd_logic 0  sg13g2_dllrq_1
XDEC2   dec2   decp  made2   rst_b  vdd_logic 0  sg13g2_dllrq_1
XDEC3   dec3   decp  made3   rst_b  vdd_logic 0  sg13g2_dllrq_1
XDEC4   dec4   decp  made4   rst_b  vdd_logic 0  sg13g2_dllrq_1
XDEC5   dec5   decp  made5   rst_b  vdd_logic 0  sg13g2_dllrq_1
XDEC6   dec6   decp  made6   rst_b  vdd_logic 0  sg13g2_dllrq_1
XDEC7   dec7   decp  made7   rst_b  vdd_logic 0  sg13g2_dllrq_1
XDEC8   dec8   decp  made8   rst_b  vdd_logic 0  sg13g2_dllrq_1
XDEC9   dec9   decp  made9   rst_b  vdd_logic 0  sg13g2_dllrq_1
XDEC10  dec10  decp  made10  rst_b  vdd_logic 0  sg13g2_dllrq_1
XDEC11  dec11  decp  made11  rst_b  vdd_logic 0  sg13g2_dllrq_1
XDEC12  dec12  decp  made12  rst_b  vdd_logic 0  sg13g2_dllrq_1

XUSE1A  use1a   vdd_logic made1   vdd_logic 0  sg13g2_nand2_1
XUSE1B  use1b   0         made1   vdd_logic 0  sg13g2_nand2b_1
XUSE2A  use2a   vdd_logic made2   vdd_logic 0  sg13g2_nand2_1
XUSE2B  use2b   0         made2   vdd_logic 0  sg13g2_nand2b_1
XUSE3A  use3a   vdd_logic made3   vdd_logic 0  sg13g2_nand2_1
XUSE3B  use3b   0         made3   vdd_logic 0  sg13g2_nand2b_1
XUSE4A  use4a   vdd_logic made4   vdd_logic 0  sg13g2_nand2_1
XUSE4B  use4b   0         made4   vdd_logic 0  sg13g2_nand2b_1
XUSE5A  use5a   vdd_logic made5   vdd_logic 0  sg13g2_nand2_1
XUSE5B  use5b   0         made5   vdd_logic 0  sg13g2_nand2b_1
XUSE6A  use6a   vdd_logic made6   vdd_logic 0  sg13g2_nand2_1
XUSE6B  use6b   0         made6   vdd_logic 0  sg13g2_nand2b_1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* top-level estimates of DECP and BITCLK, and routing inside the logic
CDECP   decp    0  15f
CBITCLK bitclk  0  15f
CMADE1  made1   0  2f
CMADE2  made2   0  2f
CMADE3  made3   0  2f
CMADE4  made4   0  2f
CMADE5  made5   0  2f
CMADE6  made6   0  2f

* ------------------------------------------------------------------------------
* Observers
* ------------------------------------------------------------------------------

BINDIFF in_diff  0  v = v(inp) - v(inn)
BBOTH   both     0  v = min(v(decp), v(decn))

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale

* worst figures, carried across the runs
set setup_worst = 1e3
set hold_worst  = 1e3
set wrong       = 0
set decide_max  = 0
set cycle_max   = 0
set window_min  = 1e3
set window_max  = 0
set both_max    = 0

* ------------------------------------------------------------------------------
* Timing and capture runs
* ------------------------------------------------------------------------------

foreach case 1 2 3
  if $case = 1
    alterparam vin=0.93
    alterparam pattern=0
    set cycles = 3
  end
  if $case = 2
    alterparam vin=-0.93
    alterparam pattern=0
    set cycles = 3
  end
  if $case = 3
    alterparam vin=1.953125e-4
    alterparam pattern=1
    set cycles = 6
  end
  alterparam rsource=500
  reset
  tran 0.1n 470n

  let supply = vecmax(v(vdd_comp))
  let half   = 0.5*supply
  let high   = 0.9*supply
  let low    = 0.1*supply
  meas tran both_peak max v(both) from=24n to=470n
  if both_peak gt $both_max
    set both_max = "$&both_peak"
  end
  meas tran t_enable  when v(conv_en)=$&half rise=1
  meas tran t_first   when v(clkc)=$&half rise=1
  let first_ns = (t_first - t_enable)*1e9
  set first_wait = "$&first_ns"
  let q_comp_sum = 0
  let q_loop_sum = 0

  let k = 1
  while k le $cycles
    let next = k + 1

    meas tran t_clk   when v(clkc)=$&half rise=$&k
    meas tran t_clk2  when v(clkc)=$&half rise=$&next
    meas tran t_bit   when v(bitclk)=$&half rise=$&k
    meas tran d_in    find v(in_diff) at=$&t_clk

    * the decision latch's gate, made_q[k]
    if k eq 1
      meas tran t_made  when v(made1)=$&half rise=1
      meas tran stored  find v(dec1) at=465n
    end
    if k eq 2
      meas tran t_made  when v(made2)=$&half rise=1
      meas tran stored  find v(dec2) at=465n
    end
    if k eq 3
      meas tran t_made  when v(made3)=$&half rise=1
      meas tran stored  find v(dec3) at=465n
    end
    if k eq 4
      meas tran t_made  when v(made4)=$&half rise=1
      meas tran stored  find v(dec4) at=465n
    end
    if k eq 5
      meas tran t_made  when v(made5)=$&half rise=1
      meas tran stored  find v(dec5) at=465n
    end
    if k eq 6
      meas tran t_made  when v(made6)=$&half rise=1
      meas tran stored  find v(dec6) at=465n
    end
    meas tran p_at    find v(decp) at=$&t_made

    * settled: the rising output at 90 %; a low DECP must then sit below 10 %
    if p_at gt half
      meas tran t_set   when v(decp)=$&high rise=1 td=$&t_clk
      meas tran t_dec   when v(decp)=$&half rise=1 td=$&t_clk
    else
      meas tran t_set   when v(decn)=$&high rise=1 td=$&t_clk
      meas tran t_dec   when v(decn)=$&half rise=1 td=$&t_clk
      meas tran p_peak  max v(decp) from=$&t_clk to=$&t_made
      if p_peak gt low
        let t_set = t_made
      end
    end

    * hold: DECP leaves 90 % after its latch's gate rose; a low DECP stays
    * low until the next evaluation, so only high decisions are timed
    if p_at gt half
      meas tran t_drop  when v(decp)=$&high fall=1 td=$&t_bit
      let hold_ns = (t_drop - t_made)*1e9
      if hold_ns lt $hold_worst
        set hold_worst = "$&hold_ns"
      end
    end

    let setup_ns  = (t_made - t_set)*1e9
    let decide_ns = (t_dec - t_clk)*1e9
    let cycle_ns  = (t_clk2 - t_clk)*1e9
    let window_ns = (t_clk2 - t_bit)*1e9
    let expect    = d_in gt 0
    let got       = stored gt half
    if setup_ns lt $setup_worst
      set setup_worst = "$&setup_ns"
    end
    let bad       = abs(expect - got)
    if bad gt 0.5
      let wrong_count = $wrong + 1
      set wrong = "$&wrong_count"
    end
    if decide_ns gt $decide_max
      set decide_max = "$&decide_ns"
    end
    if cycle_ns gt $cycle_max
      set cycle_max = "$&cycle_ns"
    end
    if window_ns lt $window_min
      set window_min = "$&window_ns"
    end
    if window_ns gt $window_max
      set window_max = "$&window_ns"
    end

    meas tran q_comp  integ i(VCOMP) from=$&t_clk to=$&t_clk2
    meas tran q_loop  integ i(VLOOP) from=$&t_clk to=$&t_clk2
    let q_comp_sum = q_comp_sum + q_comp
    let q_loop_sum = q_loop_sum + q_loop

    echo case $case cycle $&k input $&d_in stored $&stored setup $&setup_ns decide $&decide_ns cycle $&cycle_ns window $&window_ns
    let k = k + 1
  end

  if $case = 3
    let energy_comp_fj = -q_comp_sum*supply*1e15/$cycles
    let energy_loop_fj = -q_loop_sum*supply*1e15/$cycles
    set energy_comp = "$&energy_comp_fj"
    set energy_loop = "$&energy_loop_fj"
  end
end

* ------------------------------------------------------------------------------
* Kickback on floating top plates, fixed input
* ------------------------------------------------------------------------------

alterparam vin=1.953125e-4
alterparam pattern=0
alterparam rsource=1e9
reset
tran 0.1n 220n
let supply = vecmax(v(vdd_comp))
let half   = 0.5*supply
meas tran clk_a     when v(clkc)=$&half rise=2
meas tran clk_b     when v(clkc)=$&half rise=3
meas tran inp_min   min v(inp) from=$&clk_a to=$&clk_b
meas tran inp_max   max v(inp) from=$&clk_a to=$&clk_b
meas tran diff_pre  find v(in_diff) at=$&clk_a
meas tran diff_min  min v(in_diff) from=$&clk_a to=$&clk_b
meas tran diff_max  max v(in_diff) from=$&clk_a to=$&clk_b
meas tran diff_next find v(in_diff) at=$&clk_b

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let setup_ns        = $setup_worst
let hold_ns         = $hold_worst
let wrong_decisions = $wrong
let both_high_v     = $both_max
let decision_ns     = $decide_max
let cycle_ns        = $cycle_max
let window_ns       = $window_min
let window_max_ns   = $window_max
let first_wait_ns   = $first_wait
let energy_comp_fj  = $energy_comp
let energy_loop_fj  = $energy_loop
let kick_common_mv  = (inp_max - inp_min)*1e3
let kick_diff_mv    = max(abs(diff_max - diff_pre), abs(diff_min - diff_pre))*1e3
let kick_left_mv    = (diff_next - diff_pre)*1e3
print setup_ns hold_ns wrong_decisions both_high_v
print decision_ns cycle_ns window_ns window_max_ns first_wait_ns
print energy_comp_fj energy_loop_fj
print kick_common_mv kick_diff_mv kick_left_mv
.endc

.end
