* ==============================================================================
* comparator_noise.sp - comparator input-referred noise estimate
* ==============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/comparator.spice

.param vdd=1.2 vcm=0.5

* supplies and common mode
VDD    vdd   0  {vdd}
VCM    vcm   0  {vcm}

* noise copy: clock high, outputs held at their reset level, so the tail and
* input pair sit at the operating point of the integration phase
VDIFF  vdiff 0  dc 0 ac 1
EINP   inp   vcm  vdiff 0  0.5
EINN   inn   vcm  vdiff 0  -0.5
VXP    xp_hold  0  0
VXN    xn_hold  0  0
XNOISE inp inn vdd xp_hold xn_hold decp_noise decn_noise vdd 0  comparator
HOUT   out   0  VXP  1k
HOUTN  outn  0  VXN  1k

* timing copy: t_int runs from CLKC at VDD/2 until the output common mode reaches
* VDD/3, where the cross-coupled NMOS pair takes over
VCLK   clk   0  pwl(0 0 1n 0 1.1n {vdd})
VTP    tinp  0  {vcm+0.1m}
VTN    tinn  0  {vcm-0.1m}
XTIME  tinp tinn clk txp txn tdecp tdecn vdd 0  comparator
BCOMMON common  0  v = 0.5*(v(txp) + v(txn))

.options method=gear reltol=1e-4

.control
* 400 ns so that a slow pair is still timed (a pair at a tenth of its width takes
* 230 ns at slow); the 0.1 ns step cap keeps the crossing as fine as before
tran 10p 400n 0 0.1n
let supply = v(vdd)[0]
let half   = supply/2
let third  = supply/3
meas tran clock_at   when v(clk)=$&half rise=1
meas tran common_at  when v(common)=$&third rise=1
let t_int_ns = (common_at - clock_at)*1e9
let bandwidth = 1/(2*(common_at - clock_at))
print t_int_ns

* estimate from .noise, not a periodic noise analysis: input density integrated from 1 kHz to 1/(2 t_int)
noise v(out,outn) VDIFF dec 20 1k $&bandwidth
setplot noise2
let noise_uv = inoise_total*1e6
print noise_uv
.endc

.end
