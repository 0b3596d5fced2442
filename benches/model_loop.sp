* OTA core differential loop gain for the model
* Operating point: DC, set as in the loop bench. Resistors of 100 Mohm and 10 Mohm
* set the summing nodes, and an integrator holds the CMFB sense node through
* 10 Mohm, all with corners below 20 kHz, so the loop gain is read from 1 MHz.
* The loop is broken at the core's outputs by Tian's double injection, with the
* flip-around network in the amplify phase and the next stage on the far side.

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
save xp xn yp yn inp inn vzp#branch vzn#branch
op

* voltage injection, then current injection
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

* crossover, phase margin and feedback factor
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac ugf_dm when tdm_db=0
meas ac ph_dm find tdm_ph when tdm_db=0
let b = abs(ac1.bdm)
meas ac beta_1m find b at=1e6
let pm = 180 + ph_dm
let ugf_mhz = ugf_dm/1e6
echo "beta = $&beta_1m"
echo "loop_bw_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
.endc
.end
