* ==============================================================================
* conversion.sp - whole-macro conversion of nine held inputs
* ==============================================================================

.param vdd=1.2 vrefp=1.0 vrefn=0 vcm=0.5
.param lsb={2.0/1024}
.param vd0={0.37*lsb}
.param vd1={0.93+0.37*lsb}  vd2={-0.93+0.37*lsb}
.param vd3={0.66+0.37*lsb}  vd4={-0.66+0.37*lsb}
.param vd5={0.40+0.37*lsb}  vd6={-0.40+0.37*lsb}
.param vd7={0.13+0.37*lsb}  vd8={-0.13+0.37*lsb}
.param test_en=0 tcap3=0 tcap2=0 tcap1=0 tcap0=0

.include ../spice/ortolan_sar.spice
.include ../build/xschem/sar_bootstrap.spice
.include ../build/xschem/cdac_array.spice
.include ../build/xschem/cdac_switch.spice
.include ../build/xschem/cdac_input_switch.spice
.include ../build/xschem/cdac_reset.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/ready_loop.spice
.include ../build/logic/sar_logic.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

* References ramp after the supply
vvdd   vdd   0 pwl(0 0 200n {vdd})
vvrefp refp  0 pwl(0 0 200n 0 400n {vrefp})
vvrefn refn  0 {vrefn}
vvcm   cm    0 pwl(0 0 200n 0 400n {vcm})
rrefp  refp  vrefp 20
rrefn  refn  vrefn 20
rcm    cm    vcm   20

* ------------------------------------------------------------------------------
* Held inputs, ramped with the references, then each set 50 ns after the
* clock starts tracking
* ------------------------------------------------------------------------------

vsp vsp 0 pwl(0 0 200n 0 400n {vcm+vd0/2} 1.55u {vcm+vd0/2} 1.551u {vcm+vd1/2} 2.55u {vcm+vd1/2} 2.551u {vcm+vd2/2}
+ 3.55u {vcm+vd2/2} 3.551u {vcm+vd3/2} 4.55u {vcm+vd3/2} 4.551u {vcm+vd4/2} 5.55u {vcm+vd4/2} 5.551u {vcm+vd5/2}
+ 6.55u {vcm+vd5/2} 6.551u {vcm+vd6/2} 7.55u {vcm+vd6/2} 7.551u {vcm+vd7/2} 8.55u {vcm+vd7/2} 8.551u {vcm+vd8/2})
vsn vsn 0 pwl(0 0 200n 0 400n {vcm-vd0/2} 1.55u {vcm-vd0/2} 1.551u {vcm-vd1/2} 2.55u {vcm-vd1/2} 2.551u {vcm-vd2/2}
+ 3.55u {vcm-vd2/2} 3.551u {vcm-vd3/2} 4.55u {vcm-vd3/2} 4.551u {vcm-vd4/2} 5.55u {vcm-vd4/2} 5.551u {vcm-vd5/2}
+ 6.55u {vcm-vd5/2} 6.551u {vcm-vd6/2} 7.55u {vcm-vd6/2} 7.551u {vcm-vd7/2} 8.55u {vcm-vd7/2} 8.551u {vcm-vd8/2})
rsp vsp vinp 500
rsn vsn vinn 500

* ------------------------------------------------------------------------------
* Clock, reset and test pins
* ------------------------------------------------------------------------------

* CLK stays low through the ramp, so the empty boot capacitors charge before
* the first sample, and RST_N rises while CLK is low. Then the port table's
* shortest period: 200 ns high, 800 ns low.
vclk  clks  0 pwl(0 0 500n 0 500.2n {vdd} 700n {vdd} 700.2n 0 1.5u 0 r=500n)
vrst  rsts  0 pwl(0 0 450n 0 450.2n {vdd})
rclk  clks  clk   200
rrst  rsts  rst_n 200
* TEST_EN rises 5 ns before the first sampling edge and is taken at the next
* rising edge, so the start-up conversion is a normal one.
vten  tens  0 pwl(0 0 695n 0 695.2n {test_en*vdd})
vtc3  tc3s  0 {tcap3*vdd}
vtc2  tc2s  0 {tcap2*vdd}
vtc1  tc1s  0 {tcap1*vdd}
vtc0  tc0s  0 {tcap0*vdd}
rten  tens  ten   200
rtc3  tc3s  tc3   200
rtc2  tc2s  tc2   200
rtc1  tc1s  tc1   200
rtc0  tc0s  tc0   200

* ------------------------------------------------------------------------------
* Step limit through the conversions
* ------------------------------------------------------------------------------

* The kit's compiled PSP model has no Newton limiting. A long step that ends
* just after CLKC rises holds a whole decision, the iterate of the latches and
* gates behind DECP runs to kilovolts, and the model's gate currents overflow to
* NaN (design note on the timestep stops). These loads only sense their nets.
* While CONV_EN is high one follows a 0.2 GHz sine, and while CLKC is high
* another follows a 1.2 GHz sine, which holds every step of an evaluation below
* about 0.1 ns. A third holds the steps near 1 ns through the supply ramp and
* for 40 ns after each CLK edge, and the idle steps grow to 10 ns between.
bstep  step  0 v = v(xdut.conv_en) * sin(1.2566e9 * time)
cstep  step  0 1p
bstepc stepc 0 v = v(xdut.clkc) * sin(7.5398e9 * time)
cstepc stepc 0 1p
vwin   win   0 pwl(0 1 530n 1 530.5n 0 694.5n 0 695n 1 740n 1 740.5n 0 1494.5n 0
+ 1495n 1 1540n 1 1540.5n 0 1694.5n 0 1695n 1 1740n 1 1740.5n 0 2494.5n 0 r=1494.5n)
bstepw stepw 0 v = v(win) * sin(3.1416e8 * time)
cstepw stepw 0 1p

* ngspice's truncation-error factor is raised from 7 to 30, so a conversion
* takes about two fifths fewer points. The edges move by about 0.3% of the
* conversion time, and a decision that lies very close to its threshold can
* go the other way (design note on the whole-circuit runs).
.option trtol=30

* ------------------------------------------------------------------------------
* Macro and its pin loads
* ------------------------------------------------------------------------------

xdut vinp vinn vrefp vrefn vcm vdd 0 clk rst_n ten tc3 tc2 tc1 tc0
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done test_sign ortolan_sar

cl11 dout11 0 20f
cl10 dout10 0 20f
cl9  dout9  0 20f
cl8  dout8  0 20f
cl7  dout7  0 20f
cl6  dout6  0 20f
cl5  dout5  0 20f
cl4  dout4  0 20f
cl3  dout3  0 20f
cl2  dout2  0 20f
cl1  dout1  0 20f
cl0  dout0  0 20f
cld  done   0 20f
cls  test_sign 0 20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(done) v(vsp) v(vsn) v(vdd) v(refp) v(cm) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(test_sign) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm)
tran 10n 9.5u
wrdata conversion.dat v(clk) v(done) v(vsp) v(vsn) v(vdd) v(refp) v(cm) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(test_sign) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm)
* ngspice times its analysis on the wall clock, so the CPU time is read from /proc
shell sh $ROOT/scripts/ngspice_cpu.sh ngspice_cpu.txt
rusage time
.endc
.end
