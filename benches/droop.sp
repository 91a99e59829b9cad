* droop.sp - held top-plate droop over 1.0 us, residue near VCM

* hand runs only: the sign-off tool supplies models, cells and temperature
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/sar_bootstrap.spice
.include ../build/xschem/cdac_array.spice
.include ../build/xschem/cdac_switch.spice
.include ../build/xschem/cdac_reset.spice
.param vdd=1.2 vrefp=1.0 vrefn=0 vcm=0.5

* held input and plate plan of the case being run
.param vinp=0.965 vinn=0.035 up_p1=0 up_p2=0 up_p3=0 up_p4=0 up_p5=0 up_p6=0
.param up_p7=0 dn_p1=1 dn_p2=1 dn_p3=1 dn_p4=1 dn_p5=1 dn_p6=1 dn_p7=0
.param up_n1=1 up_n2=1 up_n3=1 up_n4=1 up_n5=1 up_n6=1 up_n7=0 dn_n1=0
.param dn_n2=0 dn_n3=0 dn_n4=0 dn_n5=0 dn_n6=0 dn_n7=0

* supplies and references
vdd     vdd   0  pwl(0 0 200n {vdd})
vrefp   refp  0  {vrefp}
vrefn   refn  0  {vrefn}
vcm     cms   0  {vcm}
rrefp   refp  vrefp  20
rrefn   refn  vrefn  20
rcm     cms   vcm    20

* held inputs
vsrcp   srcp  0  {vinp}
vsrcn   srcn  0  {vinn}
rinp    srcp  inp  500
rinn    srcn  inn  500

* clock: sample at 1.5 us, reset opens 5 ns later, plates move at 1.6 us
vclk    clks  0  pwl(0 0 500n 0 500.2n {vdd} 1.5u {vdd} 1.5002u 0)
vrst    rsts  0  pwl(0 0 505n 0 505.2n {vdd} 1.505u {vdd} 1.5052u 0)
rclk    clks  clk  200
rrst    rsts  rst  200
vupp1  upp1  0  pwl(0 0 1.6u 0 1.6002u {up_p1*vdd})
vdnp1  dnp1  0  pwl(0 0 1.6u 0 1.6002u {dn_p1*vdd})
vupp2  upp2  0  pwl(0 0 1.6u 0 1.6002u {up_p2*vdd})
vdnp2  dnp2  0  pwl(0 0 1.6u 0 1.6002u {dn_p2*vdd})
vupp3  upp3  0  pwl(0 0 1.6u 0 1.6002u {up_p3*vdd})
vdnp3  dnp3  0  pwl(0 0 1.6u 0 1.6002u {dn_p3*vdd})
vupp4  upp4  0  pwl(0 0 1.6u 0 1.6002u {up_p4*vdd})
vdnp4  dnp4  0  pwl(0 0 1.6u 0 1.6002u {dn_p4*vdd})
vupp5  upp5  0  pwl(0 0 1.6u 0 1.6002u {up_p5*vdd})
vdnp5  dnp5  0  pwl(0 0 1.6u 0 1.6002u {dn_p5*vdd})
vupp6  upp6  0  pwl(0 0 1.6u 0 1.6002u {up_p6*vdd})
vdnp6  dnp6  0  pwl(0 0 1.6u 0 1.6002u {dn_p6*vdd})
vupp7  upp7  0  pwl(0 0 1.6u 0 1.6002u {up_p7*vdd})
vdnp7  dnp7  0  pwl(0 0 1.6u 0 1.6002u {dn_p7*vdd})
vupn1  upn1  0  pwl(0 0 1.6u 0 1.6002u {up_n1*vdd})
vdnn1  dnn1  0  pwl(0 0 1.6u 0 1.6002u {dn_n1*vdd})
vupn2  upn2  0  pwl(0 0 1.6u 0 1.6002u {up_n2*vdd})
vdnn2  dnn2  0  pwl(0 0 1.6u 0 1.6002u {dn_n2*vdd})
vupn3  upn3  0  pwl(0 0 1.6u 0 1.6002u {up_n3*vdd})
vdnn3  dnn3  0  pwl(0 0 1.6u 0 1.6002u {dn_n3*vdd})
vupn4  upn4  0  pwl(0 0 1.6u 0 1.6002u {up_n4*vdd})
vdnn4  dnn4  0  pwl(0 0 1.6u 0 1.6002u {dn_n4*vdd})
vupn5  upn5  0  pwl(0 0 1.6u 0 1.6002u {up_n5*vdd})
vdnn5  dnn5  0  pwl(0 0 1.6u 0 1.6002u {dn_n5*vdd})
vupn6  upn6  0  pwl(0 0 1.6u 0 1.6002u {up_n6*vdd})
vdnn6  dnn6  0  pwl(0 0 1.6u 0 1.6002u {dn_n6*vdd})
vupn7  upn7  0  pwl(0 0 1.6u 0 1.6002u {up_n7*vdd})
vdnn7  dnn7  0  pwl(0 0 1.6u 0 1.6002u {dn_n7*vdd})

* switches, array and comparator input; zero-volt sources read the switch leakage
xbp  inp  swp  clk  vdd  0  sar_bootstrap
xbn  inn  swn  clk  vdd  0  sar_bootstrap
vleakp  swp  topp  0
vleakn  swn  topn  0
xarray  topp topn lsbp lsbn bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 vcm 0  cdac_array
xswp1   upp1  dnp1  bp1  vrefp vcm vrefn vdd 0  cdac_switch
xswp2   upp2  dnp2  bp2  vrefp vcm vrefn vdd 0  cdac_switch
xswp3   upp3  dnp3  bp3  vrefp vcm vrefn vdd 0  cdac_switch
xswp4   upp4  dnp4  bp4  vrefp vcm vrefn vdd 0  cdac_switch
xswp5   upp5  dnp5  bp5  vrefp vcm vrefn vdd 0  cdac_switch
xswp6   upp6  dnp6  bp6  vrefp vcm vrefn vdd 0  cdac_switch
xswp7   upp7  dnp7  bp7  vrefp vcm vrefn vdd 0  cdac_switch
xswp8   0     0     bp8  vrefp vcm vrefn vdd 0  cdac_switch
xswp9   0     0     bp9  vrefp vcm vrefn vdd 0  cdac_switch
xswp10  0     0     bp10 vrefp vcm vrefn vdd 0  cdac_switch
xswp11  0     0     bp11 vrefp vcm vrefn vdd 0  cdac_switch
xswn1   upn1  dnn1  bn1  vrefp vcm vrefn vdd 0  cdac_switch
xswn2   upn2  dnn2  bn2  vrefp vcm vrefn vdd 0  cdac_switch
xswn3   upn3  dnn3  bn3  vrefp vcm vrefn vdd 0  cdac_switch
xswn4   upn4  dnn4  bn4  vrefp vcm vrefn vdd 0  cdac_switch
xswn5   upn5  dnn5  bn5  vrefp vcm vrefn vdd 0  cdac_switch
xswn6   upn6  dnn6  bn6  vrefp vcm vrefn vdd 0  cdac_switch
xswn7   upn7  dnn7  bn7  vrefp vcm vrefn vdd 0  cdac_switch
xswn8   0     0     bn8  vrefp vcm vrefn vdd 0  cdac_switch
xswn9   0     0     bn9  vrefp vcm vrefn vdd 0  cdac_switch
xswn10  0     0     bn10 vrefp vcm vrefn vdd 0  cdac_switch
xswn11  0     0     bn11 vrefp vcm vrefn vdd 0  cdac_switch
xreset  rst lsbp lsbn vcm vdd 0  cdac_reset
ccompp  topp  0  10f
ccompn  topn  0  10f

.control
save v(topp) v(topn) i(vleakp) i(vleakn)
let droop_lsb = 0
let leak_p_na = 0
let leak_n_na = 0

* case p093: inputs 0.965 V and 0.035 V
alterparam vinp=0.965
alterparam vinn=0.035
alterparam up_p1=0
alterparam up_p2=0
alterparam up_p3=0
alterparam up_p4=0
alterparam up_p5=0
alterparam up_p6=0
alterparam up_p7=0
alterparam dn_p1=1
alterparam dn_p2=1
alterparam dn_p3=1
alterparam dn_p4=1
alterparam dn_p5=1
alterparam dn_p6=1
alterparam dn_p7=0
alterparam up_n1=1
alterparam up_n2=1
alterparam up_n3=1
alterparam up_n4=1
alterparam up_n5=1
alterparam up_n6=1
alterparam up_n7=0
alterparam dn_n1=0
alterparam dn_n2=0
alterparam dn_n3=0
alterparam dn_n4=0
alterparam dn_n5=0
alterparam dn_n6=0
alterparam dn_n7=0
reset
tran 0.2n 2.75u
let vtopd = v(topp) - v(topn)
meas tran vstart find vtopd at=1.7e-6
meas tran vend find vtopd at=2.7e-6
meas tran topp_mv find v(topp) at=1.7e-6
meas tran topn_mv find v(topn) at=1.7e-6
meas tran ileakp avg i(vleakp) from=1.7e-6 to=2.7e-6
meas tran ileakn avg i(vleakn) from=1.7e-6 to=2.7e-6
let droop_case = abs(vend - vstart) / 1.953e-3
let leakp_case = ileakp * 1e9
let leakn_case = ileakn * 1e9
set droop_text = "$&droop_case"
set leakp_text = "$&leakp_case"
set leakn_text = "$&leakn_case"
setplot const
let droop_p093_lsb = $droop_text
let leak_p_p093_na = $leakp_text
let leak_n_p093_na = $leakn_text
print droop_p093_lsb leak_p_p093_na leak_n_p093_na
if droop_p093_lsb > droop_lsb
  let droop_lsb = droop_p093_lsb
  let leak_p_na = leak_p_p093_na
  let leak_n_na = leak_n_p093_na
end
destroy all

* case n093: inputs 0.035 V and 0.965 V
alterparam vinp=0.035
alterparam vinn=0.965
alterparam up_p1=1
alterparam up_p2=1
alterparam up_p3=1
alterparam up_p4=1
alterparam up_p5=1
alterparam up_p6=1
alterparam dn_p1=0
alterparam dn_p2=0
alterparam dn_p3=0
alterparam dn_p4=0
alterparam dn_p5=0
alterparam dn_p6=0
alterparam up_n1=0
alterparam up_n2=0
alterparam up_n3=0
alterparam up_n4=0
alterparam up_n5=0
alterparam up_n6=0
alterparam dn_n1=1
alterparam dn_n2=1
alterparam dn_n3=1
alterparam dn_n4=1
alterparam dn_n5=1
alterparam dn_n6=1
reset
tran 0.2n 2.75u
let vtopd = v(topp) - v(topn)
meas tran vstart find vtopd at=1.7e-6
meas tran vend find vtopd at=2.7e-6
meas tran topp_mv find v(topp) at=1.7e-6
meas tran topn_mv find v(topn) at=1.7e-6
meas tran ileakp avg i(vleakp) from=1.7e-6 to=2.7e-6
meas tran ileakn avg i(vleakn) from=1.7e-6 to=2.7e-6
let droop_case = abs(vend - vstart) / 1.953e-3
let leakp_case = ileakp * 1e9
let leakn_case = ileakn * 1e9
set droop_text = "$&droop_case"
set leakp_text = "$&leakp_case"
set leakn_text = "$&leakn_case"
setplot const
let droop_n093_lsb = $droop_text
let leak_p_n093_na = $leakp_text
let leak_n_n093_na = $leakn_text
print droop_n093_lsb leak_p_n093_na leak_n_n093_na
if droop_n093_lsb > droop_lsb
  let droop_lsb = droop_n093_lsb
  let leak_p_na = leak_p_n093_na
  let leak_n_na = leak_n_n093_na
end
destroy all

* case prail: inputs 1 V and 0 V
alterparam vinp=1
alterparam vinn=0
alterparam up_p1=0
alterparam up_p2=0
alterparam up_p3=0
alterparam up_p4=0
alterparam up_p5=0
alterparam up_p6=0
alterparam dn_p1=1
alterparam dn_p2=1
alterparam dn_p3=1
alterparam dn_p4=1
alterparam dn_p5=1
alterparam dn_p6=1
alterparam dn_p7=1
alterparam up_n1=1
alterparam up_n2=1
alterparam up_n3=1
alterparam up_n4=1
alterparam up_n5=1
alterparam up_n6=1
alterparam up_n7=1
alterparam dn_n1=0
alterparam dn_n2=0
alterparam dn_n3=0
alterparam dn_n4=0
alterparam dn_n5=0
alterparam dn_n6=0
reset
tran 0.2n 2.75u
let vtopd = v(topp) - v(topn)
meas tran vstart find vtopd at=1.7e-6
meas tran vend find vtopd at=2.7e-6
meas tran topp_mv find v(topp) at=1.7e-6
meas tran topn_mv find v(topn) at=1.7e-6
meas tran ileakp avg i(vleakp) from=1.7e-6 to=2.7e-6
meas tran ileakn avg i(vleakn) from=1.7e-6 to=2.7e-6
let droop_case = abs(vend - vstart) / 1.953e-3
let leakp_case = ileakp * 1e9
let leakn_case = ileakn * 1e9
set droop_text = "$&droop_case"
set leakp_text = "$&leakp_case"
set leakn_text = "$&leakn_case"
setplot const
let droop_prail_lsb = $droop_text
let leak_p_prail_na = $leakp_text
let leak_n_prail_na = $leakn_text
print droop_prail_lsb leak_p_prail_na leak_n_prail_na
if droop_prail_lsb > droop_lsb
  let droop_lsb = droop_prail_lsb
  let leak_p_na = leak_p_prail_na
  let leak_n_na = leak_n_prail_na
end
destroy all

* case nrail: inputs 0 V and 1 V
alterparam vinp=0
alterparam vinn=1
alterparam up_p1=1
alterparam up_p2=1
alterparam up_p3=1
alterparam up_p4=1
alterparam up_p5=1
alterparam up_p6=1
alterparam up_p7=1
alterparam dn_p1=0
alterparam dn_p2=0
alterparam dn_p3=0
alterparam dn_p4=0
alterparam dn_p5=0
alterparam dn_p6=0
alterparam dn_p7=0
alterparam up_n1=0
alterparam up_n2=0
alterparam up_n3=0
alterparam up_n4=0
alterparam up_n5=0
alterparam up_n6=0
alterparam up_n7=0
alterparam dn_n1=1
alterparam dn_n2=1
alterparam dn_n3=1
alterparam dn_n4=1
alterparam dn_n5=1
alterparam dn_n6=1
alterparam dn_n7=1
reset
tran 0.2n 2.75u
let vtopd = v(topp) - v(topn)
meas tran vstart find vtopd at=1.7e-6
meas tran vend find vtopd at=2.7e-6
meas tran topp_mv find v(topp) at=1.7e-6
meas tran topn_mv find v(topn) at=1.7e-6
meas tran ileakp avg i(vleakp) from=1.7e-6 to=2.7e-6
meas tran ileakn avg i(vleakn) from=1.7e-6 to=2.7e-6
let droop_case = abs(vend - vstart) / 1.953e-3
let leakp_case = ileakp * 1e9
let leakn_case = ileakn * 1e9
set droop_text = "$&droop_case"
set leakp_text = "$&leakp_case"
set leakn_text = "$&leakn_case"
setplot const
let droop_nrail_lsb = $droop_text
let leak_p_nrail_na = $leakp_text
let leak_n_nrail_na = $leakn_text
print droop_nrail_lsb leak_p_nrail_na leak_n_nrail_na
if droop_nrail_lsb > droop_lsb
  let droop_lsb = droop_nrail_lsb
  let leak_p_na = leak_p_nrail_na
  let leak_n_na = leak_n_nrail_na
end
destroy all

* case mid: inputs 0.5005 V and 0.4995 V
alterparam vinp=0.5005
alterparam vinn=0.4995
alterparam up_p1=0
alterparam up_p2=0
alterparam up_p3=0
alterparam up_p4=0
alterparam up_p5=0
alterparam up_p6=0
alterparam up_p7=0
alterparam dn_n1=0
alterparam dn_n2=0
alterparam dn_n3=0
alterparam dn_n4=0
alterparam dn_n5=0
alterparam dn_n6=0
alterparam dn_n7=0
reset
tran 0.2n 2.75u
let vtopd = v(topp) - v(topn)
meas tran vstart find vtopd at=1.7e-6
meas tran vend find vtopd at=2.7e-6
meas tran topp_mv find v(topp) at=1.7e-6
meas tran topn_mv find v(topn) at=1.7e-6
meas tran ileakp avg i(vleakp) from=1.7e-6 to=2.7e-6
meas tran ileakn avg i(vleakn) from=1.7e-6 to=2.7e-6
let droop_case = abs(vend - vstart) / 1.953e-3
let leakp_case = ileakp * 1e9
let leakn_case = ileakn * 1e9
set droop_text = "$&droop_case"
set leakp_text = "$&leakp_case"
set leakn_text = "$&leakn_case"
setplot const
let droop_mid_lsb = $droop_text
let leak_p_mid_na = $leakp_text
let leak_n_mid_na = $leakn_text
print droop_mid_lsb leak_p_mid_na leak_n_mid_na
if droop_mid_lsb > droop_lsb
  let droop_lsb = droop_mid_lsb
  let leak_p_na = leak_p_mid_na
  let leak_n_na = leak_n_mid_na
end
destroy all

* worst case and its leakage, positive into the top node
setplot const
print droop_lsb leak_p_na leak_n_na
.endc

.end
