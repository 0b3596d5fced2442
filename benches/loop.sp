* OTA core loop gain in the amplify phase
* Operating point: DC only. Bench resistors set the summing nodes (100 Mohm
* from each output, 10 Mohm to vcmi), and a noiseless integrator holds the CMFB
* sense node at vbcm + (vocm - vcm) through 10 Mohm. These paths have corners
* below 20 kHz, so the loop gain is read from 1 MHz up.
* ota_core is placed as one cell and both loops are broken at its outputs by
* Tian's double injection, pure in mode: a differential pair of runs (+/- at the
* two outputs) and a common-mode pair (+/+). The CMFB sense (senp, senn), the
* flip-around network and the next-stage load sit on the far side of the break.

.include stage/next_stage_load.spice

* supplies, references and the 20 uA bias source
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iref gref 0 20u
xref gref gref vbench vbench sg13_lv_pmos w=4u l=2u ng=1 m=1
xsource ibias gref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 50
vvrefp vrefp_src 0 0.85
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 0.35
rvrefn vrefn_src vrefn 50
vvin vin_src 0 0.6
rvinp vin_src vinp 50
rvinn vin_src vinn 50

* amplify phase: p2 high, DAC select sel0 high, everything else low
vhi hi_src 0 {vdd}
rhi hi_src hi 50
vlo lo_src 0 0
rlo lo_src lo 50

* core, network and next stage, the summing nodes crossed onto the OTA
xdut inp inn yp yn xp xn vcm vcmi ibias hi lo lo hi hi lo vdd 0 ota_core
xnet vinp vinn inn inp xp xn vrefp vrefn vcm vcmi lo hi lo hi hi lo
+ lo hi hi lo lo hi vdd 0 flip_network
xnext xp xn vcm hi lo hi lo vdd 0 next_stage_load

* DC setting of the summing nodes and the CMFB sense node
rfp xp inn 100meg noisy=0
rfn xn inp 100meg noisy=0
rgp inn vcmi 10meg noisy=0
rgn inp vcmi 10meg noisy=0
gcm 0 cms_int cur='1u*(v(xdut.vbcm) + 0.5*(v(xp)+v(xn)) - v(vcm) - v(xdut.xcmfb_cmsense))'
ccm cms_int 0 1u
rcmi cms_int 0 1e15
ecm cms_src 0 cms_int 0 1
rcm cms_src xdut.xcmfb_cmsense 10meg noisy=0

* Tian probes: series voltage and shunt current at each output
vzp xp yp dc 0 ac 0
vzn xn yn dc 0 ac 0
izp 0 xp dc 0 ac 0
izn 0 xn dc 0 ac 0
.control
save xp xn yp yn inp inn vcmi vzp#branch vzn#branch xdut.vcmfb xdut.xcmfb_cmsense
op
echo "op: yp $&v(yp) yn $&v(yn) inp $&v(inp) vcmi $&v(vcmi)"

* differential: voltage then current injection
alter vzp acmag=0.5
alter vzn acmag=-0.5
ac dec 20 1e6 1e10
let tv = -(v(yp)-v(yn))/(v(xp)-v(xn))
let bdm = (v(inp)-v(inn))/(v(xp)-v(xn))
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=0.5
alter izn acmag=-0.5
ac dec 20 1e6 1e10
let idp = -i(vzp)
let idn = -i(vzn)
let ti = -(idp-idn)/((idp+0.5)-(idn-0.5))
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac ugf_dm when tdm_db=0
meas ac ph_dm find tdm_ph when tdm_db=0
let pm_dm = 180 + ph_dm
let b = abs(ac1.bdm)
meas ac beta_1m find b at=1e6
let ugf_dm_mhz = ugf_dm/1e6
echo "beta = $&beta_1m"
echo "ugf_dm_mhz = $&ugf_dm_mhz"
echo "pm_dm_deg = $&pm_dm"

* common mode: voltage then current injection
alter izp acmag=0
alter izn acmag=0
alter vzp acmag=0.5
alter vzn acmag=0.5
ac dec 20 1e6 1e10
let tvc = -(v(yp)+v(yn))/(v(xp)+v(xn))

* CMFB diode pole, where the sense-to-vcmfb gain falls 3 dB below its 1 MHz value
let diode_gain = db(v(xdut.vcmfb)/v(xdut.xcmfb_cmsense))
let diode_drop = diode_gain - diode_gain[0]
meas ac cm_pole when diode_drop=-3.0103
let cm_pole_mhz = cm_pole/1e6
echo "cm_pole_mhz = $&cm_pole_mhz"

alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
ac dec 20 1e6 1e10
let icp = -i(vzp)
let icn = -i(vzn)
let tic = -(icp+icn)/((icp+0.5)+(icn+0.5))
let tcm = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac ugf_cm when tcm_db=0
meas ac ph_cm find tcm_ph when tcm_db=0
let pm_cm = 180 + ph_cm
let ugf_cm_mhz = ugf_cm/1e6
let pole_ratio = ac3.cm_pole_mhz/ugf_cm_mhz
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "cm_pole_ratio = $&pole_ratio"
echo "pm_cm_deg = $&pm_cm"

* write both loop gains for the datasheet plot
let dm_db = ac2.tdm_db
let dm_ph = ac2.tdm_ph
let cm_db = tcm_db
let cm_ph = tcm_ph
set wr_singlescale
set wr_vecnames
wrdata loop.txt dm_db dm_ph cm_db cm_ph
.endc
.end
