* cdac_weights.sp - weights and plate parasitics of the array alone

* hand runs only: scripts/cdac_weights.py replaces these lines with the
* sign-off tool's header and the extracted array
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/cdac_array.spice
.param vrefp=1.0 vrefn=0 vcm=0.5

* conversion steps of the bottom plates and the reference span
.csparam rise = {vrefp - vcm}
.csparam fall = {vcm - vrefn}
.csparam span = {vrefp - vrefn}

* ------------------------------------------------------------------------------
* Weights: top plates and LSB-side nodes float, one pair of bottom plates moves
* ------------------------------------------------------------------------------

* 100 Tohm gives the floating nodes a DC path and carries under 1e-7 of a
* unit's current at 1 MHz.
xfloat topp topn lsbp lsbn bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11
+ bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 0 0 cdac_array
rtopp topp 0 1e14
rtopn topn 0 1e14
rlsbp lsbp 0 1e14
rlsbn lsbn 0 1e14

vbp1  bp1  0 dc 0 ac 0
vbp2  bp2  0 dc 0 ac 0
vbp3  bp3  0 dc 0 ac 0
vbp4  bp4  0 dc 0 ac 0
vbp5  bp5  0 dc 0 ac 0
vbp6  bp6  0 dc 0 ac 0
vbp7  bp7  0 dc 0 ac 0
vbp8  bp8  0 dc 0 ac 0
vbp9  bp9  0 dc 0 ac 0
vbp10 bp10 0 dc 0 ac 0
vbp11 bp11 0 dc 0 ac 0
vbn1  bn1  0 dc 0 ac 0
vbn2  bn2  0 dc 0 ac 0
vbn3  bn3  0 dc 0 ac 0
vbn4  bn4  0 dc 0 ac 0
vbn5  bn5  0 dc 0 ac 0
vbn6  bn6  0 dc 0 ac 0
vbn7  bn7  0 dc 0 ac 0
vbn8  bn8  0 dc 0 ac 0
vbn9  bn9  0 dc 0 ac 0
vbn10 bn10 0 dc 0 ac 0
vbn11 bn11 0 dc 0 ac 0

* ------------------------------------------------------------------------------
* Capacitances: every port held, one plate node driven
* ------------------------------------------------------------------------------

* top plate driven; own bottom plates C1 to C7 on one source, the LSB-side node on another
xtopp tp_drive 0 tp_bridge 0 tp_own tp_own tp_own tp_own tp_own tp_own tp_own 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac_array
xtopn 0 tn_drive 0 tn_bridge 0 0 0 0 0 0 0 0 0 0 0
+ tn_own tn_own tn_own tn_own tn_own tn_own tn_own 0 0 0 0 0 0 cdac_array
vtp_drive  tp_drive  0 dc 0 ac 1
vtp_own    tp_own    0 dc 0 ac 0
vtp_bridge tp_bridge 0 dc 0 ac 0
vtn_drive  tn_drive  0 dc 0 ac 1
vtn_own    tn_own    0 dc 0 ac 0
vtn_bridge tn_bridge 0 dc 0 ac 0

* LSB-side node driven; C8 to C11 and the dummy on one source, the top plate on another
xlsbp lp_bridge 0 lp_drive 0 0 0 0 0 0 0 0 lp_own lp_own lp_own lp_own
+ 0 0 0 0 0 0 0 0 0 0 0 lp_own 0 cdac_array
xlsbn 0 ln_bridge 0 ln_drive 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 ln_own ln_own ln_own ln_own ln_own 0 cdac_array
vlp_drive  lp_drive  0 dc 0 ac 1
vlp_own    lp_own    0 dc 0 ac 0
vlp_bridge lp_bridge 0 dc 0 ac 0
vln_drive  ln_drive  0 dc 0 ac 1
vln_own    ln_own    0 dc 0 ac 0
vln_bridge ln_bridge 0 dc 0 ac 0

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

* A weight is the top-plate step of its side as the conversion makes it, the P
* bottom plate up from VCM to VREFP and the N plate down to VREFN, counted
* twice against the differential LSB of 2 (VREFP - VREFN) / 1024.
.control
set num_threads=1
let omega = 2 * pi * 1e6
let lsb = 2 * span / 1024
foreach k 1 2 3 4 5 6 7 8 9 10 11
  alter @vbp{$k}[acmag] = $&rise
  alter @vbn{$k}[acmag] = -$&fall
  ac lin 1 1meg 1meg
  let step_p = 2 * real(v(topp)) / lsb
  let step_n = -2 * real(v(topn)) / lsb
  set step_p_text = "$&step_p"
  set step_n_text = "$&step_n"
  setplot const
  let weight_p$k = $step_p_text
  let weight_n$k = $step_n_text
  print weight_p$k weight_n$k
  alter @vbp{$k}[acmag] = 0
  alter @vbn{$k}[acmag] = 0
end

* plate capacitances in fF; a plate's parasitic is all it holds besides its
* own bottom plates and the bridge
ac lin 1 1meg 1meg
foreach side p n
  let top_total  = -imag(i(vt{$side}_drive)) / omega * 1e15
  let top_own    = imag(i(vt{$side}_own)) / omega * 1e15
  let bridge     = imag(i(vt{$side}_bridge)) / omega * 1e15
  let lsb_total  = -imag(i(vl{$side}_drive)) / omega * 1e15
  let lsb_own    = imag(i(vl{$side}_own)) / omega * 1e15
  let lsb_other  = lsb_total - bridge
  let c_t        = top_own + bridge * lsb_other / (bridge + lsb_other)
  let top_par    = top_total - top_own - bridge
  let lsb_par    = lsb_total - lsb_own - bridge
  let top_share  = 100 * top_par / c_t
  let lsb_share  = 100 * lsb_par / lsb_own
  let bridge_cu  = bridge / (lsb_own / 16)
  echo "c_t_{$side}_ff = $&c_t"
  echo "top_parasitic_{$side}_ff = $&top_par"
  echo "lsb_parasitic_{$side}_ff = $&lsb_par"
  echo "top_parasitic_{$side}_pct = $&top_share"
  echo "lsb_parasitic_{$side}_pct = $&lsb_share"
  echo "bridge_{$side}_cu = $&bridge_cu"
end
.endc
.end
