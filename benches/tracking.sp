* tracking.sp - bootstrapped switches on the CDAC, 50 kHz sine

* hand runs only: the sign-off tool supplies models, cells and temperature
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/sar_bootstrap.spice
.include ../build/xschem/cdac_array.spice
.include ../build/xschem/cdac_switch.spice
.include ../build/xschem/cdac_reset.spice
.param vdd=1.2 vrefp=1.0 vrefn=0 vcm=0.5

* supplies: ramp from empty boot capacitors
vdd     vdd   0  pwl(0 0 200n {vdd})
vddb    vddb  0  pwl(0 0 200n {vdd})
vddo    vddo  0  pwl(0 0 200n {vdd})
vrefp   refp  0  {vrefp}
vrefn   refn  0  {vrefn}
vcm     cms   0  {vcm}
rrefp   refp  vrefp  20
rrefn   refn  vrefn  20
rcm     cms   vcm    20

* inputs: 2.0 Vpp differential at 50 kHz, overrange side at 1.32 V
vsrcp   srcp  0  sin({vcm} 0.5 50k 0 0 10)
vsrcn   srcn  0  sin({vcm} -0.5 50k 0 0 10)
vsrco   srco  0  1.32
rinp    srcp  inp  500
rinn    srcn  inn  500
rino    srco  ino  500

* clock: 1 us track, 1.5 us hold; reset opens 5 ns after sampling
vclk    clks  0  pulse(0 {vdd} 500n 200p 200p 0.9998u 2.5u)
vrst    rsts  0  pulse(0 {vdd} 505n 200p 200p 0.9998u 2.5u)
rclk    clks  clk  200
rrst    rsts  rst  200

* switches, array and comparator input
xbp  inp  topp  clk  vddb  0  sar_bootstrap
xbn  inn  topn  clk  vddb  0  sar_bootstrap
xbo  ino  topo  clk  vddo  0  sar_bootstrap
xarray  topp topn lsbp lsbn bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 vcm 0  cdac_array
xswp1   0 0 bp1  vrefp vcm vrefn vdd 0  cdac_switch
xswp2   0 0 bp2  vrefp vcm vrefn vdd 0  cdac_switch
xswp3   0 0 bp3  vrefp vcm vrefn vdd 0  cdac_switch
xswp4   0 0 bp4  vrefp vcm vrefn vdd 0  cdac_switch
xswp5   0 0 bp5  vrefp vcm vrefn vdd 0  cdac_switch
xswp6   0 0 bp6  vrefp vcm vrefn vdd 0  cdac_switch
xswp7   0 0 bp7  vrefp vcm vrefn vdd 0  cdac_switch
xswp8   0 0 bp8  vrefp vcm vrefn vdd 0  cdac_switch
xswp9   0 0 bp9  vrefp vcm vrefn vdd 0  cdac_switch
xswp10  0 0 bp10 vrefp vcm vrefn vdd 0  cdac_switch
xswp11  0 0 bp11 vrefp vcm vrefn vdd 0  cdac_switch
xswn1   0 0 bn1  vrefp vcm vrefn vdd 0  cdac_switch
xswn2   0 0 bn2  vrefp vcm vrefn vdd 0  cdac_switch
xswn3   0 0 bn3  vrefp vcm vrefn vdd 0  cdac_switch
xswn4   0 0 bn4  vrefp vcm vrefn vdd 0  cdac_switch
xswn5   0 0 bn5  vrefp vcm vrefn vdd 0  cdac_switch
xswn6   0 0 bn6  vrefp vcm vrefn vdd 0  cdac_switch
xswn7   0 0 bn7  vrefp vcm vrefn vdd 0  cdac_switch
xswn8   0 0 bn8  vrefp vcm vrefn vdd 0  cdac_switch
xswn9   0 0 bn9  vrefp vcm vrefn vdd 0  cdac_switch
xswn10  0 0 bn10 vrefp vcm vrefn vdd 0  cdac_switch
xswn11  0 0 bn11 vrefp vcm vrefn vdd 0  cdac_switch
xreset  rst lsbp lsbn vcm vdd 0  cdac_reset
ccompp  topp  0  10f
ccompn  topn  0  10f
cover   topo  0  660f

.tran 5n 24.2u

.control
save v(clk) v(srcp) v(srcn) v(topp) v(topn) v(vdd) v(inp) v(inn) v(ino) v(topo) i(vddb) v(vddb) v(vddo)
save v(xbp.middle) v(xbp.gate) v(xbp.clock_bar) v(xbp.boot_top) v(xbp.boot_bottom) v(xbp.pass_gate) v(xbp.cascode)
save v(xbn.middle) v(xbn.gate) v(xbn.clock_bar) v(xbn.boot_top) v(xbn.boot_bottom) v(xbn.pass_gate) v(xbn.cascode)
save v(xbo.middle) v(xbo.gate) v(xbo.clock_bar) v(xbo.boot_top) v(xbo.boot_bottom) v(xbo.pass_gate) v(xbo.cascode)
run

* sampled values at each falling CLK
let half   = vecmax(v(vdd)) / 2
let vind   = v(srcp) - v(srcn)
let vtopd  = v(topp) - v(topn)
let nsamp  = 10
let vin_s  = vector(10)
let vtop_s = vector(10)
let k      = 0
while k < nsamp
  let edge = k + 1
  meas tran tfall when v(clk)=$&half fall=$&edge
  let thold = tfall + 100e-9
  meas tran vin_k find vind at=$&tfall
  meas tran vtop_k find vtopd at=$&thold
  let vin_s[k]  = vin_k
  let vtop_s[k] = vtop_k
  let k = k + 1
end

* best-fit gain and offset
let mean_in  = mean(vin_s)
let mean_top = mean(vtop_s)
let dev_in   = vin_s - mean_in
let dev_top  = vtop_s - mean_top
let tracking_gain     = mean(dev_in * dev_top) / mean(dev_in * dev_in)
let tracking_offset_mv = (mean_top - tracking_gain * mean_in) * 1000
let residue  = dev_top - tracking_gain * dev_in
let sampled_error_lsb = vecmax(abs(residue)) / 1.953e-3
print sampled_error_lsb tracking_gain tracking_offset_mv

* bootstrap energy over the last sample, both sides
meas tran charge_boot integ i(vddb) from=21.5e-6 to=24e-6
let boot_energy_pj = -charge_boot * 2 * half * 1e12
let boot_power_uw  = boot_energy_pj * 1e-12 * 1e5 * 1e6
print boot_energy_pj boot_power_uw

* largest terminal-pair voltage of every device, stress limit 1.1 vdd
let stress_limit = 2.2 * half
print stress_limit
let boot_vgs_max = 0
let over_vgs_max = 0
let boot_vgd_max = 0
let over_vgd_max = 0
let boot_vds_max = 0
let over_vds_max = 0
let m1_vgs = vecmax(abs(v(xbp.gate)-v(inp)))
let m1_vgs = (m1_vgs + vecmax(abs(v(xbn.gate)-v(inn))) + abs(m1_vgs - vecmax(abs(v(xbn.gate)-v(inn))))) / 2
let boot_vgs_max = (boot_vgs_max + m1_vgs + abs(boot_vgs_max - m1_vgs)) / 2
let over_vgs_max = (over_vgs_max + vecmax(abs(v(xbo.gate)-v(ino))) + abs(over_vgs_max - vecmax(abs(v(xbo.gate)-v(ino))))) / 2
let m1_vgd = vecmax(abs(v(xbp.gate)-v(xbp.middle)))
let m1_vgd = (m1_vgd + vecmax(abs(v(xbn.gate)-v(xbn.middle))) + abs(m1_vgd - vecmax(abs(v(xbn.gate)-v(xbn.middle))))) / 2
let boot_vgd_max = (boot_vgd_max + m1_vgd + abs(boot_vgd_max - m1_vgd)) / 2
let over_vgd_max = (over_vgd_max + vecmax(abs(v(xbo.gate)-v(xbo.middle))) + abs(over_vgd_max - vecmax(abs(v(xbo.gate)-v(xbo.middle))))) / 2
let m1_vds = vecmax(abs(v(xbp.middle)-v(inp)))
let m1_vds = (m1_vds + vecmax(abs(v(xbn.middle)-v(inn))) + abs(m1_vds - vecmax(abs(v(xbn.middle)-v(inn))))) / 2
let boot_vds_max = (boot_vds_max + m1_vds + abs(boot_vds_max - m1_vds)) / 2
let over_vds_max = (over_vds_max + vecmax(abs(v(xbo.middle)-v(ino))) + abs(over_vds_max - vecmax(abs(v(xbo.middle)-v(ino))))) / 2
let boot_m1_vmax = (m1_vgs + m1_vgd + abs(m1_vgs - m1_vgd)) / 2
let boot_m1_vmax = (boot_m1_vmax + m1_vds + abs(boot_m1_vmax - m1_vds)) / 2
let m2_vgs = vecmax(abs(v(xbp.gate)-v(xbp.middle)))
let m2_vgs = (m2_vgs + vecmax(abs(v(xbn.gate)-v(xbn.middle))) + abs(m2_vgs - vecmax(abs(v(xbn.gate)-v(xbn.middle))))) / 2
let boot_vgs_max = (boot_vgs_max + m2_vgs + abs(boot_vgs_max - m2_vgs)) / 2
let over_vgs_max = (over_vgs_max + vecmax(abs(v(xbo.gate)-v(xbo.middle))) + abs(over_vgs_max - vecmax(abs(v(xbo.gate)-v(xbo.middle))))) / 2
let m2_vgd = vecmax(abs(v(xbp.gate)-v(topp)))
let m2_vgd = (m2_vgd + vecmax(abs(v(xbn.gate)-v(topn))) + abs(m2_vgd - vecmax(abs(v(xbn.gate)-v(topn))))) / 2
let boot_vgd_max = (boot_vgd_max + m2_vgd + abs(boot_vgd_max - m2_vgd)) / 2
let over_vgd_max = (over_vgd_max + vecmax(abs(v(xbo.gate)-v(topo))) + abs(over_vgd_max - vecmax(abs(v(xbo.gate)-v(topo))))) / 2
let m2_vds = vecmax(abs(v(topp)-v(xbp.middle)))
let m2_vds = (m2_vds + vecmax(abs(v(topn)-v(xbn.middle))) + abs(m2_vds - vecmax(abs(v(topn)-v(xbn.middle))))) / 2
let boot_vds_max = (boot_vds_max + m2_vds + abs(boot_vds_max - m2_vds)) / 2
let over_vds_max = (over_vds_max + vecmax(abs(v(topo)-v(xbo.middle))) + abs(over_vds_max - vecmax(abs(v(topo)-v(xbo.middle))))) / 2
let boot_m2_vmax = (m2_vgs + m2_vgd + abs(m2_vgs - m2_vgd)) / 2
let boot_m2_vmax = (boot_m2_vmax + m2_vds + abs(boot_m2_vmax - m2_vds)) / 2
let m3_vgs = vecmax(abs(v(xbp.gate)-v(vddb)))
let m3_vgs = (m3_vgs + vecmax(abs(v(xbn.gate)-v(vddb))) + abs(m3_vgs - vecmax(abs(v(xbn.gate)-v(vddb))))) / 2
let boot_vgs_max = (boot_vgs_max + m3_vgs + abs(boot_vgs_max - m3_vgs)) / 2
let over_vgs_max = (over_vgs_max + vecmax(abs(v(xbo.gate)-v(vddo))) + abs(over_vgs_max - vecmax(abs(v(xbo.gate)-v(vddo))))) / 2
let m3_vgd = vecmax(abs(v(xbp.gate)-v(xbp.middle)))
let m3_vgd = (m3_vgd + vecmax(abs(v(xbn.gate)-v(xbn.middle))) + abs(m3_vgd - vecmax(abs(v(xbn.gate)-v(xbn.middle))))) / 2
let boot_vgd_max = (boot_vgd_max + m3_vgd + abs(boot_vgd_max - m3_vgd)) / 2
let over_vgd_max = (over_vgd_max + vecmax(abs(v(xbo.gate)-v(xbo.middle))) + abs(over_vgd_max - vecmax(abs(v(xbo.gate)-v(xbo.middle))))) / 2
let m3_vds = vecmax(abs(v(xbp.middle)-v(vddb)))
let m3_vds = (m3_vds + vecmax(abs(v(xbn.middle)-v(vddb))) + abs(m3_vds - vecmax(abs(v(xbn.middle)-v(vddb))))) / 2
let boot_vds_max = (boot_vds_max + m3_vds + abs(boot_vds_max - m3_vds)) / 2
let over_vds_max = (over_vds_max + vecmax(abs(v(xbo.middle)-v(vddo))) + abs(over_vds_max - vecmax(abs(v(xbo.middle)-v(vddo))))) / 2
let boot_m3_vmax = (m3_vgs + m3_vgd + abs(m3_vgs - m3_vgd)) / 2
let boot_m3_vmax = (boot_m3_vmax + m3_vds + abs(boot_m3_vmax - m3_vds)) / 2
let m4_vgs = vecmax(abs(v(clk)-v(vddb)))
let m4_vgs = (m4_vgs + vecmax(abs(v(clk)-v(vddb))) + abs(m4_vgs - vecmax(abs(v(clk)-v(vddb))))) / 2
let boot_vgs_max = (boot_vgs_max + m4_vgs + abs(boot_vgs_max - m4_vgs)) / 2
let over_vgs_max = (over_vgs_max + vecmax(abs(v(clk)-v(vddo))) + abs(over_vgs_max - vecmax(abs(v(clk)-v(vddo))))) / 2
let m4_vgd = vecmax(abs(v(clk)-v(xbp.clock_bar)))
let m4_vgd = (m4_vgd + vecmax(abs(v(clk)-v(xbn.clock_bar))) + abs(m4_vgd - vecmax(abs(v(clk)-v(xbn.clock_bar))))) / 2
let boot_vgd_max = (boot_vgd_max + m4_vgd + abs(boot_vgd_max - m4_vgd)) / 2
let over_vgd_max = (over_vgd_max + vecmax(abs(v(clk)-v(xbo.clock_bar))) + abs(over_vgd_max - vecmax(abs(v(clk)-v(xbo.clock_bar))))) / 2
let m4_vds = vecmax(abs(v(xbp.clock_bar)-v(vddb)))
let m4_vds = (m4_vds + vecmax(abs(v(xbn.clock_bar)-v(vddb))) + abs(m4_vds - vecmax(abs(v(xbn.clock_bar)-v(vddb))))) / 2
let boot_vds_max = (boot_vds_max + m4_vds + abs(boot_vds_max - m4_vds)) / 2
let over_vds_max = (over_vds_max + vecmax(abs(v(xbo.clock_bar)-v(vddo))) + abs(over_vds_max - vecmax(abs(v(xbo.clock_bar)-v(vddo))))) / 2
let boot_m4_vmax = (m4_vgs + m4_vgd + abs(m4_vgs - m4_vgd)) / 2
let boot_m4_vmax = (boot_m4_vmax + m4_vds + abs(boot_m4_vmax - m4_vds)) / 2
let m5_vgs = vecmax(abs(v(clk)-0))
let m5_vgs = (m5_vgs + vecmax(abs(v(clk)-0)) + abs(m5_vgs - vecmax(abs(v(clk)-0)))) / 2
let boot_vgs_max = (boot_vgs_max + m5_vgs + abs(boot_vgs_max - m5_vgs)) / 2
let over_vgs_max = (over_vgs_max + vecmax(abs(v(clk)-0)) + abs(over_vgs_max - vecmax(abs(v(clk)-0)))) / 2
let m5_vgd = vecmax(abs(v(clk)-v(xbp.clock_bar)))
let m5_vgd = (m5_vgd + vecmax(abs(v(clk)-v(xbn.clock_bar))) + abs(m5_vgd - vecmax(abs(v(clk)-v(xbn.clock_bar))))) / 2
let boot_vgd_max = (boot_vgd_max + m5_vgd + abs(boot_vgd_max - m5_vgd)) / 2
let over_vgd_max = (over_vgd_max + vecmax(abs(v(clk)-v(xbo.clock_bar))) + abs(over_vgd_max - vecmax(abs(v(clk)-v(xbo.clock_bar))))) / 2
let m5_vds = vecmax(abs(v(xbp.clock_bar)-0))
let m5_vds = (m5_vds + vecmax(abs(v(xbn.clock_bar)-0)) + abs(m5_vds - vecmax(abs(v(xbn.clock_bar)-0)))) / 2
let boot_vds_max = (boot_vds_max + m5_vds + abs(boot_vds_max - m5_vds)) / 2
let over_vds_max = (over_vds_max + vecmax(abs(v(xbo.clock_bar)-0)) + abs(over_vds_max - vecmax(abs(v(xbo.clock_bar)-0)))) / 2
let boot_m5_vmax = (m5_vgs + m5_vgd + abs(m5_vgs - m5_vgd)) / 2
let boot_m5_vmax = (boot_m5_vmax + m5_vds + abs(boot_m5_vmax - m5_vds)) / 2
let m6_vgs = vecmax(abs(v(xbp.gate)-v(vddb)))
let m6_vgs = (m6_vgs + vecmax(abs(v(xbn.gate)-v(vddb))) + abs(m6_vgs - vecmax(abs(v(xbn.gate)-v(vddb))))) / 2
let boot_vgs_max = (boot_vgs_max + m6_vgs + abs(boot_vgs_max - m6_vgs)) / 2
let over_vgs_max = (over_vgs_max + vecmax(abs(v(xbo.gate)-v(vddo))) + abs(over_vgs_max - vecmax(abs(v(xbo.gate)-v(vddo))))) / 2
let m6_vgd = vecmax(abs(v(xbp.gate)-v(xbp.boot_top)))
let m6_vgd = (m6_vgd + vecmax(abs(v(xbn.gate)-v(xbn.boot_top))) + abs(m6_vgd - vecmax(abs(v(xbn.gate)-v(xbn.boot_top))))) / 2
let boot_vgd_max = (boot_vgd_max + m6_vgd + abs(boot_vgd_max - m6_vgd)) / 2
let over_vgd_max = (over_vgd_max + vecmax(abs(v(xbo.gate)-v(xbo.boot_top))) + abs(over_vgd_max - vecmax(abs(v(xbo.gate)-v(xbo.boot_top))))) / 2
let m6_vds = vecmax(abs(v(xbp.boot_top)-v(vddb)))
let m6_vds = (m6_vds + vecmax(abs(v(xbn.boot_top)-v(vddb))) + abs(m6_vds - vecmax(abs(v(xbn.boot_top)-v(vddb))))) / 2
let boot_vds_max = (boot_vds_max + m6_vds + abs(boot_vds_max - m6_vds)) / 2
let over_vds_max = (over_vds_max + vecmax(abs(v(xbo.boot_top)-v(vddo))) + abs(over_vds_max - vecmax(abs(v(xbo.boot_top)-v(vddo))))) / 2
let boot_m6_vmax = (m6_vgs + m6_vgd + abs(m6_vgs - m6_vgd)) / 2
let boot_m6_vmax = (boot_m6_vmax + m6_vds + abs(boot_m6_vmax - m6_vds)) / 2
let m7_vgs = vecmax(abs(v(xbp.clock_bar)-0))
let m7_vgs = (m7_vgs + vecmax(abs(v(xbn.clock_bar)-0)) + abs(m7_vgs - vecmax(abs(v(xbn.clock_bar)-0)))) / 2
let boot_vgs_max = (boot_vgs_max + m7_vgs + abs(boot_vgs_max - m7_vgs)) / 2
let over_vgs_max = (over_vgs_max + vecmax(abs(v(xbo.clock_bar)-0)) + abs(over_vgs_max - vecmax(abs(v(xbo.clock_bar)-0)))) / 2
let m7_vgd = vecmax(abs(v(xbp.clock_bar)-v(xbp.boot_bottom)))
let m7_vgd = (m7_vgd + vecmax(abs(v(xbn.clock_bar)-v(xbn.boot_bottom))) + abs(m7_vgd - vecmax(abs(v(xbn.clock_bar)-v(xbn.boot_bottom))))) / 2
let boot_vgd_max = (boot_vgd_max + m7_vgd + abs(boot_vgd_max - m7_vgd)) / 2
let over_vgd_max = (over_vgd_max + vecmax(abs(v(xbo.clock_bar)-v(xbo.boot_bottom))) + abs(over_vgd_max - vecmax(abs(v(xbo.clock_bar)-v(xbo.boot_bottom))))) / 2
let m7_vds = vecmax(abs(v(xbp.boot_bottom)-0))
let m7_vds = (m7_vds + vecmax(abs(v(xbn.boot_bottom)-0)) + abs(m7_vds - vecmax(abs(v(xbn.boot_bottom)-0)))) / 2
let boot_vds_max = (boot_vds_max + m7_vds + abs(boot_vds_max - m7_vds)) / 2
let over_vds_max = (over_vds_max + vecmax(abs(v(xbo.boot_bottom)-0)) + abs(over_vds_max - vecmax(abs(v(xbo.boot_bottom)-0)))) / 2
let boot_m7_vmax = (m7_vgs + m7_vgd + abs(m7_vgs - m7_vgd)) / 2
let boot_m7_vmax = (boot_m7_vmax + m7_vds + abs(boot_m7_vmax - m7_vds)) / 2
let m8_vgs = vecmax(abs(v(xbp.pass_gate)-v(xbp.boot_top)))
let m8_vgs = (m8_vgs + vecmax(abs(v(xbn.pass_gate)-v(xbn.boot_top))) + abs(m8_vgs - vecmax(abs(v(xbn.pass_gate)-v(xbn.boot_top))))) / 2
let boot_vgs_max = (boot_vgs_max + m8_vgs + abs(boot_vgs_max - m8_vgs)) / 2
let over_vgs_max = (over_vgs_max + vecmax(abs(v(xbo.pass_gate)-v(xbo.boot_top))) + abs(over_vgs_max - vecmax(abs(v(xbo.pass_gate)-v(xbo.boot_top))))) / 2
let m8_vgd = vecmax(abs(v(xbp.pass_gate)-v(xbp.gate)))
let m8_vgd = (m8_vgd + vecmax(abs(v(xbn.pass_gate)-v(xbn.gate))) + abs(m8_vgd - vecmax(abs(v(xbn.pass_gate)-v(xbn.gate))))) / 2
let boot_vgd_max = (boot_vgd_max + m8_vgd + abs(boot_vgd_max - m8_vgd)) / 2
let over_vgd_max = (over_vgd_max + vecmax(abs(v(xbo.pass_gate)-v(xbo.gate))) + abs(over_vgd_max - vecmax(abs(v(xbo.pass_gate)-v(xbo.gate))))) / 2
let m8_vds = vecmax(abs(v(xbp.gate)-v(xbp.boot_top)))
let m8_vds = (m8_vds + vecmax(abs(v(xbn.gate)-v(xbn.boot_top))) + abs(m8_vds - vecmax(abs(v(xbn.gate)-v(xbn.boot_top))))) / 2
let boot_vds_max = (boot_vds_max + m8_vds + abs(boot_vds_max - m8_vds)) / 2
let over_vds_max = (over_vds_max + vecmax(abs(v(xbo.gate)-v(xbo.boot_top))) + abs(over_vds_max - vecmax(abs(v(xbo.gate)-v(xbo.boot_top))))) / 2
let boot_m8_vmax = (m8_vgs + m8_vgd + abs(m8_vgs - m8_vgd)) / 2
let boot_m8_vmax = (boot_m8_vmax + m8_vds + abs(boot_m8_vmax - m8_vds)) / 2
let m9_vgs = vecmax(abs(v(xbp.gate)-v(inp)))
let m9_vgs = (m9_vgs + vecmax(abs(v(xbn.gate)-v(inn))) + abs(m9_vgs - vecmax(abs(v(xbn.gate)-v(inn))))) / 2
let boot_vgs_max = (boot_vgs_max + m9_vgs + abs(boot_vgs_max - m9_vgs)) / 2
let over_vgs_max = (over_vgs_max + vecmax(abs(v(xbo.gate)-v(ino))) + abs(over_vgs_max - vecmax(abs(v(xbo.gate)-v(ino))))) / 2
let m9_vgd = vecmax(abs(v(xbp.gate)-v(xbp.boot_bottom)))
let m9_vgd = (m9_vgd + vecmax(abs(v(xbn.gate)-v(xbn.boot_bottom))) + abs(m9_vgd - vecmax(abs(v(xbn.gate)-v(xbn.boot_bottom))))) / 2
let boot_vgd_max = (boot_vgd_max + m9_vgd + abs(boot_vgd_max - m9_vgd)) / 2
let over_vgd_max = (over_vgd_max + vecmax(abs(v(xbo.gate)-v(xbo.boot_bottom))) + abs(over_vgd_max - vecmax(abs(v(xbo.gate)-v(xbo.boot_bottom))))) / 2
let m9_vds = vecmax(abs(v(xbp.boot_bottom)-v(inp)))
let m9_vds = (m9_vds + vecmax(abs(v(xbn.boot_bottom)-v(inn))) + abs(m9_vds - vecmax(abs(v(xbn.boot_bottom)-v(inn))))) / 2
let boot_vds_max = (boot_vds_max + m9_vds + abs(boot_vds_max - m9_vds)) / 2
let over_vds_max = (over_vds_max + vecmax(abs(v(xbo.boot_bottom)-v(ino))) + abs(over_vds_max - vecmax(abs(v(xbo.boot_bottom)-v(ino))))) / 2
let boot_m9_vmax = (m9_vgs + m9_vgd + abs(m9_vgs - m9_vgd)) / 2
let boot_m9_vmax = (boot_m9_vmax + m9_vds + abs(boot_m9_vmax - m9_vds)) / 2
let m10_vgs = vecmax(abs(v(clk)-v(xbp.boot_bottom)))
let m10_vgs = (m10_vgs + vecmax(abs(v(clk)-v(xbn.boot_bottom))) + abs(m10_vgs - vecmax(abs(v(clk)-v(xbn.boot_bottom))))) / 2
let boot_vgs_max = (boot_vgs_max + m10_vgs + abs(boot_vgs_max - m10_vgs)) / 2
let over_vgs_max = (over_vgs_max + vecmax(abs(v(clk)-v(xbo.boot_bottom))) + abs(over_vgs_max - vecmax(abs(v(clk)-v(xbo.boot_bottom))))) / 2
let m10_vgd = vecmax(abs(v(clk)-v(xbp.pass_gate)))
let m10_vgd = (m10_vgd + vecmax(abs(v(clk)-v(xbn.pass_gate))) + abs(m10_vgd - vecmax(abs(v(clk)-v(xbn.pass_gate))))) / 2
let boot_vgd_max = (boot_vgd_max + m10_vgd + abs(boot_vgd_max - m10_vgd)) / 2
let over_vgd_max = (over_vgd_max + vecmax(abs(v(clk)-v(xbo.pass_gate))) + abs(over_vgd_max - vecmax(abs(v(clk)-v(xbo.pass_gate))))) / 2
let m10_vds = vecmax(abs(v(xbp.pass_gate)-v(xbp.boot_bottom)))
let m10_vds = (m10_vds + vecmax(abs(v(xbn.pass_gate)-v(xbn.boot_bottom))) + abs(m10_vds - vecmax(abs(v(xbn.pass_gate)-v(xbn.boot_bottom))))) / 2
let boot_vds_max = (boot_vds_max + m10_vds + abs(boot_vds_max - m10_vds)) / 2
let over_vds_max = (over_vds_max + vecmax(abs(v(xbo.pass_gate)-v(xbo.boot_bottom))) + abs(over_vds_max - vecmax(abs(v(xbo.pass_gate)-v(xbo.boot_bottom))))) / 2
let boot_m10_vmax = (m10_vgs + m10_vgd + abs(m10_vgs - m10_vgd)) / 2
let boot_m10_vmax = (boot_m10_vmax + m10_vds + abs(boot_m10_vmax - m10_vds)) / 2
let m11_vgs = vecmax(abs(v(xbp.gate)-v(xbp.boot_bottom)))
let m11_vgs = (m11_vgs + vecmax(abs(v(xbn.gate)-v(xbn.boot_bottom))) + abs(m11_vgs - vecmax(abs(v(xbn.gate)-v(xbn.boot_bottom))))) / 2
let boot_vgs_max = (boot_vgs_max + m11_vgs + abs(boot_vgs_max - m11_vgs)) / 2
let over_vgs_max = (over_vgs_max + vecmax(abs(v(xbo.gate)-v(xbo.boot_bottom))) + abs(over_vgs_max - vecmax(abs(v(xbo.gate)-v(xbo.boot_bottom))))) / 2
let m11_vgd = vecmax(abs(v(xbp.gate)-v(xbp.pass_gate)))
let m11_vgd = (m11_vgd + vecmax(abs(v(xbn.gate)-v(xbn.pass_gate))) + abs(m11_vgd - vecmax(abs(v(xbn.gate)-v(xbn.pass_gate))))) / 2
let boot_vgd_max = (boot_vgd_max + m11_vgd + abs(boot_vgd_max - m11_vgd)) / 2
let over_vgd_max = (over_vgd_max + vecmax(abs(v(xbo.gate)-v(xbo.pass_gate))) + abs(over_vgd_max - vecmax(abs(v(xbo.gate)-v(xbo.pass_gate))))) / 2
let m11_vds = vecmax(abs(v(xbp.pass_gate)-v(xbp.boot_bottom)))
let m11_vds = (m11_vds + vecmax(abs(v(xbn.pass_gate)-v(xbn.boot_bottom))) + abs(m11_vds - vecmax(abs(v(xbn.pass_gate)-v(xbn.boot_bottom))))) / 2
let boot_vds_max = (boot_vds_max + m11_vds + abs(boot_vds_max - m11_vds)) / 2
let over_vds_max = (over_vds_max + vecmax(abs(v(xbo.pass_gate)-v(xbo.boot_bottom))) + abs(over_vds_max - vecmax(abs(v(xbo.pass_gate)-v(xbo.boot_bottom))))) / 2
let boot_m11_vmax = (m11_vgs + m11_vgd + abs(m11_vgs - m11_vgd)) / 2
let boot_m11_vmax = (boot_m11_vmax + m11_vds + abs(boot_m11_vmax - m11_vds)) / 2
let m12_vgs = vecmax(abs(v(clk)-v(vddb)))
let m12_vgs = (m12_vgs + vecmax(abs(v(clk)-v(vddb))) + abs(m12_vgs - vecmax(abs(v(clk)-v(vddb))))) / 2
let boot_vgs_max = (boot_vgs_max + m12_vgs + abs(boot_vgs_max - m12_vgs)) / 2
let over_vgs_max = (over_vgs_max + vecmax(abs(v(clk)-v(vddo))) + abs(over_vgs_max - vecmax(abs(v(clk)-v(vddo))))) / 2
let m12_vgd = vecmax(abs(v(clk)-v(xbp.pass_gate)))
let m12_vgd = (m12_vgd + vecmax(abs(v(clk)-v(xbn.pass_gate))) + abs(m12_vgd - vecmax(abs(v(clk)-v(xbn.pass_gate))))) / 2
let boot_vgd_max = (boot_vgd_max + m12_vgd + abs(boot_vgd_max - m12_vgd)) / 2
let over_vgd_max = (over_vgd_max + vecmax(abs(v(clk)-v(xbo.pass_gate))) + abs(over_vgd_max - vecmax(abs(v(clk)-v(xbo.pass_gate))))) / 2
let m12_vds = vecmax(abs(v(xbp.pass_gate)-v(vddb)))
let m12_vds = (m12_vds + vecmax(abs(v(xbn.pass_gate)-v(vddb))) + abs(m12_vds - vecmax(abs(v(xbn.pass_gate)-v(vddb))))) / 2
let boot_vds_max = (boot_vds_max + m12_vds + abs(boot_vds_max - m12_vds)) / 2
let over_vds_max = (over_vds_max + vecmax(abs(v(xbo.pass_gate)-v(vddo))) + abs(over_vds_max - vecmax(abs(v(xbo.pass_gate)-v(vddo))))) / 2
let boot_m12_vmax = (m12_vgs + m12_vgd + abs(m12_vgs - m12_vgd)) / 2
let boot_m12_vmax = (boot_m12_vmax + m12_vds + abs(boot_m12_vmax - m12_vds)) / 2
let m13_vgs = vecmax(abs(v(vddb)-v(xbp.cascode)))
let m13_vgs = (m13_vgs + vecmax(abs(v(vddb)-v(xbn.cascode))) + abs(m13_vgs - vecmax(abs(v(vddb)-v(xbn.cascode))))) / 2
let boot_vgs_max = (boot_vgs_max + m13_vgs + abs(boot_vgs_max - m13_vgs)) / 2
let over_vgs_max = (over_vgs_max + vecmax(abs(v(vddo)-v(xbo.cascode))) + abs(over_vgs_max - vecmax(abs(v(vddo)-v(xbo.cascode))))) / 2
let m13_vgd = vecmax(abs(v(vddb)-v(xbp.gate)))
let m13_vgd = (m13_vgd + vecmax(abs(v(vddb)-v(xbn.gate))) + abs(m13_vgd - vecmax(abs(v(vddb)-v(xbn.gate))))) / 2
let boot_vgd_max = (boot_vgd_max + m13_vgd + abs(boot_vgd_max - m13_vgd)) / 2
let over_vgd_max = (over_vgd_max + vecmax(abs(v(vddo)-v(xbo.gate))) + abs(over_vgd_max - vecmax(abs(v(vddo)-v(xbo.gate))))) / 2
let m13_vds = vecmax(abs(v(xbp.gate)-v(xbp.cascode)))
let m13_vds = (m13_vds + vecmax(abs(v(xbn.gate)-v(xbn.cascode))) + abs(m13_vds - vecmax(abs(v(xbn.gate)-v(xbn.cascode))))) / 2
let boot_vds_max = (boot_vds_max + m13_vds + abs(boot_vds_max - m13_vds)) / 2
let over_vds_max = (over_vds_max + vecmax(abs(v(xbo.gate)-v(xbo.cascode))) + abs(over_vds_max - vecmax(abs(v(xbo.gate)-v(xbo.cascode))))) / 2
let boot_m13_vmax = (m13_vgs + m13_vgd + abs(m13_vgs - m13_vgd)) / 2
let boot_m13_vmax = (boot_m13_vmax + m13_vds + abs(boot_m13_vmax - m13_vds)) / 2
let m14_vgs = vecmax(abs(v(xbp.clock_bar)-0))
let m14_vgs = (m14_vgs + vecmax(abs(v(xbn.clock_bar)-0)) + abs(m14_vgs - vecmax(abs(v(xbn.clock_bar)-0)))) / 2
let boot_vgs_max = (boot_vgs_max + m14_vgs + abs(boot_vgs_max - m14_vgs)) / 2
let over_vgs_max = (over_vgs_max + vecmax(abs(v(xbo.clock_bar)-0)) + abs(over_vgs_max - vecmax(abs(v(xbo.clock_bar)-0)))) / 2
let m14_vgd = vecmax(abs(v(xbp.clock_bar)-v(xbp.cascode)))
let m14_vgd = (m14_vgd + vecmax(abs(v(xbn.clock_bar)-v(xbn.cascode))) + abs(m14_vgd - vecmax(abs(v(xbn.clock_bar)-v(xbn.cascode))))) / 2
let boot_vgd_max = (boot_vgd_max + m14_vgd + abs(boot_vgd_max - m14_vgd)) / 2
let over_vgd_max = (over_vgd_max + vecmax(abs(v(xbo.clock_bar)-v(xbo.cascode))) + abs(over_vgd_max - vecmax(abs(v(xbo.clock_bar)-v(xbo.cascode))))) / 2
let m14_vds = vecmax(abs(v(xbp.cascode)-0))
let m14_vds = (m14_vds + vecmax(abs(v(xbn.cascode)-0)) + abs(m14_vds - vecmax(abs(v(xbn.cascode)-0)))) / 2
let boot_vds_max = (boot_vds_max + m14_vds + abs(boot_vds_max - m14_vds)) / 2
let over_vds_max = (over_vds_max + vecmax(abs(v(xbo.cascode)-0)) + abs(over_vds_max - vecmax(abs(v(xbo.cascode)-0)))) / 2
let boot_m14_vmax = (m14_vgs + m14_vgd + abs(m14_vgs - m14_vgd)) / 2
let boot_m14_vmax = (boot_m14_vmax + m14_vds + abs(boot_m14_vmax - m14_vds)) / 2
let m15_vgs = vecmax(abs(v(xbp.clock_bar)-v(vddb)))
let m15_vgs = (m15_vgs + vecmax(abs(v(xbn.clock_bar)-v(vddb))) + abs(m15_vgs - vecmax(abs(v(xbn.clock_bar)-v(vddb))))) / 2
let boot_vgs_max = (boot_vgs_max + m15_vgs + abs(boot_vgs_max - m15_vgs)) / 2
let over_vgs_max = (over_vgs_max + vecmax(abs(v(xbo.clock_bar)-v(vddo))) + abs(over_vgs_max - vecmax(abs(v(xbo.clock_bar)-v(vddo))))) / 2
let m15_vgd = vecmax(abs(v(xbp.clock_bar)-v(xbp.cascode)))
let m15_vgd = (m15_vgd + vecmax(abs(v(xbn.clock_bar)-v(xbn.cascode))) + abs(m15_vgd - vecmax(abs(v(xbn.clock_bar)-v(xbn.cascode))))) / 2
let boot_vgd_max = (boot_vgd_max + m15_vgd + abs(boot_vgd_max - m15_vgd)) / 2
let over_vgd_max = (over_vgd_max + vecmax(abs(v(xbo.clock_bar)-v(xbo.cascode))) + abs(over_vgd_max - vecmax(abs(v(xbo.clock_bar)-v(xbo.cascode))))) / 2
let m15_vds = vecmax(abs(v(xbp.cascode)-v(vddb)))
let m15_vds = (m15_vds + vecmax(abs(v(xbn.cascode)-v(vddb))) + abs(m15_vds - vecmax(abs(v(xbn.cascode)-v(vddb))))) / 2
let boot_vds_max = (boot_vds_max + m15_vds + abs(boot_vds_max - m15_vds)) / 2
let over_vds_max = (over_vds_max + vecmax(abs(v(xbo.cascode)-v(vddo))) + abs(over_vds_max - vecmax(abs(v(xbo.cascode)-v(vddo))))) / 2
let boot_m15_vmax = (m15_vgs + m15_vgd + abs(m15_vgs - m15_vgd)) / 2
let boot_m15_vmax = (boot_m15_vmax + m15_vds + abs(boot_m15_vmax - m15_vds)) / 2
print boot_vgs_max boot_vgd_max boot_vds_max
print over_vgs_max over_vgd_max over_vds_max
print boot_m1_vmax boot_m2_vmax boot_m3_vmax boot_m4_vmax boot_m5_vmax boot_m6_vmax boot_m7_vmax boot_m8_vmax boot_m9_vmax boot_m10_vmax boot_m11_vmax boot_m12_vmax boot_m13_vmax boot_m14_vmax boot_m15_vmax
.endc

.end
