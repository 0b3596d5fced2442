* OTA core static error across the output swing
* Operating point: DC, with the two bench-side servos of the ota_gain bench. The
* differential servo drives inp and inn through 50 ohm until (outp - outn) sits at
* the target, and an integrator holds the CMFB sense node at vbcm + (vocm - vcm)
* through 10 Mohm. The input that holds each level, read pin to pin, is the OTA's
* static error there, offset included. The network and next stage are in place
* in the amplify phase with D = 0, and at DC they are only capacitors.

.include stage/next_stage_load.spice

* supplies and the 20 uA bias source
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

* enabled, out of reset, amplify phase
vhi hi_src 0 {vdd}
rhi hi_src hi 50
vlo lo_src 0 0
rlo lo_src lo 50

* differential servo and its target
* Its outputs stay within the rails, so that no summing node turns on a
* top-plate NMOS and drags vcmi.
.param kdm=2
vtarget target 0 0
einp inp_src 0 vol='max(0, min(vdd, v(vcmi) - kdm*(v(outp)-v(outn)-v(target))))'
einn inn_src 0 vol='max(0, min(vdd, v(vcmi) + kdm*(v(outp)-v(outn)-v(target))))'
rinp inp_src inp 50
rinn inn_src inn 50

* common-mode servo onto the sense node
gcm 0 cms_int cur='1u*(v(xdut.vbcm) + 0.5*(v(outp)+v(outn)) - v(vcm) - v(xdut.xcmfb_cmsense))'
ccm cms_int 0 1u
rcmi cms_int 0 1e15
ecm cms_src 0 cms_int 0 1
rcm cms_src xdut.xcmfb_cmsense 10meg

.nodeset v(inp)=0.45 v(inn)=0.45 v(outp)=0.6 v(outn)=0.6
xdut inp inn outp outn outp outn vcm vcmi ibias hi lo lo hi hi lo vdd 0 ota_core

* network and next stage, the summing nodes crossed as in the stage
xnet vinp vinn inn inp outp outn vrefp vrefn vcm vcmi lo hi lo hi hi lo
+ lo hi hi lo lo hi vdd 0 flip_network
xnext outp outn vcm hi lo hi lo vdd 0 next_stage_load

.control
* Allow 1000 Newton steps, as the ota_gain bench does at ss_cold
option itl1=1000

* step the target from zero outward without a reset
* Each line gives the target, the output and the input that holds it, in volts.
foreach level 0 0.25 0.5 -0.25 -0.5
  alter vtarget dc=$level
  op
  let vout = v(outp) - v(outn)
  let vid = v(inp) - v(inn)
  echo "gain_point $level $&vout $&vid"
  destroy all
end
.endc
.end
