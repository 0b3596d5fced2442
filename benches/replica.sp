* vbcm replica loop gain
* Operating point: DC, set as in the offset bench, whose unity feedback and
* CMFB sense servo stay outside the replica loop.
* The loop closes inside the bias (vbcm, Mcr, Mdr, M7r, M9r, vbcm) with no node
* to break, so its return ratio is read by Blackman's impedance relation at vbcm,
* T = Z0/Zcl - 1. Zcl is the impedance that a 1 A AC current into vbcm sees, and
* Z0 the same with ndr held at AC ground by 1 F, which kills the gain of M7r and
* leaves the DC point alone. The short-circuit return ratio is taken as zero,
* because with vbcm shorted only the gate-drain capacitance of M7r carries a
* signal back to ndr. The loop is read in amplify, where the refresh capacitors
* load vbcm, and in sampling, where they do not.

* supplies and the 20 uA bias source
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iref gref 0 20u
xref gref gref vbench vbench sg13_lv_pmos w=4u l=2u ng=1 m=1
xsource ibias gref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 50

* enabled and out of reset, phases through 50 ohm, starting in amplify
ven en_src 0 {vdd}
ren en_src bias_en 50
vrst rst_src 0 0
rrst rst_src cm_rst 50
vp1 p1_src 0 0
rp1 p1_src p1 50
vp1b p1b_src 0 {vdd}
rp1b p1b_src p1b 50
vp2 p2_src 0 {vdd}
rp2 p2_src p2 50
vp2b p2b_src 0 0
rp2b p2b_src p2b 50

* unity differential feedback
einp inp_src 0 vol='v(vcmi) - 0.5*(v(outp)-v(outn))'
einn inn_src 0 vol='v(vcmi) + 0.5*(v(outp)-v(outn))'
rinp inp_src inp 50
rinn inn_src inn 50

* common-mode servo onto the CMFB sense node
gcm 0 cms_int cur='1u*(v(xdut.vbcm) + 0.5*(v(outp)+v(outn)) - v(vcm) - v(xdut.xcmfb_cmsense))'
ccm cms_int 0 1u
rcmi cms_int 0 1e15
ecm cms_src 0 cms_int 0 1
rcm cms_src xdut.xcmfb_cmsense 10meg noisy=0

.nodeset v(outp)=0.6 v(outn)=0.6
xdut inp inn outp outn outp outn vcm vcmi ibias bias_en cm_rst p1 p1b p2 p2b vdd 0 ota_core

* current probe into vbcm, and the AC ground on ndr, open until it is altered
iprobe 0 xdut.vbcm dc 0 ac 1
cdead xdut.xbias_ndr 0 1e-18

.control
save vdd xdut.vbcm xdut.xbias_ndr xdut.xbias_o1r

* amplify phase
op
let vddv = v(vdd)
set vdd_level = $&vddv
echo "op amplify: vbcm $&v(xdut.vbcm) ndr $&v(xdut.xbias_ndr) o1r $&v(xdut.xbias_o1r)"
ac dec 20 100 1e10
alter cdead = 1
ac dec 20 100 1e10
let t = ac2.v(xdut.vbcm)/ac1.v(xdut.vbcm) - 1
let t_db = db(t)
let t_ph = 180/pi*cph(t)
meas ac ugf_amp when t_db=0
meas ac ph_amp find t_ph when t_db=0
meas ac gain_amp find t_db at=100
meas ac start_amp find t_ph at=100
let pm_amplify = 180 + ph_amp
let ugf_amplify = ugf_amp/1e6
alter cdead = 1e-18

* sampling phase
alter vp1 dc = $vdd_level
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $vdd_level
op
echo "op sampling: vbcm $&v(xdut.vbcm) ndr $&v(xdut.xbias_ndr) o1r $&v(xdut.xbias_o1r)"
ac dec 20 100 1e10
alter cdead = 1
ac dec 20 100 1e10
let t = ac4.v(xdut.vbcm)/ac3.v(xdut.vbcm) - 1
let t_db = db(t)
let t_ph = 180/pi*cph(t)
meas ac ugf_smp when t_db=0
meas ac ph_smp find t_ph when t_db=0
meas ac gain_smp find t_db at=100
meas ac start_smp find t_ph at=100
let pm_sampling = 180 + ph_smp
let ugf_sampling = ugf_smp/1e6

echo "gain_amplify_db = $&ac2.gain_amp"
echo "ugf_amplify_mhz = $&ac2.ugf_amplify"
echo "pm_amplify_deg = $&ac2.pm_amplify"
echo "gain_sampling_db = $&gain_smp"
echo "ugf_sampling_mhz = $&ugf_sampling"
echo "pm_sampling_deg = $&pm_sampling"
let pm = ac2.pm_amplify
if pm_sampling < pm
  let pm = pm_sampling
end

* print the margin only for negative feedback, which starts near 0 deg
let start_worst = max(abs(ac2.start_amp), abs(start_smp))
if start_worst < 90
  echo "pm_deg = $&pm"
else
  echo "replica: the loop phase starts $&start_worst deg from 0, so the loop is not negative feedback"
end

* write both loop gains for the datasheet plot
let amplify_db = ac2.t_db
let amplify_ph = ac2.t_ph
let sampling_db = t_db
let sampling_ph = t_ph
set wr_singlescale
set wr_vecnames
wrdata replica.txt amplify_db amplify_ph sampling_db sampling_ph
.endc
.end
