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

VCOMP   vdd_comp   0  {vdd}
VLOOP   vdd_loop   0  {vdd}
VLOGIC  vdd_logic  0  {vdd}
VCM     vcm_ref    0  {vcm}

* ------------------------------------------------------------------------------
* Enable and register reset
* ------------------------------------------------------------------------------

VENS    en_src   0  pwl(0 0 4n 0 4.1n {vdd})
RENS    en_src   conv_en  200
VRSTS   rst_src  0  pwl(0 0 1n 0 1.1n {vdd})
RRSTS   rst_src  rst_b    200

* ------------------------------------------------------------------------------
* Input: +vin, or with pattern=1 the signs + - - + + - of cycles 1 to 6
* ------------------------------------------------------------------------------

* The sign follows the toggle register below, so the changes at cycles 4 and 6
* come right after two equal decisions.
BSIGN   sign_raw  0  v = {pattern}*(v(toggle) > 0.5*{vdd} ? 1 : 0)
RSIGN   sign_raw  sign  1k
CSIGN   sign      0     0.2p
BINP    src_p  0  v = v(vcm_ref) + 0.5*{vin}*(1 - 2*v(sign))
BINN    src_n  0  v = v(vcm_ref) - 0.5*{vin}*(1 - 2*v(sign))
RINP    src_p  inp  {rsource}
RINN    src_n  inn  {rsource}
CTOPP   inp    0    640f
CTOPN   inn    0    640f

* ------------------------------------------------------------------------------
* Devices under test and the logic's pin loads
* ------------------------------------------------------------------------------

XCOMP   inp inn clkc xp xn decp decn vdd_comp 0  comparator
XLOOP   decp decn conv_en clkc bitclk vdd_loop 0  ready_loop
CDECP   decp    0  41f
CBITCLK bitclk  0  71f

* ------------------------------------------------------------------------------
* Capture model: thermometer bits and decision registers
* ------------------------------------------------------------------------------

* Two thermometer registers rise on alternate bit clocks (MA toggles, MB follows
* it), so each cycle's decision is taken by a register clocked from a rising Q,
* as in the logic.
XMA     ma  bitclk  ma_b  rst_b  vdd_logic 0  sg13g2_dfrbpq_1
XMAINV  ma_b  ma  vdd_logic 0  sg13g2_inv_1
XMB     mb  bitclk  ma    rst_b  vdd_logic 0  sg13g2_dfrbpq_1
XDA     da  ma  decp  rst_b  vdd_logic 0  sg13g2_dfrbpq_1
XDB     db  mb  decp  rst_b  vdd_logic 0  sg13g2_dfrbpq_1
CMA     ma  0  10f
CMB     mb  0  10f

* input sign register, toggled by MA
XTOG    toggle  ma  toggle_b  rst_b  vdd_logic 0  sg13g2_dfrbpq_1
XTOGINV toggle_b  toggle  vdd_logic 0  sg13g2_inv_1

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
set lag_worst  = 1e3
set hold_worst = 1e3
set wrong      = 0
set decide_max = 0
set cycle_max  = 0
set window_min = 1e3
set both_max   = 0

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
  tran 0.1n 450n

  let supply = v(vdd_comp)[0]
  let half   = 0.5*supply
  let high   = 0.9*supply
  let low    = 0.1*supply
  meas tran both_peak max v(both) from=4n to=450n
  if both_peak gt $both_max
    set both_max = "$&both_peak"
  end
  let q_comp_sum = 0
  let q_loop_sum = 0

  let k = 1
  while k le $cycles
    let next = k + 1

    * sentinels: a measure that fails leaves them and fails the figures
    let t_clk    = 0
    let t_clk2   = 1
    let t_bit    = 0
    let t_set    = 1
    let t_reg    = 1
    let t_drop   = 0
    let t_dec    = 1
    let stored   = -1
    meas tran t_clk   when v(clkc)=$&half rise=$&k
    meas tran t_clk2  when v(clkc)=$&half rise=$&next
    meas tran t_bit   when v(bitclk)=$&half rise=$&k
    meas tran d_in    find v(in_diff) at=$&t_clk
    meas tran p_at    find v(decp) at=$&t_bit

    * settled: the rising output at 90 %; DECP must then sit below 10 % if low
    if p_at gt half
      meas tran t_set   when v(decp)=$&high rise=1 td=$&t_clk
      meas tran t_dec   when v(decp)=$&half rise=1 td=$&t_clk
    else
      meas tran t_set   when v(decn)=$&high rise=1 td=$&t_clk
      meas tran t_dec   when v(decn)=$&half rise=1 td=$&t_clk
      meas tran p_peak  max v(decp) from=$&t_clk to=$&t_bit
      if p_peak gt low
        let t_set = t_bit
      end
    end

    * hold: DECP leaves 90 % after the register clock; a low DECP holds until
    * the next evaluation, so only high decisions are timed
    let odd = k - 2*floor(k/2)
    if odd gt 0.5
      meas tran t_reg   when v(ma)=$&half rise=1 td=$&t_bit
      meas tran stored  find v(da) at=$&t_clk2
    else
      meas tran t_reg   when v(mb)=$&half rise=1 td=$&t_bit
      meas tran stored  find v(db) at=$&t_clk2
    end
    if p_at gt half
      meas tran t_drop  when v(decp)=$&high fall=1 td=$&t_bit
      let hold_ns = (t_drop - t_reg)*1e9
      if hold_ns lt $hold_worst
        set hold_worst = "$&hold_ns"
      end
    end

    let lag_ns    = (t_bit - t_set)*1e9
    let decide_ns = (t_dec - t_clk)*1e9
    let cycle_ns  = (t_clk2 - t_clk)*1e9
    let window_ns = (t_clk2 - t_bit)*1e9
    let expect    = d_in gt 0
    let got       = stored gt half
    if lag_ns lt $lag_worst
      set lag_worst = "$&lag_ns"
    end
    let bad       = abs(expect - got) + (stored lt 0)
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

    meas tran q_comp  integ i(VCOMP) from=$&t_clk to=$&t_clk2
    meas tran q_loop  integ i(VLOOP) from=$&t_clk to=$&t_clk2
    let q_comp_sum = q_comp_sum + q_comp
    let q_loop_sum = q_loop_sum + q_loop

    echo case $case cycle $&k input $&d_in stored $&stored lag $&lag_ns decide $&decide_ns cycle $&cycle_ns window $&window_ns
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
tran 0.1n 200n
let supply = v(vdd_comp)[0]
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

let bitclk_lag_ns   = $lag_worst
let decp_hold_ns    = $hold_worst
let wrong_decisions = $wrong
let both_high_v     = $both_max
let decision_ns     = $decide_max
let cycle_ns        = $cycle_max
let window_ns       = $window_min
let energy_comp_fj  = $energy_comp
let energy_loop_fj  = $energy_loop
let kick_common_mv  = (inp_max - inp_min)*1e3
let kick_diff_mv    = max(abs(diff_max - diff_pre), abs(diff_min - diff_pre))*1e3
let kick_left_mv    = (diff_next - diff_pre)*1e3
print bitclk_lag_ns decp_hold_ns wrong_decisions both_high_v
print decision_ns cycle_ns window_ns
print energy_comp_fj energy_loop_fj
print kick_common_mv kick_diff_mv kick_left_mv
.endc

.end
