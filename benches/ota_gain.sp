* OTA core DC gain across the output swing
* Operating point: DC, with two bench-side servos. The differential servo drives
* inp and inn through 50 ohm until (outp - outn) sits at the target level. The
* common-mode servo stands in for the refreshed sense capacitors and feeds the
* CMFB sense node through 100 Mohm. The gain is read pin to pin at 10 Hz, so
* neither servo enters it. A closing transient from power-down, with the phases
* running, gives the power-down current, the start-up and the power.

* supplies and the 20 uA bias source
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iref gref 0 20u
xref gref gref vbench vbench sg13_lv_pmos w=4u l=2u ng=1 m=1
xsource ibias gref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 50

* enable, CMFB reset and phases through 50 ohm with 100 ps edges
* The DC part starts them enabled and out of reset, the transient from power-down.
.param ten=200n trst=500n tedge=100p tper=100n en0={vdd} rst0=0
ven en_src 0 pwl(0 {en0} {ten} {en0} {ten+tedge} {vdd})
ren en_src bias_en 50
vrst rst_src 0 pwl(0 {rst0} {trst} {rst0} {trst+tedge} 0)
rrst rst_src cm_rst 50
* The phases start in amplify, so no refresh capacitor floats at DC.
vp1 p1_src 0 pulse(0 {vdd} {tper} {tedge} {tedge} {46n-tedge} {tper})
rp1 p1_src p1 50
vp1b p1b_src 0 pulse({vdd} 0 {tper} {tedge} {tedge} {46n-tedge} {tper})
rp1b p1b_src p1b 50
vp2 p2_src 0 pulse({vdd} 0 96n {tedge} {tedge} {53n-tedge} {tper})
rp2 p2_src p2 50
vp2b p2b_src 0 pulse(0 {vdd} 96n {tedge} {tedge} {53n-tedge} {tper})
rp2b p2b_src p2b 50

* differential servo and its target
.param target=0 kdm=2
einp inp_src 0 vol='v(vcmi) - kdm*(v(outp)-v(outn)-target)'
einn inn_src 0 vol='v(vcmi) + kdm*(v(outp)-v(outn)-target)'
rinp inp_src inp_ac 50
rinn inn_src inn_ac 50
vacp inp_ac inp dc 0 ac 0.5
vacn inn_ac inn dc 0 ac -0.5

* common-mode servo onto the CMFB sense node
.param rservo=100meg
ecm cms_src 0 vol='v(xdut.vbcm) + 10*(0.5*(v(outp)+v(outn)) - v(vcm))'
rcm cms_src xdut.cmsense {rservo}

* next-stage share of the output load
cloadp outp 0 0.6p
cloadn outn 0 0.6p

.nodeset v(outp)={0.6+target/2} v(outn)={0.6-target/2}
xdut inp inn outp outn vcm vcmi ibias bias_en cm_rst p1 p1b p2 p2b vdd 0 ota_core

.control
let gain_min = 1e3
let margin_min = 1e3

* gain at five output levels
foreach level -0.5 -0.25 0 0.25 0.5
  alterparam target=$level
  reset
  op
  let vsg2 = 1e3*@n.xdut.xm9a.nsg13_lv_pmos[vgs]
  echo "level $level V: outp $&v(outp) outn $&v(outn) vsg_m9a_mv $&vsg2"
  ac lin 1 10 10
  let gain_now = db(mag((v(outp)-v(outn))/(v(inp)-v(inn))))
  echo "level $level V: gain $&gain_now dB"
  if gain_now lt gain_min
    let gain_min = gain_now
  end
  destroy all
end
echo "gain_db = $&gain_min"

* saturation margins (Vds - Vdsat, mV) at both ends of the swing
foreach level -0.5 0.5
  alterparam target=$level
  reset
  op
  if $level < 0
    set side = neg
  else
    set side = pos
  end
  let margin = 1e3*(@n.xdut.xm0.nsg13_lv_nmos[vds] - @n.xdut.xm0.nsg13_lv_nmos[vdss])
  echo "vov_margin_m0_$side = $&margin"
  let margin_min = margin_min - (margin_min - margin)*(margin lt margin_min)
  let margin = 1e3*(@n.xdut.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xm1a.nsg13_lv_nmos[vdss])
  echo "vov_margin_m1a_$side = $&margin"
  let margin_min = margin_min - (margin_min - margin)*(margin lt margin_min)
  let margin = 1e3*(@n.xdut.xm1b.nsg13_lv_nmos[vds] - @n.xdut.xm1b.nsg13_lv_nmos[vdss])
  echo "vov_margin_m1b_$side = $&margin"
  let margin_min = margin_min - (margin_min - margin)*(margin lt margin_min)
  let margin = 1e3*(@n.xdut.xm3a.nsg13_lv_nmos[vds] - @n.xdut.xm3a.nsg13_lv_nmos[vdss])
  echo "vov_margin_m3a_$side = $&margin"
  let margin_min = margin_min - (margin_min - margin)*(margin lt margin_min)
  let margin = 1e3*(@n.xdut.xm3b.nsg13_lv_nmos[vds] - @n.xdut.xm3b.nsg13_lv_nmos[vdss])
  echo "vov_margin_m3b_$side = $&margin"
  let margin_min = margin_min - (margin_min - margin)*(margin lt margin_min)
  let margin = 1e3*(@n.xdut.xm5a.nsg13_lv_pmos[vds] - @n.xdut.xm5a.nsg13_lv_pmos[vdss])
  echo "vov_margin_m5a_$side = $&margin"
  let margin_min = margin_min - (margin_min - margin)*(margin lt margin_min)
  let margin = 1e3*(@n.xdut.xm5b.nsg13_lv_pmos[vds] - @n.xdut.xm5b.nsg13_lv_pmos[vdss])
  echo "vov_margin_m5b_$side = $&margin"
  let margin_min = margin_min - (margin_min - margin)*(margin lt margin_min)
  let margin = 1e3*(@n.xdut.xm7a.nsg13_lv_pmos[vds] - @n.xdut.xm7a.nsg13_lv_pmos[vdss])
  echo "vov_margin_m7a_$side = $&margin"
  let margin_min = margin_min - (margin_min - margin)*(margin lt margin_min)
  let margin = 1e3*(@n.xdut.xm7b.nsg13_lv_pmos[vds] - @n.xdut.xm7b.nsg13_lv_pmos[vdss])
  echo "vov_margin_m7b_$side = $&margin"
  let margin_min = margin_min - (margin_min - margin)*(margin lt margin_min)
  let margin = 1e3*(@n.xdut.xm9a.nsg13_lv_pmos[vds] - @n.xdut.xm9a.nsg13_lv_pmos[vdss])
  echo "vov_margin_m9a_$side = $&margin"
  let margin_min = margin_min - (margin_min - margin)*(margin lt margin_min)
  let margin = 1e3*(@n.xdut.xm9b.nsg13_lv_pmos[vds] - @n.xdut.xm9b.nsg13_lv_pmos[vdss])
  echo "vov_margin_m9b_$side = $&margin"
  let margin_min = margin_min - (margin_min - margin)*(margin lt margin_min)
  let margin = 1e3*(@n.xdut.xm11a.nsg13_lv_nmos[vds] - @n.xdut.xm11a.nsg13_lv_nmos[vdss])
  echo "vov_margin_m11a_$side = $&margin"
  let margin_min = margin_min - (margin_min - margin)*(margin lt margin_min)
  let margin = 1e3*(@n.xdut.xm11b.nsg13_lv_nmos[vds] - @n.xdut.xm11b.nsg13_lv_nmos[vdss])
  echo "vov_margin_m11b_$side = $&margin"
  let margin_min = margin_min - (margin_min - margin)*(margin lt margin_min)
  destroy all
end
echo "min_vds_margin_mv = $&margin_min"

* power-down, start-up and power, with the servos let go
alterparam target=0
alterparam kdm=0
alterparam rservo=1e15
alterparam en0=0
alterparam rst0=1.2
reset
save vdd vvdd#branch outp outn vcmi xdut.vbn xdut.vbnc xdut.vbpc xdut.vcmfb
tran 0.2n 1.5u 0 0.5n
let idd = -i(vvdd)
meas tran pd_current avg idd from=100n to=200n
let pd_ua = 1e6*pd_current
echo "pd_current_ua = $&pd_ua"
meas tran idd_on avg idd from=1.3u to=1.5u
let power = 1e3*idd_on*v(vdd)[0]
echo "power_mw = $&power"
let vcm_out = 0.5*(v(outp)+v(outn))

* settling, sampled at the end of each amplify phase
meas tran cm_final find vcm_out at=1495n
meas tran vbn_final find v(xdut.vbn) at=1495n
let cm_ns = 95
let bias_ns = 95
let cycle = 2
while cycle < 15
  let t_sample = cycle*100n + 95n
  meas tran cm_now find vcm_out at=$&t_sample
  meas tran vbn_now find v(xdut.vbn) at=$&t_sample
  if abs(cm_now - cm_final) gt 1m
    let cm_ns = t_sample*1e9 - 500 + 100
  end
  if abs(vbn_now - vbn_final) gt 1m
    let bias_ns = t_sample*1e9 - 200 + 100
  end
  let cycle = cycle + 1
end
echo "cm_settle_ns = $&cm_ns"
echo "bias_settle_ns = $&bias_ns"
echo "cm_final_v = $&cm_final"
.endc
.end
