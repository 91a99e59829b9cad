* switch.sp - bottom-plate driver on the MSB load

* hand runs only: the sign-off tool supplies models, cells and temperature
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/cdac_switch.spice
.param vdd=1.2 vrefp=1.0 vrefn=0 vcm=0.5

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd    vdd   0  {vdd}
vvrefp refp  0  {vrefp}
vvcm   cms   0  {vcm}
vvrefn refn  0  {vrefn}
rrefp  refp  vrefp  20
rcm    cms   vcm    20
rrefn  refn  vrefn  20

* ------------------------------------------------------------------------------
* Plate plan
* ------------------------------------------------------------------------------

* 100 ns each: VREFP, VCM, VREFN, VCM, then UP high from 500 ns and DN from 550 ns
vups   ups   0  pwl(0 0 100n 0 100.2n {vdd} 200n {vdd} 200.2n 0 500n 0 500.2n {vdd})
vdns   dns   0  pwl(0 0 300n 0 300.2n {vdd} 400n {vdd} 400.2n 0 550n 0 550.2n {vdd})
rup    ups   up  200
rdn    dns   dn  200

* ------------------------------------------------------------------------------
* Driver and MSB load
* ------------------------------------------------------------------------------

xdut   up dn bot vrefp vcm vrefn vdd 0  cdac_switch

* 12 units as in C1, top plate on a VCM-level source of the reference impedance
xc1    top bot  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc2    top bot  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc3    top bot  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc4    top bot  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc5    top bot  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc6    top bot  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc7    top bot  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc8    top bot  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc9    top bot  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc10   top bot  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc11   top bot  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc12   top bot  cap_cmim w=3.6e-6 l=3.6e-6 m=1
vtop   tops  0  {vcm}
rtop   tops  top  20

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(up) v(dn) v(bot) v(vdd) v(vcm) i(vvrefp) i(vvcm) i(vvrefn)
tran 10p 900n

let lsb  = 2.0 / 1024
let tol  = lsb / 2
let half = vecmax(v(vdd)) / 2

* Charge that one reference sources while another sinks at the same instant. It
* bounds the charge passed between references from above, because the gate
* feedthrough into the reference pins during an edge counts as well.
let drawn_p = -i(vvrefp)
let drawn_c = -i(vvcm)
let drawn_n = -i(vvrefn)
let source  = (drawn_p + abs(drawn_p) + drawn_c + abs(drawn_c) + drawn_n + abs(drawn_n)) / 2
let sink    = (abs(drawn_p) - drawn_p + abs(drawn_c) - drawn_c + abs(drawn_n) - drawn_n) / 2
let through = (source + sink - abs(source - sink)) / 2

* VCM to VREFP
meas tran t_up_rise  when v(up)=$&half rise=1
meas tran bot_p      find v(bot) at=195n
let err_p = abs(v(bot) - bot_p)
meas tran t_p        when err_p=$&tol fall=last from=100n to=195n
meas tran q_p        integ through from=99n to=150n
let settle_vcm_to_vrefp_ns  = (t_p - t_up_rise) * 1e9
let overlap_vcm_to_vrefp_fc = q_p * 1e15

* VREFP back to VCM
meas tran t_up_fall  when v(up)=$&half fall=1
meas tran bot_cp     find v(bot) at=295n
let err_cp = abs(v(bot) - bot_cp)
meas tran t_cp       when err_cp=$&tol fall=last from=200n to=295n
meas tran q_cp       integ through from=199n to=250n
let settle_vrefp_to_vcm_ns  = (t_cp - t_up_fall) * 1e9
let overlap_vrefp_to_vcm_fc = q_cp * 1e15

* VCM to VREFN
meas tran t_dn_rise  when v(dn)=$&half rise=1
meas tran bot_n      find v(bot) at=395n
let err_n = abs(v(bot) - bot_n)
meas tran t_n        when err_n=$&tol fall=last from=300n to=395n
meas tran q_n        integ through from=299n to=350n
let settle_vcm_to_vrefn_ns  = (t_n - t_dn_rise) * 1e9
let overlap_vcm_to_vrefn_fc = q_n * 1e15

* VREFN back to VCM
meas tran t_dn_fall  when v(dn)=$&half fall=1
meas tran bot_cn     find v(bot) at=495n
let err_cn = abs(v(bot) - bot_cn)
meas tran t_cn       when err_cn=$&tol fall=last from=400n to=495n
meas tran q_cn       integ through from=399n to=450n
let settle_vrefn_to_vcm_ns  = (t_cn - t_dn_fall) * 1e9
let overlap_vrefn_to_vcm_fc = q_cn * 1e15

* UP then DN high: the plate must return to VCM and VREFP must carry no current.
* The magnitude is printed, because the femto- to picoamperes left flowed into
* VREFP at every corner run.
meas tran i_both     avg drawn_p from=650n to=900n
meas tran bot_both   find v(bot) at=900n
meas tran vcm_both   find v(vcm) at=900n
let vrefp_current_na   = abs(i_both) * 1e9
let both_high_plate_mv = (bot_both - vcm_both) * 1e3

print settle_vcm_to_vrefp_ns settle_vrefp_to_vcm_ns settle_vcm_to_vrefn_ns settle_vrefn_to_vcm_ns
print overlap_vcm_to_vrefp_fc overlap_vrefp_to_vcm_fc overlap_vcm_to_vrefn_fc overlap_vrefn_to_vcm_fc
print vrefp_current_na both_high_plate_mv
.endc
.end
