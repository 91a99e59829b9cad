* tracking_phases.sp - bootstrapped switches on the CDAC, 50 kHz sine at 24
* phases, with the reset and C4's release (RSTL) made by the conversion logic

* hand runs only: the sign-off tool supplies models, cells and temperature
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/sar_bootstrap.spice
.include ../build/xschem/cdac_array.spice
.include ../build/xschem/cdac_switch.spice
.include ../build/xschem/cdac_input_switch.spice
.include ../build/xschem/cdac_reset.spice
.include ../build/xschem/comparator.spice
.include ../build/logic/sar_logic_path.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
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

* 2.0 Vpp differential at 50 kHz through 500 ohm a side
bsrcp   srcp  0  v = min(time/200n, 1) * ({vcm} + 0.5*sin(3.14159265e5*time + 0.174532925))
bsrcn   srcn  0  v = min(time/200n, 1) * ({vcm} - 0.5*sin(3.14159265e5*time + 0.174532925))
rinp    srcp  inp  500
rinn    srcn  inn  500

* 13/24 of a sine period a sample (92.3 kS/s), so that 24 samples fall at 24
* phases evenly spread over the period; CLK high 9.45 us, the longest that
* leaves CLK low its shortest 800 ns and a margin at this rate
vclk    clks  0  pulse(0 {vdd} 500n 200p 200p 9.4498u 10.8333333u)
rclk    clks  clk  200

* ------------------------------------------------------------------------------
* RSTL from CLK through the conversion logic's own path and its loads; with no
* bit clock, UP and DN stay low
* ------------------------------------------------------------------------------

xlogic clk rstl vdd 0 sar_logic_path

* ------------------------------------------------------------------------------
* Switches, array and comparator, wired as in the macro, UP and DN low
* ------------------------------------------------------------------------------

xbp  inp  topp  clk  vcm  vdd  0  sar_bootstrap
xbn  inn  topn  clk  vcm  vdd  0  sar_bootstrap
xarray  topp topn lsbp lsbn bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 vcm 0  cdac_array
xreset  rstl lsbp lsbn vcm vdd 0  cdac_reset
xswp1   0    0    bp1  vrefp vcm vrefn vdd 0  cdac_switch
xswp2   0    0    bp2  vrefp vcm vrefn vdd 0  cdac_switch
xswp3   0    0    bp3  vrefp vcm vrefn vdd 0  cdac_switch
xswp4   0    0    bp4  vrefp vcm vrefn vdd 0  rstl inp  cdac_input_switch
xswp5   0    0    bp5  vrefp vcm vrefn vdd 0  cdac_switch
xswp6   0    0    bp6  vrefp vcm vrefn vdd 0  cdac_switch
xswp7   0    0    bp7  vrefp vcm vrefn vdd 0  cdac_switch
xswp8   0    0    bp8  vrefp vcm vrefn vdd 0  cdac_switch
xswp9   0    0    bp9  vrefp vcm vrefn vdd 0  cdac_switch
xswp10  0    0    bp10 vrefp vcm vrefn vdd 0  cdac_switch
xswp11  0    0    bp11 vrefp vcm vrefn vdd 0  cdac_switch
xswn1   0    0    bn1  vrefp vcm vrefn vdd 0  cdac_switch
xswn2   0    0    bn2  vrefp vcm vrefn vdd 0  cdac_switch
xswn3   0    0    bn3  vrefp vcm vrefn vdd 0  cdac_switch
xswn4   0    0    bn4  vrefp vcm vrefn vdd 0  rstl inn  cdac_input_switch
xswn5   0    0    bn5  vrefp vcm vrefn vdd 0  cdac_switch
xswn6   0    0    bn6  vrefp vcm vrefn vdd 0  cdac_switch
xswn7   0    0    bn7  vrefp vcm vrefn vdd 0  cdac_switch
xswn8   0    0    bn8  vrefp vcm vrefn vdd 0  cdac_switch
xswn9   0    0    bn9  vrefp vcm vrefn vdd 0  cdac_switch
xswn10  0    0    bn10 vrefp vcm vrefn vdd 0  cdac_switch
xswn11  0    0    bn11 vrefp vcm vrefn vdd 0  cdac_switch
* the comparator, idle, and the macro's decoupling and wire loads
xcomp   topp topn 0 xp xn decp decn vdd 0  comparator
xcdecp  vrefp 0  cap_cmim w=25.8u l=25.8u
xcdecn  vrefn 0  cap_cmim w=25.8u l=25.8u
xcdecm  vcm   0  cap_cmim w=25.8u l=25.8u
cwvrefp vrefp 0  100f
cwvrefn vrefn 0  100f
cwvcm   vcm   0  100f
cwtopp  topp  0  3f
cwtopn  topn  0  3f
cwrstl  rstl  0  5f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* tracking_phases_post.py fits the held values from the nodes written here
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(rstl) v(vdd) v(vcm) v(srcp) v(srcn) v(inp) v(inn) v(topp) v(topn) v(xbp.gate) v(xbn.gate) v(bp4) v(bn4)
* 20 ns steps follow the 50 kHz input; the clock edges are breakpoints
tran 20n 259.3u
wrdata tracking_phases.dat v(clk) v(rstl) v(vdd) v(vcm) v(srcp) v(srcn) v(inp) v(inn) v(topp) v(topn) v(xbp.gate) v(xbn.gate) v(bp4) v(bn4)
* ngspice times its analysis on the wall clock, so the CPU time is read from /proc
shell sh $ROOT/scripts/ngspice_cpu.sh ngspice_cpu.txt
.endc

.end
