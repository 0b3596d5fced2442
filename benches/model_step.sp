* OTA core and network, four single conversions
* Operating point: DC in the amplify phase, with the two bench-side servos of the
* ota_gain bench. The differential servo drives the summing nodes through 50 ohm
* until the output is zero, and an integrator holds the CMFB sense node at
* vbcm + (vocm - vcm) through 10 Mohm. The differential servo lets go at 0.5 ns;
* the integrator's time constant is seconds, so it stays put through the 100 ns
* transient that follows. The network then samples from 4 ns to 49 ns and
* amplifies from 53 ns, and the residue is read 46 ns after p2 rises, as the
* stage reads it. The first two conversions sample +0.25 V and -0.25 V with D
* held at 0, a 0.5 V step at the output. The last two sample +0.46875 V and
* +0.15625 V with D held at +1, which sets the curve of the sampling error and
* the reference.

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

* differential input and decision of each conversion
.param vdiff=0.25 dhigh=0
vvinp vinp_src 0 {0.6+vdiff/2}
rvinp vinp_src vinp 50
vvinn vinn_src 0 {0.6-vdiff/2}
rvinn vinn_src vinn 50

* enabled and out of reset
ven en_src 0 {vdd}
ren en_src bias_en 50
vrst rst_src 0 0
rrst rst_src cm_rst 50

* bench phases through 50 ohm with 100 ps edges, amplifying at t = 0
.param tedge=100p
vp1 p1_src 0 pwl(0 0 4n 0 {4n+tedge} {vdd} 50n {vdd} {50n+tedge} 0)
rp1 p1_src p1 50
vp1e p1e_src 0 pwl(0 0 4n 0 {4n+tedge} {vdd} 49n {vdd} {49n+tedge} 0)
rp1e p1e_src p1e 50
vp2 p2_src 0 pwl(0 {vdd} 1n {vdd} {1n+tedge} 0 53n 0 {53n+tedge} {vdd})
rp2 p2_src p2 50
vp2e p2e_src 0 pwl(0 {vdd} 1n {vdd} {1n+tedge} 0 53n 0 {53n+tedge} {vdd})
rp2e p2e_src p2e 50
vp2b p2b_src 0 pwl(0 0 1n 0 {1n+tedge} {vdd} 53n {vdd} {53n+tedge} 0)
rp2b p2b_src p2b 50
vp2eb p2eb_src 0 pwl(0 0 1n 0 {1n+tedge} {vdd} 53n {vdd} {53n+tedge} 0)
rp2eb p2eb_src p2eb 50

* decisions held at D = 0, or at D = +1 with dhigh = 1
vqhi qhi_src 0 {dhigh*vdd}
rqhi qhi_src qhi 50
vqlo qlo_src 0 {vdd}
rqlo qlo_src qlo 50

* differential servo, let go at 0.5 ns
* Its targets stay within the rails, so that no summing node turns on a
* top-plate NMOS and drags vcmi.
.param kdm=2
vservo servo 0 pwl(0 1 0.5n 1 0.6n 0)
einp inp_src 0 vol='max(0, min(vdd, v(vcmi) - kdm*(v(outp)-v(outn))))'
einn inn_src 0 vol='max(0, min(vdd, v(vcmi) + kdm*(v(outp)-v(outn))))'
binp 0 inp i='v(servo)*(v(inp_src)-v(inp))/50'
binn 0 inn i='v(servo)*(v(inn_src)-v(inn))/50'

* common-mode servo onto the sense node
gcm 0 cms_int cur='1u*(v(xdut.vbcm) + 0.5*(v(outp)+v(outn)) - v(vcm) - v(xdut.xcmfb_cmsense))'
ccm cms_int 0 1u
rcmi cms_int 0 1e15
ecm cms_src 0 cms_int 0 1
rcm cms_src xdut.xcmfb_cmsense 10meg

.nodeset v(inp)=0.45 v(inn)=0.45 v(outp)=0.6 v(outn)=0.6
xdut inp inn outp outn outp outn vcm vcmi ibias bias_en cm_rst p1i p1bi p2i p2bi vdd 0 ota_core

* clocking, flip-around network and next stage, the summing nodes crossed
xclocking p1 p1e p2 p2e bias_en qhi qlo p1i p1bi p1ei p1ebi p2i p2bi p2ei p2ebi
+ selp selpb sel0 sel0b seln selnb d_hi d_lo vdd 0 clocking
xnet vinp vinn inn inp outp outn vrefp vrefn vcm vcmi p1i p1bi p1ei p1ebi p2i p2bi
+ selp selpb sel0 sel0b seln selnb vdd 0 flip_network
xnext outp outn vcm p2 p2b p2e p2eb vdd 0 next_stage_load

.control
* Allow 1000 Newton steps at DC, as the ota_gain bench does at ss_cold
option itl1=1000
save outp outn vinp vinn vrefp vrefn p1e p2 vdd
set wr_singlescale
set wr_vecnames

* D = 0 from +0.25 V
tran 20p 100n 0 50p
let vres = v(outp) - v(outn)
let vin = v(vinp) - v(vinn)
let vref = v(vrefp) - v(vrefn)
let p1e = v(p1e)
let p2 = v(p2)
let vdd = v(vdd)
wrdata step_rise.txt vres vin vref p1e p2 vdd
destroy all

* D = 0 from -0.25 V
alterparam vdiff=-0.25
reset
tran 20p 100n 0 50p
let vres = v(outp) - v(outn)
let vin = v(vinp) - v(vinn)
let vref = v(vrefp) - v(vrefn)
let p1e = v(p1e)
let p2 = v(p2)
let vdd = v(vdd)
wrdata step_fall.txt vres vin vref p1e p2 vdd
destroy all

* D = +1 from +0.46875 V
alterparam vdiff=0.46875
alterparam dhigh=1
reset
tran 20p 100n 0 50p
let vres = v(outp) - v(outn)
let vin = v(vinp) - v(vinn)
let vref = v(vrefp) - v(vrefn)
let p1e = v(p1e)
let p2 = v(p2)
let vdd = v(vdd)
wrdata step_reference.txt vres vin vref p1e p2 vdd
destroy all

* D = +1 from +0.15625 V
alterparam vdiff=0.15625
reset
tran 20p 100n 0 50p
let vres = v(outp) - v(outn)
let vin = v(vinp) - v(vinn)
let vref = v(vrefp) - v(vrefn)
let p1e = v(p1e)
let p2 = v(p2)
let vdd = v(vdd)
wrdata step_reference_low.txt vres vin vref p1e p2 vdd
.endc
.end
