* droop.sp - top-plate droop over one conversion at the worst inputs

* hand runs only: the sign-off tool supplies models, cells and temperature
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/sar_bootstrap.spice
.include ../build/xschem/cdac_array.spice
.include ../build/xschem/cdac_switch.spice
.include ../build/xschem/cdac_input_switch.spice
.include ../build/xschem/cdac_reset.spice
.include ../build/xschem/comparator.spice
.param vdd=1.2 vrefp=1.0 vrefn=0 vcm=0.5

* ------------------------------------------------------------------------------
* Case: held input and the decisions the nominal weights give for it
* ------------------------------------------------------------------------------

* d1 to d11 high: TOPP above TOPN at that decision, so the P plate goes to
* VREFN and the N plate to VREFP
.param vd=1.0
.param d1=1 d2=1 d3=1 d4=1 d5=1 d6=1 d7=1 d8=0 d9=1 d10=0 d11=0

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* track from 300 ns, sample at 1.0 us, reset opens 5 ns later, one
* capacitor pair moves every 50 ns from 50 ns after the sample
.param tsample=1.0u tcycle=50n tedge=200p
.param t1={tsample+1*tcycle}  t2={tsample+2*tcycle}  t3={tsample+3*tcycle}
.param t4={tsample+4*tcycle}  t5={tsample+5*tcycle}  t6={tsample+6*tcycle}
.param t7={tsample+7*tcycle}  t8={tsample+8*tcycle}  t9={tsample+9*tcycle}
.param t10={tsample+10*tcycle} t11={tsample+11*tcycle}

* ------------------------------------------------------------------------------
* Supplies, references and inputs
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
vsrcp   srcp  0  pwl(0 0 200n {vcm+vd/2})
vsrcn   srcn  0  pwl(0 0 200n {vcm-vd/2})
rinp    srcp  inp  500
rinn    srcn  inn  500

* ------------------------------------------------------------------------------
* Clock, reset and plate drive, 200 ohm and 200 ps edges
* ------------------------------------------------------------------------------

vclk    clks  0  pwl(0 0 300n 0 {300n+tedge} {vdd} {tsample} {vdd} {tsample+tedge} 0)
vrst    rsts  0  pwl(0 0 305n 0 {305n+tedge} {vdd} {tsample+5n} {vdd} {tsample+5n+tedge} 0)
rclk    clks  clk  200
rrst    rsts  rst  200

vupp1   upp1s  0  pwl(0 0 {t1} 0 {t1+tedge} {vdd*(1-d1)})
vdnp1   dnp1s  0  pwl(0 0 {t1} 0 {t1+tedge} {vdd*d1})
vupn1   upn1s  0  pwl(0 0 {t1} 0 {t1+tedge} {vdd*d1})
vdnn1   dnn1s  0  pwl(0 0 {t1} 0 {t1+tedge} {vdd*(1-d1)})
vupp2   upp2s  0  pwl(0 0 {t2} 0 {t2+tedge} {vdd*(1-d2)})
vdnp2   dnp2s  0  pwl(0 0 {t2} 0 {t2+tedge} {vdd*d2})
vupn2   upn2s  0  pwl(0 0 {t2} 0 {t2+tedge} {vdd*d2})
vdnn2   dnn2s  0  pwl(0 0 {t2} 0 {t2+tedge} {vdd*(1-d2)})
vupp3   upp3s  0  pwl(0 0 {t3} 0 {t3+tedge} {vdd*(1-d3)})
vdnp3   dnp3s  0  pwl(0 0 {t3} 0 {t3+tedge} {vdd*d3})
vupn3   upn3s  0  pwl(0 0 {t3} 0 {t3+tedge} {vdd*d3})
vdnn3   dnn3s  0  pwl(0 0 {t3} 0 {t3+tedge} {vdd*(1-d3)})
vupp4   upp4s  0  pwl(0 0 {t4} 0 {t4+tedge} {vdd*(1-d4)})
vdnp4   dnp4s  0  pwl(0 0 {t4} 0 {t4+tedge} {vdd*d4})
vupn4   upn4s  0  pwl(0 0 {t4} 0 {t4+tedge} {vdd*d4})
vdnn4   dnn4s  0  pwl(0 0 {t4} 0 {t4+tedge} {vdd*(1-d4)})
vupp5   upp5s  0  pwl(0 0 {t5} 0 {t5+tedge} {vdd*(1-d5)})
vdnp5   dnp5s  0  pwl(0 0 {t5} 0 {t5+tedge} {vdd*d5})
vupn5   upn5s  0  pwl(0 0 {t5} 0 {t5+tedge} {vdd*d5})
vdnn5   dnn5s  0  pwl(0 0 {t5} 0 {t5+tedge} {vdd*(1-d5)})
vupp6   upp6s  0  pwl(0 0 {t6} 0 {t6+tedge} {vdd*(1-d6)})
vdnp6   dnp6s  0  pwl(0 0 {t6} 0 {t6+tedge} {vdd*d6})
vupn6   upn6s  0  pwl(0 0 {t6} 0 {t6+tedge} {vdd*d6})
vdnn6   dnn6s  0  pwl(0 0 {t6} 0 {t6+tedge} {vdd*(1-d6)})
vupp7   upp7s  0  pwl(0 0 {t7} 0 {t7+tedge} {vdd*(1-d7)})
vdnp7   dnp7s  0  pwl(0 0 {t7} 0 {t7+tedge} {vdd*d7})
vupn7   upn7s  0  pwl(0 0 {t7} 0 {t7+tedge} {vdd*d7})
vdnn7   dnn7s  0  pwl(0 0 {t7} 0 {t7+tedge} {vdd*(1-d7)})
vupp8   upp8s  0  pwl(0 0 {t8} 0 {t8+tedge} {vdd*(1-d8)})
vdnp8   dnp8s  0  pwl(0 0 {t8} 0 {t8+tedge} {vdd*d8})
vupn8   upn8s  0  pwl(0 0 {t8} 0 {t8+tedge} {vdd*d8})
vdnn8   dnn8s  0  pwl(0 0 {t8} 0 {t8+tedge} {vdd*(1-d8)})
vupp9   upp9s  0  pwl(0 0 {t9} 0 {t9+tedge} {vdd*(1-d9)})
vdnp9   dnp9s  0  pwl(0 0 {t9} 0 {t9+tedge} {vdd*d9})
vupn9   upn9s  0  pwl(0 0 {t9} 0 {t9+tedge} {vdd*d9})
vdnn9   dnn9s  0  pwl(0 0 {t9} 0 {t9+tedge} {vdd*(1-d9)})
vupp10  upp10s 0  pwl(0 0 {t10} 0 {t10+tedge} {vdd*(1-d10)})
vdnp10  dnp10s 0  pwl(0 0 {t10} 0 {t10+tedge} {vdd*d10})
vupn10  upn10s 0  pwl(0 0 {t10} 0 {t10+tedge} {vdd*d10})
vdnn10  dnn10s 0  pwl(0 0 {t10} 0 {t10+tedge} {vdd*(1-d10)})
vupp11  upp11s 0  pwl(0 0 {t11} 0 {t11+tedge} {vdd*(1-d11)})
vdnp11  dnp11s 0  pwl(0 0 {t11} 0 {t11+tedge} {vdd*d11})
vupn11  upn11s 0  pwl(0 0 {t11} 0 {t11+tedge} {vdd*d11})
vdnn11  dnn11s 0  pwl(0 0 {t11} 0 {t11+tedge} {vdd*(1-d11)})
rupp1   upp1s  upp1  200
rdnp1   dnp1s  dnp1  200
rupn1   upn1s  upn1  200
rdnn1   dnn1s  dnn1  200
rupp2   upp2s  upp2  200
rdnp2   dnp2s  dnp2  200
rupn2   upn2s  upn2  200
rdnn2   dnn2s  dnn2  200
rupp3   upp3s  upp3  200
rdnp3   dnp3s  dnp3  200
rupn3   upn3s  upn3  200
rdnn3   dnn3s  dnn3  200
rupp4   upp4s  upp4  200
rdnp4   dnp4s  dnp4  200
rupn4   upn4s  upn4  200
rdnn4   dnn4s  dnn4  200
rupp5   upp5s  upp5  200
rdnp5   dnp5s  dnp5  200
rupn5   upn5s  upn5  200
rdnn5   dnn5s  dnn5  200
rupp6   upp6s  upp6  200
rdnp6   dnp6s  dnp6  200
rupn6   upn6s  upn6  200
rdnn6   dnn6s  dnn6  200
rupp7   upp7s  upp7  200
rdnp7   dnp7s  dnp7  200
rupn7   upn7s  upn7  200
rdnn7   dnn7s  dnn7  200
rupp8   upp8s  upp8  200
rdnp8   dnp8s  dnp8  200
rupn8   upn8s  upn8  200
rdnn8   dnn8s  dnn8  200
rupp9   upp9s  upp9  200
rdnp9   dnp9s  dnp9  200
rupn9   upn9s  upn9  200
rdnn9   dnn9s  dnn9  200
rupp10  upp10s upp10 200
rdnp10  dnp10s dnp10 200
rupn10  upn10s upn10 200
rdnn10  dnn10s dnn10 200
rupp11  upp11s upp11 200
rdnp11  dnp11s dnp11 200
rupn11  upn11s upn11 200
rdnn11  dnn11s dnn11 200

* ------------------------------------------------------------------------------
* Switches, array, drivers, reset and comparator input
* ------------------------------------------------------------------------------

* zero-volt sources read the current from each sampling switch into its top node
xbp  inp  swp  clk  vcm  vdd  0  sar_bootstrap
xbn  inn  swn  clk  vcm  vdd  0  sar_bootstrap
vleakp  swp  topp  0
vleakn  swn  topn  0
xarray  topp topn lsbp lsbn bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 vcm 0  cdac_array
xswp1   upp1  dnp1  bp1  vrefp vcm vrefn vdd 0  cdac_switch
xswp2   upp2  dnp2  bp2  vrefp vcm vrefn vdd 0  cdac_switch
xswp3   upp3  dnp3  bp3  vrefp vcm vrefn vdd 0  cdac_switch
xswp4   upp4  dnp4  bp4  vrefp vcm vrefn vdd 0  rst inp  cdac_input_switch
xswp5   upp5  dnp5  bp5  vrefp vcm vrefn vdd 0  cdac_switch
xswp6   upp6  dnp6  bp6  vrefp vcm vrefn vdd 0  cdac_switch
xswp7   upp7  dnp7  bp7  vrefp vcm vrefn vdd 0  cdac_switch
xswp8   upp8  dnp8  bp8  vrefp vcm vrefn vdd 0  cdac_switch
xswp9   upp9  dnp9  bp9  vrefp vcm vrefn vdd 0  cdac_switch
xswp10  upp10 dnp10 bp10 vrefp vcm vrefn vdd 0  cdac_switch
xswp11  upp11 dnp11 bp11 vrefp vcm vrefn vdd 0  cdac_switch
xswn1   upn1  dnn1  bn1  vrefp vcm vrefn vdd 0  cdac_switch
xswn2   upn2  dnn2  bn2  vrefp vcm vrefn vdd 0  cdac_switch
xswn3   upn3  dnn3  bn3  vrefp vcm vrefn vdd 0  cdac_switch
xswn4   upn4  dnn4  bn4  vrefp vcm vrefn vdd 0  rst inn  cdac_input_switch
xswn5   upn5  dnn5  bn5  vrefp vcm vrefn vdd 0  cdac_switch
xswn6   upn6  dnn6  bn6  vrefp vcm vrefn vdd 0  cdac_switch
xswn7   upn7  dnn7  bn7  vrefp vcm vrefn vdd 0  cdac_switch
xswn8   upn8  dnn8  bn8  vrefp vcm vrefn vdd 0  cdac_switch
xswn9   upn9  dnn9  bn9  vrefp vcm vrefn vdd 0  cdac_switch
xswn10  upn10 dnn10 bn10 vrefp vcm vrefn vdd 0  cdac_switch
xswn11  upn11 dnn11 bn11 vrefp vcm vrefn vdd 0  cdac_switch
xreset  rst lsbp lsbn vcm vdd 0  cdac_reset
xcomp   topp topn 0 xp xn decp decn vdd 0  comparator

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Droop is the final top-plate difference less the value that charge
* conservation gives: the held difference plus each step the array makes when
* a pair moves. A step is read across its edge, 2 ns before to 15 ns after,
* less the drift that the 30 ns before it shows, so that all leakage between
* the sample and the end of the window stays in the droop.
.control
set num_threads=1
save v(clk) v(vdd) v(topp) v(topn) i(vleakp) i(vleakn)
let droop_lsb = 0
let leak_p_na = 0
let leak_n_na = 0
let lsb = 2.0/1024
let cases = 3
let case = 0
while case < cases
  if case = 0
    alterparam vd=1.0
    alterparam d1=1
    alterparam d2=1
    alterparam d3=1
    alterparam d4=1
    alterparam d5=1
    alterparam d6=1
    alterparam d7=1
    alterparam d8=0
    alterparam d9=1
    alterparam d10=0
    alterparam d11=0
  end
  if case = 1
    alterparam vd=-1.0
    alterparam d1=0
    alterparam d2=0
    alterparam d3=0
    alterparam d4=0
    alterparam d5=0
    alterparam d6=0
    alterparam d7=0
    alterparam d8=1
    alterparam d9=0
    alterparam d10=1
    alterparam d11=1
  end
  if case = 2
    alterparam vd=0.72265625e-3
    alterparam d1=1
    alterparam d2=0
    alterparam d3=0
    alterparam d4=0
    alterparam d5=1
    alterparam d6=1
    alterparam d7=0
    alterparam d8=0
    alterparam d9=0
    alterparam d10=0
    alterparam d11=0
  end
  reset
  tran 0.5n 2.05u

  * held difference once C4 has left the inputs for VCM, 5 ns after the
  * sampling edge with the LSB-node reset
  let vtopd = v(topp) - v(topn)
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  meas tran tsampled when v(clk)=$&half fall=1
  let tstart = tsampled + 20e-9
  let tend = tsampled + 1.0e-6
  meas tran vstart find vtopd at=$&tstart
  meas tran vend find vtopd at=$&tend

  * steps of the array, one per moved pair, and the switch current while
  * the plates are still: from the held value to the first step, between
  * steps, and after the last
  let steps = 0
  let charge_p = 0
  let charge_n = 0
  let quiet = 0
  let window_start = tstart
  let k = 1
  while k < 12
    let tk = tsampled + k * 50e-9
    let tbefore = tk - 2e-9
    let tearly = tk - 32e-9
    let tafter = tk + 15e-9
    meas tran vbefore find vtopd at=$&tbefore
    meas tran vearly find vtopd at=$&tearly
    meas tran vafter find vtopd at=$&tafter
    let drift = (vbefore - vearly) / 30e-9 * 17e-9
    let steps = steps + (vafter - vbefore - drift)
    meas tran current_p avg i(vleakp) from=$&window_start to=$&tbefore
    meas tran current_n avg i(vleakn) from=$&window_start to=$&tbefore
    let charge_p = charge_p + current_p * (tbefore - window_start)
    let charge_n = charge_n + current_n * (tbefore - window_start)
    let quiet = quiet + (tbefore - window_start)
    let window_start = tafter
    let k = k + 1
  end
  meas tran current_p avg i(vleakp) from=$&window_start to=$&tend
  meas tran current_n avg i(vleakn) from=$&window_start to=$&tend
  let ileakp = (charge_p + current_p * (tend - window_start)) / (quiet + tend - window_start)
  let ileakn = (charge_n + current_n * (tend - window_start)) / (quiet + tend - window_start)

  let droop_case = abs(vend - vstart - steps) / lsb
  let leakp_case = ileakp * 1e9
  let leakn_case = ileakn * 1e9
  set droop_text = "$&droop_case"
  set leakp_text = "$&leakp_case"
  set leakn_text = "$&leakn_case"
  setplot const
  let droop_case_lsb = $droop_text
  let leak_p_case_na = $leakp_text
  let leak_n_case_na = $leakn_text
  echo "case $&case: vd in the order 1.0, -1.0, mid-scale"
  print droop_case_lsb leak_p_case_na leak_n_case_na
  if droop_case_lsb > droop_lsb
    let droop_lsb = droop_case_lsb
    let leak_p_na = leak_p_case_na
    let leak_n_na = leak_n_case_na
  end
  destroy all
  let case = case + 1
end

* worst case and its leakage, positive from the switch into the top node
setplot const
print droop_lsb leak_p_na leak_n_na
.endc

.end
