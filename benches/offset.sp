* OTA core input offset in unity feedback
* Operating point: DC. The inputs sit at vcmi, 50 ohm away from sources that
* subtract (outp - outn) from their difference, which closes unity differential
* feedback at the OTA's own input common mode. A bench-side integrator holds the
* CMFB sense node at the steady switched-capacitor level vbcm + (vocm - vcm)
* through 10 Mohm. The offset
* is the differential input (inp - inn) in that loop, the input that nulls the
* output to within 1/A.

* supplies and the 20 uA bias source
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iref gref 0 20u
xref gref gref vbench vbench sg13_lv_pmos w=4u l=2u ng=1 m=1
xsource ibias gref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 50

* enabled, out of reset, amplify phase
ven bias_en 0 {vdd}
vrst cm_rst 0 0
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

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
rcm cms_src xdut.xcmfb_cmsense 10meg

.nodeset v(outp)=0.6 v(outn)=0.6
xdut inp inn outp outn outp outn vcm vcmi ibias bias_en cm_rst p1 p1b p2 p2b vdd 0 ota_core

.control
op
let offset = 1e3*(v(inp)-v(inn))
let out_cm = 0.5*(v(outp)+v(outn))
echo "out_cm_v = $&out_cm"
echo "offset_mv = $&offset"
.endc
.end
