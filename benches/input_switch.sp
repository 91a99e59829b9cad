* input_switch.sp - input path of the C4 bottom-plate driver

* hand runs only: the sign-off tool supplies models, cells and temperature
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/cdac_input_switch.spice
.param vdd=1.2 vrefp=1.0 vrefn=0 vcm=0.5

* ------------------------------------------------------------------------------
* Supplies, references and input
* ------------------------------------------------------------------------------

vdd    vdd   0  {vdd}
vvrefp refp  0  {vrefp}
vvcm   cms   0  {vcm}
vvrefn refn  0  {vrefn}
rrefp  refp  vrefp  20
rcm    cms   vcm    20
rrefn  refn  vrefn  20

* one side of a full-scale 50 kHz sine, from mid-scale at its steepest
vvin   ins   0  sin({vcm} 0.5 50k)
rin    ins   vin  500

* ------------------------------------------------------------------------------
* Control plan, 200 ohm and 200 ps edges
* ------------------------------------------------------------------------------

* 0 to 5.0 us: tracking the sine. 5.0 us: sample, plate to VCM. 5.1 us:
* VREFP. 5.2 us: VCM. 5.3 us: tracking again from VCM near the sine's peak.
* 5.6 us: DN rises while tracking, as in the test mode for C4. 5.8 us: SAMPLE
* falls with DN high. 5.9 us: DN falls, plate to VCM.
vsam   sams  0  pwl(0 {vdd} 5.0u {vdd} 5.0002u 0 5.3u 0 5.3002u {vdd} 5.8u {vdd} 5.8002u 0)
vups   ups   0  pwl(0 0 5.1u 0 5.1002u {vdd} 5.2u {vdd} 5.2002u 0)
vdns   dns   0  pwl(0 0 5.6u 0 5.6002u {vdd} 5.9u {vdd} 5.9002u 0)
rsam   sams  sample  200
rup    ups   up  200
rdn    dns   dn  200

* ------------------------------------------------------------------------------
* Driver and C4 load
* ------------------------------------------------------------------------------

xdut   up dn bot vrefp vcm vrefn vdd 0 sample vin  cdac_input_switch

* 3 units as in C4, top plate on a VCM-level source of the reference impedance
xc1    top bot  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc2    top bot  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc3    top bot  cap_cmim w=3.6e-6 l=3.6e-6 m=1
vtop   tops  0  {vcm}
rtop   tops  top  20

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(sample) v(up) v(dn) v(bot) v(vin) v(vdd) v(vcm) v(vrefn) i(vdd) i(vvrefp) i(vvcm) i(vvrefn) i(vvin)
tran 0.1n 6.1u

let half = vecmax(v(vdd)) / 2

* Tracking: the plate's lag behind the input on the sine's steepest quarter.
* The sample takes about a tenth of it (C4 against the rest of C_T).
let lag = abs(v(vin) - v(bot))
meas tran lag_max max lag from=0.5u to=5.0u
let track_error_mv = lag_max * 1e3

* Plate within 0.1 mV of the input after tracking starts from VCM near 1.0 V
meas tran t_open    when v(sample)=$&half rise=1
meas tran t_settled when lag=1e-4 fall=last from=5.3u to=5.59u
let track_settle_ns = (t_settled - t_open) * 1e9

* Plate at VCM after the sample and at VREFN after DN in the test-mode step
meas tran bot_vcm   find v(bot) at=5.09u
meas tran bot_vrefn find v(bot) at=5.79u
let vcm_error_mv   = abs(bot_vcm - v(vcm)[length(v(vcm)) - 1]) * 1e3
let vrefn_error_mv = abs(bot_vrefn - v(vrefn)[length(v(vrefn)) - 1]) * 1e3

* Charge that one source gives while another takes it, at each change of
* path, as in the bottom-plate driver's bench; the input counts as a source
let drawn_p = -i(vvrefp)
let drawn_c = -i(vvcm)
let drawn_n = -i(vvrefn)
let drawn_i = -i(vvin)
let source  = (drawn_p + abs(drawn_p) + drawn_c + abs(drawn_c) + drawn_n + abs(drawn_n) + drawn_i + abs(drawn_i)) / 2
let sink    = (abs(drawn_p) - drawn_p + abs(drawn_c) - drawn_c + abs(drawn_n) - drawn_n + abs(drawn_i) - drawn_i) / 2
let through = (source + sink - abs(source - sink)) / 2
meas tran q_sample integ through from=4.999u to=5.05u
meas tran q_track  integ through from=5.299u to=5.35u
meas tran q_test   integ through from=5.599u to=5.65u
let overlap_sample_fc = q_sample * 1e15
let overlap_track_fc  = q_track * 1e15
let overlap_test_fc   = q_test * 1e15

* Supply current while the input path is closed and nothing moves
meas tran i_tracking avg i(vdd) from=3u to=4u
let tracking_supply_na = abs(i_tracking) * 1e9

print track_error_mv track_settle_ns vcm_error_mv vrefn_error_mv
print overlap_sample_fc overlap_track_fc overlap_test_fc tracking_supply_na
.endc
.end
