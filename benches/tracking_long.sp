* tracking_long.sp - bootstrapped switches, 50 us tracking at 10 kS/s

* hand runs only: the sign-off tool supplies models, cells and temperature
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/sar_bootstrap.spice
.include ../build/xschem/cdac_array.spice
.include ../build/xschem/cdac_switch.spice
.include ../build/xschem/cdac_input_switch.spice
.include ../build/xschem/cdac_reset.spice
.param vdd=1.2 vrefp=1.0 vrefn=0 vcm=0.5

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

* every source ramps from zero with the supply, so that the operating point
* at t = 0 is all nodes at 0 V and the boot capacitors start empty
vdd     vdd   0  pwl(0 0 200n {vdd})
vrefp   refp  0  pwl(0 0 200n {vrefp})
vrefn   refn  0  {vrefn}
vcm     cms   0  pwl(0 0 200n {vcm})
rrefp   refp  vrefp  20
rrefn   refn  vrefn  20
rcm     cms   vcm    20

* ------------------------------------------------------------------------------
* Stimuli
* ------------------------------------------------------------------------------

* 2.0 Vpp differential at 3/7 of 10 kS/s (4.29 kHz), so that seven samples
* fall at seven phases evenly spread over the period; overrange side at VDD
bsrcp   srcp  0  v = min(time/200n, 1) * ({vcm} + 0.5*sin(2.69279370e4*time + 0.174532925))
bsrcn   srcn  0  v = min(time/200n, 1) * ({vcm} - 0.5*sin(2.69279370e4*time + 0.174532925))
vsrco   srco  0  pwl(0 0 200n {vdd})
rinp    srcp  inp  500
rinn    srcn  inn  500
rino    srco  ino  500

* 50 us track, 50 us hold; reset opens 5 ns after sampling
vclk    clks  0  pulse(0 {vdd} 1u 200p 200p 49.9998u 100u)
vrst    rsts  0  pulse(0 {vdd} 1.005u 200p 200p 49.9998u 100u)
rclk    clks  clk  200
rrst    rsts  rst  200

* ------------------------------------------------------------------------------
* Switches, array and comparator input
* ------------------------------------------------------------------------------

xbp  inp  topp  clk  vcm  vdd  0  sar_bootstrap
xbn  inn  topn  clk  vcm  vdd  0  sar_bootstrap
xbo  ino  topo  clk  vcm  vdd  0  sar_bootstrap
xarray  topp topn lsbp lsbn bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 vcm 0  cdac_array
xswp1   0 0 bp1  vrefp vcm vrefn vdd 0  cdac_switch
xswp2   0 0 bp2  vrefp vcm vrefn vdd 0  cdac_switch
xswp3   0 0 bp3  vrefp vcm vrefn vdd 0  cdac_switch
xswp4   0 0 bp4  vrefp vcm vrefn vdd 0  rst inp  cdac_input_switch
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
xswn4   0 0 bn4  vrefp vcm vrefn vdd 0  rst inn  cdac_input_switch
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

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* tracking_long_post.py fits the held values and reads the boot voltage from
* the nodes written here
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(vdd) v(srcp) v(srcn) v(inp) v(inn) v(topp) v(topn) v(xbp.gate) v(xbn.gate)
* cap the step at 50 ns, not the tracking deck's 5 ns: the 4.3 kHz input
* needs no finer step, and the clock edges are breakpoints of their own
tran 50n 651.2u
wrdata tracking_long.dat v(clk) v(vdd) v(srcp) v(srcn) v(inp) v(inn) v(topp) v(topn) v(xbp.gate) v(xbn.gate)
* ngspice times its analysis on the wall clock, so the CPU time is read from /proc
shell sh $ROOT/scripts/ngspice_cpu.sh ngspice_cpu.txt
.endc

.end
