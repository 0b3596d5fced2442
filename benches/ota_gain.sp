* OTA core DC gain across the output swing
* Operating point: DC, with two bench-side servos. The differential servo drives
* inp and inn through 50 ohm until (outp - outn) sits at the target level. The
* common-mode servo is an integrator that holds the CMFB sense node at
* vbcm + (vocm - vcm) through 10 Mohm, the steady state of the switched-capacitor
* sense, so the output common mode is the one the CMFB loop sets. The gain is read
* pin to pin at 10 Hz, where neither servo enters it. The clocking block, the
* flip-around network and the next-stage load are in place, and at DC the last two
* are only capacitors.
* A closing transient from power-down lets both servos go, so the network closes
* the loop as in the stage (D = 0). It gives the start-up, the power, the output
* common mode and the saturation margins of the amplify phase, read 1 ns before
* p2e falls, ahead of the kick that the next stage's top plates give the outputs.

.include stage/next_stage_load.spice

* The drawn core's own configuration lists only ota_core, so the schematic clocking
* and network come from these netlists there. Where they are listed cells, the
* sign-off supplies its own copies instead.
.include build/cells/clocking.spice
.include build/cells/flip_network.spice

* supplies and the 20 uA bias source
* vcore meters the core and the bias source, as the power rows do.
vvdd vdd 0 {vdd}
vcore vdd vdd_core 0
vbench vbench 0 {vdd}
iref gref 0 20u
xref gref gref vbench vbench sg13_lv_pmos w=4u l=2u ng=1 m=1
xsource ibias gref vdd_core vdd_core sg13_lv_pmos w=4u l=2u ng=1 m=1
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 50
vvrefp vrefp_src 0 0.85
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 0.35
rvrefn vrefn_src vrefn 50

* stage input, stepped to 0.25 V differential for the last four conversions
.param vstep=0.25 tstep=0.7u
vvinp vinp_src 0 pwl(0 0.6 {tstep} 0.6 {tstep+tedge} {0.6+vstep/2})
vvinn vinn_src 0 pwl(0 0.6 {tstep} 0.6 {tstep+tedge} {0.6-vstep/2})
rvinp vinp_src vinp 50
rvinn vinn_src vinn 50

* enable, CMFB reset and phases through 50 ohm with 100 ps edges
* The DC part starts them enabled and out of reset, the transient from power-down.
.param ten=100n trst=400n tedge=100p tper=100n en0={vdd} rst0=0
ven en_src 0 pwl(0 {en0} {ten} {en0} {ten+tedge} {vdd})
ren en_src bias_en 50
vrst rst_src 0 pwl(0 {rst0} {trst} {rst0} {trst+tedge} 0)
rrst rst_src cm_rst 50

* bench phases, buffered for the core and the network by the clocking block
* They start in amplify, so that no refresh capacitor floats at DC.
vp1 p1_src 0 pulse(0 {vdd} {tper} {tedge} {tedge} {46n-tedge} {tper})
rp1 p1_src p1 50
vp1e p1e_src 0 pulse(0 {vdd} {tper} {tedge} {tedge} {45n-tedge} {tper})
rp1e p1e_src p1e 50
vp2 p2_src 0 pulse({vdd} 0 96n {tedge} {tedge} {53n-tedge} {tper})
rp2 p2_src p2 50
vp2e p2e_src 0 pulse({vdd} 0 95n {tedge} {tedge} {54n-tedge} {tper})
rp2e p2e_src p2e 50

* complements for the next stage's switches
vp2b p2b_src 0 pulse(0 {vdd} 96n {tedge} {tedge} {53n-tedge} {tper})
rp2b p2b_src p2b 50
vp2eb p2eb_src 0 pulse(0 {vdd} 95n {tedge} {tedge} {54n-tedge} {tper})
rp2eb p2eb_src p2eb 50

* decisions held at D = 0
vqhi qhi_src 0 0
rqhi qhi_src qhi 50
vqlo qlo_src 0 {vdd}
rqlo qlo_src qlo 50

* differential servo and its target
* Its outputs stay within the rails. Driven below vss, a summing node turns on the
* network's top-plate NMOS and pulls vcmi with it, which gives a false operating point.
.param kdm=2 rdm=50
vtarget target 0 0
einp inp_src 0 vol='max(0, min(vdd, v(vcmi) - kdm*(v(outp)-v(outn)-v(target))))'
einn inn_src 0 vol='max(0, min(vdd, v(vcmi) + kdm*(v(outp)-v(outn)-v(target))))'
rinp inp_src inp_ac {rdm}
rinn inn_src inn_ac {rdm}
vacp inp_ac inp dc 0 ac 0.5
vacn inn_ac inn dc 0 ac -0.5

* common-mode servo onto the sense node
* Its integrator winds up to about -6e8 V in the power-down operating point that
* starts the transient, so a large resistor alone does not let it go. The
* transient sets gservo to zero as well.
.param rservo=10meg gservo=1u
gcm 0 cms_int cur='gservo*(v(xdut.vbcm) + 0.5*(v(outp)+v(outn)) - v(vcm) - v(xdut.xcmfb_cmsense))'
ccm cms_int 0 1u
rcmi cms_int 0 1e15
ecm cms_src 0 cms_int 0 1
rcm cms_src xdut.xcmfb_cmsense {rservo}

.nodeset v(inp)=0.45 v(inn)=0.45 v(outp)=0.6 v(outn)=0.6
xdut inp inn outp outn outp outn vcm vcmi ibias bias_en cm_rst p1i p1bi p2i p2bi vdd_core 0 ota_core

* clocking, flip-around network and next stage, the summing nodes crossed
xclocking p1 p1e p2 p2e bias_en qhi qlo p1i p1bi p1ei p1ebi p2i p2bi p2ei p2ebi
+ selp selpb sel0 sel0b seln selnb d_hi d_lo vdd 0 clocking
xnet vinp vinn inn inp outp outn vrefp vrefn vcm vcmi p1i p1bi p1ei p1ebi p2i p2bi
+ selp selpb sel0 sel0b seln selnb vdd 0 flip_network
xnext outp outn vcm p2 p2b p2e p2eb vdd 0 next_stage_load

* copies of the OTA nets for the replica devices
ecopy_vdd copy_vdd 0 vdd 0 1
ecopy_inp copy_inp 0 inp 0 1
ecopy_inn copy_inn 0 inn 0 1
ecopy_outp copy_outp 0 outp 0 1
ecopy_outn copy_outn 0 outn 0 1
ecopy_tail copy_tail 0 xdut.xota_tail 0 1
ecopy_xa copy_xa 0 xdut.xota_xa 0 1
ecopy_xb copy_xb 0 xdut.xota_xb 0 1
ecopy_o1a copy_o1a 0 xdut.xota_o1a 0 1
ecopy_o1b copy_o1b 0 xdut.xota_o1b 0 1
ecopy_ya copy_ya 0 xdut.xota_ya 0 1
ecopy_yb copy_yb 0 xdut.xota_yb 0 1
ecopy_vbn copy_vbn 0 xdut.vbn 0 1
ecopy_vbn2 copy_vbn2 0 xdut.vbn2 0 1
ecopy_vbnc copy_vbnc 0 xdut.vbnc 0 1
ecopy_vbpc copy_vbpc 0 xdut.vbpc 0 1
ecopy_vcmfb copy_vcmfb 0 xdut.vcmfb 0 1

* replica of each OTA device, biased at the node voltages of its original
* Vds - Vdsat is read on these, because the extracted core renumbers its devices.
xreplica_m0 copy_tail copy_vbn 0 0 sg13_lv_nmos w=320u l=1u ng=32 m=1
xreplica_m1a copy_xa copy_inp copy_tail 0 sg13_lv_nmos w=72u l=0.5u ng=12 m=1
xreplica_m1b copy_xb copy_inn copy_tail 0 sg13_lv_nmos w=72u l=0.5u ng=12 m=1
xreplica_m3a copy_o1a copy_vbnc copy_xa 0 sg13_lv_nmos w=192u l=0.75u ng=32 m=1
xreplica_m3b copy_o1b copy_vbnc copy_xb 0 sg13_lv_nmos w=192u l=0.75u ng=32 m=1
xreplica_m5a copy_o1a copy_vbpc copy_ya copy_vdd sg13_lv_pmos w=192u l=0.3u ng=24 m=1
xreplica_m5b copy_o1b copy_vbpc copy_yb copy_vdd sg13_lv_pmos w=192u l=0.3u ng=24 m=1
xreplica_m7a copy_ya copy_vcmfb copy_vdd copy_vdd sg13_lv_pmos w=128u l=0.5u ng=16 m=1
xreplica_m7b copy_yb copy_vcmfb copy_vdd copy_vdd sg13_lv_pmos w=128u l=0.5u ng=16 m=1
xreplica_m9a copy_outp copy_o1a copy_vdd copy_vdd sg13_lv_pmos w=220u l=0.75u ng=44 m=1
xreplica_m9b copy_outn copy_o1b copy_vdd copy_vdd sg13_lv_pmos w=220u l=0.75u ng=44 m=1
xreplica_m11a copy_outp copy_vbn2 0 0 sg13_lv_nmos w=96u l=2u ng=16 m=1
xreplica_m11b copy_outn copy_vbn2 0 0 sg13_lv_nmos w=96u l=2u ng=16 m=1

.control
* Allow 1000 Newton steps at DC, because fewer failed at ss_cold. How many that
* corner needs at the -0.25 V level moves with the order of the cells' devices.
option itl1=1000
set nmos_devices = ( m0 m1a m1b m3a m3b m11a m11b )
set pmos_devices = ( m5a m5b m7a m7b m9a m9b )
let gain_min = 1e3
let margin_min = 1e3
foreach device $nmos_devices $pmos_devices
  let margin_{$device} = 1e3
end

* gain and saturation margins at five output levels
* Each level is reached by altering the target source, without a reset, because
* the operating point from scratch did not always converge away from zero.
foreach level 0 0.25 0.5 -0.25 -0.5
  alter vtarget dc=$level
  op
  let vocm = 0.5*(v(outp)+v(outn))
  let vsg2 = 1e3*(v(vdd) - v(xdut.xota_o1a))
  echo "level $level V: outp $&v(outp) outn $&v(outn) vocm $&vocm vsg_m9a_mv $&vsg2"
  foreach device $nmos_devices
    let margin = 1e3*(@n.xreplica_{$device}.nsg13_lv_nmos[vds] - @n.xreplica_{$device}.nsg13_lv_nmos[vdss])
    let margin_{$device} = margin_{$device} - (margin_{$device} - margin)*(margin lt margin_{$device})
  end
  foreach device $pmos_devices
    let margin = 1e3*(@n.xreplica_{$device}.nsg13_lv_pmos[vds] - @n.xreplica_{$device}.nsg13_lv_pmos[vdss])
    let margin_{$device} = margin_{$device} - (margin_{$device} - margin)*(margin lt margin_{$device})
  end
  ac lin 1 10 10
  let gain_now = db(mag((v(outp)-v(outn))/(v(inp)-v(inn))))
  echo "level $level V: gain $&gain_now dB"
  if gain_now lt gain_min
    let gain_min = gain_now
  end
  destroy all
end
echo "gain_db = $&gain_min"

* least Vds - Vdsat of each OTA device over the five levels
foreach device $nmos_devices $pmos_devices
  let margin = margin_{$device}
  echo "vds_margin_{$device}_mv = $&margin"
  let margin_min = margin_min - (margin_min - margin)*(margin lt margin_min)
end
echo "dc_vds_margin_mv = $&margin_min"

* power-down, start-up and power, with both servos let go
alterparam rdm=1e12
alterparam rservo=1e15
alterparam gservo=0
alterparam en0=0
alterparam rst0=1.2
reset
save vdd vcore#branch outp outn xdut.vbn
foreach device $nmos_devices
  save @n.xreplica_{$device}.nsg13_lv_nmos[vds] @n.xreplica_{$device}.nsg13_lv_nmos[vdss]
end
foreach device $pmos_devices
  save @n.xreplica_{$device}.nsg13_lv_pmos[vds] @n.xreplica_{$device}.nsg13_lv_pmos[vdss]
end
tran 0.2n 1.1u 0 0.5n
let idd = i(vcore)
meas tran pd_current avg idd from=20n to=100n
let pd_ua = 1e6*pd_current
echo "pd_current_ua = $&pd_ua"
meas tran idd_on avg idd from=0.5u to=0.7u
let power = 1e3*idd_on*v(vdd)[0]
echo "power_mw = $&power"
let vcm_out = 0.5*(v(outp)+v(outn))

* settling, sampled at the end of each amplify phase with a zero residue
meas tran cm_final find vcm_out at=694n
meas tran vbn_final find v(xdut.vbn) at=694n
let cm_ns = 95
let bias_ns = 95
let cycle = 2
while cycle < 7
  let t_sample = cycle*100n + 94n
  meas tran cm_now find vcm_out at=$&t_sample
  meas tran vbn_now find v(xdut.vbn) at=$&t_sample
  if abs(cm_now - cm_final) gt 1m
    let cm_ns = t_sample*1e9 - 400 + 100
  end
  if abs(vbn_now - vbn_final) gt 1m
    let bias_ns = t_sample*1e9 - 100 + 100
  end
  let cycle = cycle + 1
end
echo "cm_settle_ns = $&cm_ns"
echo "bias_settle_ns = $&bias_ns"
echo "cm_final_v = $&cm_final"

* output common mode against vcm, both signs judged by size
let cm_error = 1e3*abs(cm_final - 0.6)
echo "cm_error_mv = $&cm_error"

* amplify-phase margins at a zero and a 0.5 V residue
let margin_stage = 1e3
foreach at 694n 1094n
  foreach device $nmos_devices
    meas tran drain find @n.xreplica_{$device}.nsg13_lv_nmos[vds] at=$at
    meas tran saturation find @n.xreplica_{$device}.nsg13_lv_nmos[vdss] at=$at
    let margin = 1e3*(drain - saturation)
    let margin_stage = margin_stage - (margin_stage - margin)*(margin lt margin_stage)
  end
  foreach device $pmos_devices
    meas tran drain find @n.xreplica_{$device}.nsg13_lv_pmos[vds] at=$at
    meas tran saturation find @n.xreplica_{$device}.nsg13_lv_pmos[vdss] at=$at
    let margin = 1e3*(drain - saturation)
    let margin_stage = margin_stage - (margin_stage - margin)*(margin lt margin_stage)
  end
end
let residue_now = v(outp) - v(outn)
meas tran residue find residue_now at=1094n
echo "amplify_residue_v = $&residue"
echo "amplify_vds_margin_mv = $&margin_stage"
let margin_all = margin_min - (margin_min - margin_stage)*(margin_stage lt margin_min)
echo "min_vds_margin_mv = $&margin_all"
.endc
.end
