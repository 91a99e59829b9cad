* tracking_switch.sp - drawn switches on the array's capacitance, 50 kHz sine

* hand runs only: the sign-off tool supplies models, cells and temperature
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/sar_bootstrap.spice
.param vdd=1.2 vrefp=1.0 vrefn=0 vcm=0.5

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* every source ramps from zero with the supply, so that the operating point
* at t = 0 is all nodes at 0 V and the boot capacitors start empty
vdd     vdd   0  pwl(0 0 200n {vdd})
vcm     cms   0  pwl(0 0 200n {vcm})
rcm     cms   vcm  20

* ------------------------------------------------------------------------------
* Stimuli
* ------------------------------------------------------------------------------

* 2.0 Vpp differential at 50 kHz
bsrcp   srcp  0  v = min(time/200n, 1) * ({vcm} + 0.5*sin(3.14159265e5*time + 0.174532925))
bsrcn   srcn  0  v = min(time/200n, 1) * ({vcm} - 0.5*sin(3.14159265e5*time + 0.174532925))
rinp    srcp  inp  500
rinn    srcn  inn  500

* 1 us track, 1.5 us hold
vclk    clks  0  pulse(0 {vdd} 500n 200p 200p 0.9998u 2.5u)
rclk    clks  clk  200

* ------------------------------------------------------------------------------
* Switches on the array's top-plate capacitance
* ------------------------------------------------------------------------------

* 20.4 um square: 640 fF a side at the typical MIM corner
xbp     inp  topp  clk  vcm  vdd  0  sar_bootstrap
xbn     inn  topn  clk  vcm  vdd  0  sar_bootstrap
xcp     topp vcm  cap_cmim w=20.4e-6 l=20.4e-6 m=1
xcn     topn vcm  cap_cmim w=20.4e-6 l=20.4e-6 m=1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(vdd) v(srcp) v(srcn) v(topp) v(topn)
tran 5n 24.2u
wrdata tracking.dat v(clk) v(vdd) v(srcp) v(srcn) v(topp) v(topn)
.endc

.end
