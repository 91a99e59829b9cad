* ==============================================================================
* ready_loop.sp - ready loop alone on short decision pulses
* ==============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/comparator.spice
.include ../build/xschem/ready_loop.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vcm=0.5
.param period=40n width=0.35n

* ------------------------------------------------------------------------------
* Supplies, enable and register reset
* ------------------------------------------------------------------------------

VLOOP   vdd_loop   0  {vdd}
VLOAD   vdd_load   0  {vdd}
VCM     vcm_ref    0  {vcm}

VENS    en_src   0  pwl(0 0 5n 0 5.2n {vdd})
RENS    en_src   conv_en  200
VRSTS   rst_src  0  pwl(0 0 1n 0 1.2n {vdd})
RRSTS   rst_src  rst_b    200

* ------------------------------------------------------------------------------
* Decisions: DECP and DECN pulses in turn, for a BITCLK of about 0.5 ns
* ------------------------------------------------------------------------------

* The pulses come a fixed time apart, longer than the loop's cycle, and are
* not held by CLKC as the comparator would hold them. A 0.35 ns top gives
* BITCLK pulses of 0.52 to 0.60 ns at half supply over tt, slow and fast.
* Each must still give one whole settling delay and one CLKC fall and rise.
VDECP   decp_src  0  pulse(0 {vdd} {30n}        0.1n 0.1n {width} {2*period})
VDECN   decn_src  0  pulse(0 {vdd} {30n+period} 0.1n 0.1n {width} {2*period})
RDECP   decp_src  decp  200
RDECN   decn_src  decn  200

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

XLOOP   decp decn conv_en clkc bitclk vdd_loop 0  ready_loop

* comparator on CLKC, its outputs left open
XCOMP   vcm_ref vcm_ref clkc xp xn comp_p comp_n vdd_load 0  comparator

* the logic's cycle flags on BITCLK
XMADE1  made1   bitclk  vdd_load  rst_b  vdd_load 0  sg13g2_dfrbpq_1
XMADE2  made2   bitclk  made1     rst_b  vdd_load 0  sg13g2_dfrbpq_1
XMADE3  made3   bitclk  made2     rst_b  vdd_load 0  sg13g2_dfrbpq_1
XMADE4  made4   bitclk  made3     rst_b  vdd_load 0  sg13g2_dfrbpq_1
XMADE5  made5   bitclk  made4     rst_b  vdd_load 0  sg13g2_dfrbpq_1
XMADE6  made6   bitclk  made5     rst_b  vdd_load 0  sg13g2_dfrbpq_1
XMADE7  made7   bitclk  made6     rst_b  vdd_load 0  sg13g2_dfrbpq_1
XMADE8  made8   bitclk  made7     rst_b  vdd_load 0  sg13g2_dfrbpq_1
XMADE9  made9   bitclk  made8     rst_b  vdd_load 0  sg13g2_dfrbpq_1
XMADE10 made10  bitclk  made9     rst_b  vdd_load 0  sg13g2_dfrbpq_1
XMADE11 made11  bitclk  made10    rst_b  vdd_load 0  sg13g2_dfrbpq_1
XMADE12 made12  bitclk  made11    rst_b  vdd_load 0  sg13g2_dfrbpq_1

* top-level wire estimates and routing inside the logic
CDECP   decp    0  15f
CBITCLK bitclk  0  15f
CCLKC   clkc    0  3f

.options method=gear reltol=1e-4

.control
set num_threads=1

tran 0.1n 270n
let supply = v(vdd_loop)[0]
let half   = 0.5*supply

* ------------------------------------------------------------------------------
* Whole delay of each cycle, BITCLK to the next CLKC
* ------------------------------------------------------------------------------

meas tran t_enable when v(conv_en)=$&half rise=1
meas tran t_first  when v(clkc)=$&half rise=1
let first_wait_ns = (t_first - t_enable)*1e9

set delay_min = 1e3
set delay_max = 0
set stop_min  = 1e3
set width_max = 0
let k = 1
while k le 6
  meas tran t_bit   when v(bitclk)=$&half rise=$&k
  meas tran t_low   when v(bitclk)=$&half fall=$&k
  meas tran t_fall  when v(clkc)=$&half fall=1 td=$&t_bit
  meas tran t_rise  when v(clkc)=$&half rise=1 td=$&t_bit
  let delay_ns = (t_rise - t_bit)*1e9
  let stop_ns  = (t_fall - t_bit)*1e9
  let width_ns = (t_low - t_bit)*1e9
  if delay_ns lt $delay_min
    set delay_min = "$&delay_ns"
  end
  if delay_ns gt $delay_max
    set delay_max = "$&delay_ns"
  end
  if stop_ns lt $stop_min
    set stop_min = "$&stop_ns"
  end
  if width_ns gt $width_max
    set width_max = "$&width_ns"
  end
  echo cycle $&k bitclk $&width_ns clkc_fall $&stop_ns clkc_rise $&delay_ns
  let k = k + 1
end

* ------------------------------------------------------------------------------
* CLKC edges against decisions
* ------------------------------------------------------------------------------

* Counted on the sampled waveform: an edge is a point on the other side of
* half from the one before. The first rise follows CONV_EN.
let above      = v(clkc) gt half
let points     = length(above)
let now        = above[1,points-1]
let before     = above[0,points-2]
let rise_flags = now*(1 - before)
let fall_flags = before*(1 - now)
let clkc_rises = mean(rise_flags)*length(rise_flags)
let clkc_falls = mean(fall_flags)*length(fall_flags)
let rises_per_cycle  = (clkc_rises - 1)/6
let falls_per_cycle  = clkc_falls/6
let clkc_edge_errors = abs(clkc_rises - 7) + abs(clkc_falls - 6)

* ------------------------------------------------------------------------------
* Slowest edge in the delay chain, 10 % to 90 %
* ------------------------------------------------------------------------------

let low  = 0.1*supply
let high = 0.9*supply
set edge_max = 0
foreach node delay1 delay2 delay3 delay4 delay5 delay6 settled
  meas tran e_rise trig v(xloop.$node) val=$&low rise=2 targ v(xloop.$node) val=$&high rise=2
  meas tran e_fall trig v(xloop.$node) val=$&high fall=2 targ v(xloop.$node) val=$&low fall=2
  let e_ns = max(e_rise, e_fall)*1e9
  if e_ns gt $edge_max
    set edge_max = "$&e_ns"
  end
end

let delay_ns      = $delay_min
let delay_max_ns  = $delay_max
let stop_ns       = $stop_min
let bitclk_ns     = $width_max
let edge_ns       = $edge_max
print first_wait_ns delay_ns delay_max_ns stop_ns bitclk_ns
print clkc_rises clkc_falls rises_per_cycle falls_per_cycle clkc_edge_errors edge_ns
.endc

.end
