* settling.sp - MSB cycle settling within the loop's own delay

* A 1 Tohm shunt on every node, added while runs stopped on 'timestep too small'.
* It adds 0.5 pA to a node at VCM, far below the switch leakage.
.options rshunt=1e12

.param vdd=1.2 vrefp=1.0 vrefn=0 vcm=0.5
.param vdin=1.0

.include ../build/xschem/sar_bootstrap.spice
.include ../build/xschem/cdac_array.spice
.include ../build/xschem/cdac_switch.spice
.include ../build/xschem/cdac_input_switch.spice
.include ../build/xschem/cdac_reset.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/ready_loop.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

* ------------------------------------------------------------------------------
* Supplies, references and input
* ------------------------------------------------------------------------------

* Supplies ramp from zero, because the operating point with them up did not converge.
vvdd   vdd   0 pwl(0 0 200n {vdd})
vvrefp refp  0 pwl(0 0 200n {vrefp})
vvrefn refn  0 {vrefn}
vvcm   cm    0 pwl(0 0 200n {vcm})
rrefp  refp  vrefp 20
rrefn  refn  vrefn 20
rcm    cm    vcm   20
vsp    vsp   0 pwl(0 0 200n {vcm+vdin/2})
vsn    vsn   0 pwl(0 0 200n {vcm-vdin/2})
rsp    vsp   vinp  500
rsn    vsn   vinn  500

* ------------------------------------------------------------------------------
* Sampling clock and the logic's phases
* ------------------------------------------------------------------------------

vclk   clks  0 pwl(0 0 200n {vdd} 1u {vdd} 1.0002u 0)
vrstl  rstls 0 pwl(0 0 200n {vdd} 1.003u {vdd} 1.0032u 0)
vrstb  rstbs 0 pwl(0 0 1.003u 0 1.0032u {vdd})
vconv  convs 0 pwl(0 0 1.003u 0 1.0032u {vdd})
rclk   clks  clk     200
rrstl  rstls rstl    200
rrstb  rstbs rstb    200
rconv  convs conv_en 200

* ------------------------------------------------------------------------------
* Analog front
* ------------------------------------------------------------------------------

xbootp vinp topp clk vcm vdd 0 sar_bootstrap
xbootn vinn topn clk vcm vdd 0 sar_bootstrap
xarray topp topn lsbp lsbn bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11
+ bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 vcm 0 cdac_array
xreset rstl lsbp lsbn vcm vdd 0 cdac_reset
xcomp  topp topn clkc xp xn decp decn vdd 0 comparator
xloop  decp decn conv_en clkc bitclk vdd 0 ready_loop

* MSB pair driven as the logic drives it: dn1 <= DECP, up1 <= DECN
xdn1   dn1 dn1_b bitclk decp rstb vdd 0 sg13g2_dfrbp_1
xup1   up1 up1_b bitclk decn rstb vdd 0 sg13g2_dfrbp_1
xswp1  up1 dn1 bp1 vrefp vcm vrefn vdd 0 cdac_switch
xswn1  dn1 up1 bn1 vrefp vcm vrefn vdd 0 cdac_switch

* the other plates stay at VCM, C4's after following the input
xswp2  0 0 bp2  vrefp vcm vrefn vdd 0 cdac_switch
xswp3  0 0 bp3  vrefp vcm vrefn vdd 0 cdac_switch
xswp4  0 0 bp4  vrefp vcm vrefn vdd 0 rstl vinp cdac_input_switch
xswp5  0 0 bp5  vrefp vcm vrefn vdd 0 cdac_switch
xswp6  0 0 bp6  vrefp vcm vrefn vdd 0 cdac_switch
xswp7  0 0 bp7  vrefp vcm vrefn vdd 0 cdac_switch
xswp8  0 0 bp8  vrefp vcm vrefn vdd 0 cdac_switch
xswp9  0 0 bp9  vrefp vcm vrefn vdd 0 cdac_switch
xswp10 0 0 bp10 vrefp vcm vrefn vdd 0 cdac_switch
xswp11 0 0 bp11 vrefp vcm vrefn vdd 0 cdac_switch
xswn2  0 0 bn2  vrefp vcm vrefn vdd 0 cdac_switch
xswn3  0 0 bn3  vrefp vcm vrefn vdd 0 cdac_switch
xswn4  0 0 bn4  vrefp vcm vrefn vdd 0 rstl vinn cdac_input_switch
xswn5  0 0 bn5  vrefp vcm vrefn vdd 0 cdac_switch
xswn6  0 0 bn6  vrefp vcm vrefn vdd 0 cdac_switch
xswn7  0 0 bn7  vrefp vcm vrefn vdd 0 cdac_switch
xswn8  0 0 bn8  vrefp vcm vrefn vdd 0 cdac_switch
xswn9  0 0 bn9  vrefp vcm vrefn vdd 0 cdac_switch
xswn10 0 0 bn10 vrefp vcm vrefn vdd 0 cdac_switch
xswn11 0 0 bn11 vrefp vcm vrefn vdd 0 cdac_switch

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
tran 1n 1.4u
let half = vecmax(v(vdd)) / 2
meas tran t_msb    when v(bitclk)=$&half rise=1
meas tran t_second when v(clkc)=$&half rise=2
meas tran t_third  when v(clkc)=$&half rise=3
let settling_ns = (t_second - t_msb) * 1e9
* second comparison against the third, by when the array has long settled
let vtopd = v(topp) - v(topn)
meas tran vd_second find vtopd at=$&t_second
meas tran vd_third  find vtopd at=$&t_third
let msb_error_lsb = abs(vd_second - vd_third) / (2.0 / 1024)
print settling_ns msb_error_lsb
.endc
.end
