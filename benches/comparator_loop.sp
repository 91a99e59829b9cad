* ==============================================================================
* comparator_loop.sp - comparator and ready loop timing bench
* ==============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/comparator.spice
.include ../build/xschem/ready_loop.spice

.param vdd=1.2 vcm=0.5
.param vin=0.2m flip=1 rsource=500

* supplies, split for energy
VCOMP  vdd_comp  0  {vdd}
VLOOP  vdd_loop  0  {vdd}
VCM    vcm_ref   0  {vcm}

* conversion enable
VEN    conv_en   0  pwl(0 0 2n 0 2.2n {vdd})

* differential input, flipped after each decision when flip=1
BINP   src_p  0  v = v(vcm_ref) + 0.5*{vin}*(1 - 2*{flip}*v(sign))
BINN   src_n  0  v = v(vcm_ref) - 0.5*{vin}*(1 - 2*{flip}*v(sign))
BSIGN  sign_raw  0  v = (v(decp) - v(decn) > 0) ? 1 : 0
RSIGN  sign_raw  sign  1k
CSIGN  sign      0     1p
RINP   src_p  inp  {rsource}
RINN   src_n  inn  {rsource}
CTOPP  inp    0    640f
CTOPN  inn    0    640f

* devices under test
XCOMP  inp inn clkc xp xn decp decn vdd_comp 0  comparator
XLOOP  xp xn conv_en clkc bitclk vdd_loop 0     ready_loop

* output loads
CDECP    decp    0  5f
CDECN    decn    0  5f
CBITCLK  bitclk  0  20f

* observers
BSPLIT     split      0  v = abs(v(xp) - v(xn))
BINDIFF    in_diff    0  v = v(inp) - v(inn)
BDECISION  decision   0  v = v(decp) - v(decn)

.options method=gear reltol=1e-4
.nodeset v(decp)=0 v(decn)=1

.control
set wr_singlescale

* timing at 0.2 mV and 100 mV, input sign flipped after each decision
foreach input 0.2m 100m
  alterparam vin=$input
  alterparam flip=1
  alterparam rsource=500
  reset
  tran 20p 300n
  let supply = v(vdd_comp)[0]
  let half   = supply*0.5
  let tenth  = supply*0.1

  foreach cycle 2 3
    let next = $cycle + 1
    meas tran clk_a     when v(clkc)=$&half rise=$cycle
    meas tran clk_b     when v(clkc)=$&half rise=$&next
    meas tran split_at  when v(split)=$&half rise=1 td=$&clk_a
    meas tran ready_lo  when v(xloop.ready)=$&tenth rise=1 td=$&clk_a
    meas tran bit_at    when v(bitclk)=$&half rise=1 td=$&clk_a
    meas tran bit_fall  when v(bitclk)=$&half fall=1 td=$&clk_a
    meas tran dec_at    when v(decision)=0 cross=1 td=$&clk_a
    meas tran dec_end   find v(decision) at=$&bit_at
    meas tran split_rdy find v(split) at=$&ready_lo
    meas tran q_comp    integ i(VCOMP) from=$&clk_a to=$&clk_b
    meas tran q_loop    integ i(VLOOP) from=$&clk_a to=$&clk_b

    let decision_ns    = (split_at - clk_a)*1e9
    let cycle_ns       = (clk_b - clk_a)*1e9
    let window_ns      = (clk_b - bit_at)*1e9
    let bitclk_ns      = (bit_fall - bit_at)*1e9
    let decp_lead_ns   = (bit_at - dec_at)*1e9
    let split_ready_v  = split_rdy
    let energy_comp_fj = -q_comp*supply*1e15
    let energy_loop_fj = -q_loop*supply*1e15
    echo input $input cycle $cycle decision $&dec_end
    print decision_ns cycle_ns window_ns bitclk_ns decp_lead_ns split_ready_v
    print energy_comp_fj energy_loop_fj
  end
end

* kickback on floating top nodes, fixed 0.2 mV input
alterparam vin=0.2m
alterparam flip=0
alterparam rsource=1e9
reset
tran 20p 300n
let supply = v(vdd_comp)[0]
let half   = supply*0.5
meas tran clk_a     when v(clkc)=$&half rise=2
meas tran clk_b     when v(clkc)=$&half rise=3
meas tran inp_min   min v(inp) from=$&clk_a to=$&clk_b
meas tran inp_max   max v(inp) from=$&clk_a to=$&clk_b
meas tran diff_pre  find v(in_diff) at=$&clk_a
meas tran diff_min  min v(in_diff) from=$&clk_a to=$&clk_b
meas tran diff_max  max v(in_diff) from=$&clk_a to=$&clk_b
meas tran diff_next find v(in_diff) at=$&clk_b
let kick_common_mv = (inp_max - inp_min)*1e3
let kick_diff_mv   = max(abs(diff_max - diff_pre), abs(diff_min - diff_pre))*1e3
let kick_left_mv   = (diff_next - diff_pre)*1e3
print kick_common_mv kick_diff_mv kick_left_mv
.endc

.end
