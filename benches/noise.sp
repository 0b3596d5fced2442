* Output noise held by the next stage, an estimate
* Operating point: DC, with noiseless bench resistors setting the summing nodes
* (100 Mohm from each output, 10 Mohm to vcmi) and a noiseless integrator that
* holds the CMFB sense node at vbcm + (vocm - vcm) through 10 Mohm. Their corners
* sit below 20 kHz, and the noise is integrated from 10 kHz to 100 GHz.
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figure is an estimate in two parts. The amplify phase is a
* .noise run with the network held in amplify and the next stage tracking, read
* by a noiseless probe of the charge on the next stage's capacitors. The
* sampling phase leaves kT/(beta Cf) a side at the output, with beta measured
* here. extract.noise groups the devices, keeps the next stage's own switches
* out of the stage figure, and prints each group's share.
* KLU breaks .noise, so the default sparse solver stays in use.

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
vvin vin_src 0 dc 0.6 ac 1
rvinp vin_src vinp 50
rvinn vin_src vinn 50

* amplify phase: p2 and p2e high, DAC select sel0 high, everything else low
vhi hi_src 0 {vdd}
rhi hi_src hi 50
vlo lo_src 0 0
rlo lo_src lo 50

.nodeset v(outp)=0.6 v(outn)=0.6
xdut inp inn corep coren outp outn vcm vcmi ibias hi lo lo hi hi lo vdd 0 ota_core
xnet vinp vinn inn inp outp outn vrefp vrefn vcm vcmi lo hi lo hi hi lo
+ lo hi hi lo lo hi vdd 0 flip_network
xnext outp outn vcm hi lo hi lo vdd 0 next_stage_load

* DC setting of the summing nodes and the CMFB sense node
rfp outp inn 100meg noisy=0
rfn outn inp 100meg noisy=0
rgp inn vcmi 10meg noisy=0
rgn inp vcmi 10meg noisy=0
gcm 0 cms_int cur='1u*(v(xdut.vbcm) + 0.5*(v(outp)+v(outn)) - v(vcm) - v(xdut.xcmfb_cmsense))'
ccm cms_int 0 1u
rcmi cms_int 0 1e15 noisy=0
ecm cms_src 0 cms_int 0 1
rcm cms_src xdut.xcmfb_cmsense 10meg noisy=0

* Held differential voltage: each side's charge over its Cs + Cf, the bottom
* plates against the top plate that p2e will open
ehold held 0 vol='0.5*(v(xnext.bs_p) + v(xnext.bf_p)) - v(xnext.top_p)
+ - 0.5*(v(xnext.bs_n) + v(xnext.bf_n)) + v(xnext.top_n)'

* series probes at the core's outputs, shorts but for the feedback factor
vzp outp corep dc 0 ac 0
vzn outn coren dc 0 ac 0

* one Cf on a resistor: its noise is kT/Cf at this corner
vktc ktc_src 0 dc 0 ac 1
rktc ktc_src ktc 1k
xcktc ktc 0 cap_cmim w=20u l=20u m=1

* a fully-on CMOS switch, a poly resistor and an ideal resistor, each on 1 pF
vsw sw_src 0 dc 0.6 ac 1
xswn sw_src hi sw 0 sg13_lv_nmos w=16u l=0.45u ng=4 m=1
xswp sw_src lo sw vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
csw sw 0 1p
vpoly poly_src 0 dc 0.6 ac 1
xpoly poly_src poly 0 rppd w=1u l=2u
cpoly poly 0 1p
vres res_src 0 dc 0.6 ac 1
rres res_src res 800
cres res 0 1p

.control
op
echo "op: outp $&v(outp) outn $&v(outn) inp $&v(inp) vcmi $&v(vcmi)"

* feedback factor at 1 MHz
alter vzp acmag=0.5
alter vzn acmag=-0.5
ac lin 1 1meg 1meg
let beta_1m = abs((v(inp)-v(inn))/(v(outp)-v(outn)))
echo "beta = $&beta_1m"
alter vzp acmag=0
alter vzn acmag=0

* amplify-phase noise on the held charge, every device integrated
noise v(held) vvin dec 20 10k 100g 1
setplot noise2
let held_uv = 1e6*onoise_total
echo "held_uv = $&held_uv"

* kT/Cf of one Cf
noise v(ktc) vktc dec 20 1k 100g 1
setplot noise4
let cf_ktc_uv = 1e6*onoise_total
echo "cf_ktc_uv = $&cf_ktc_uv"

* fully-on switch and poly resistor against an ideal resistor
noise v(sw) vsw dec 20 1k 1t 1
setplot noise6
let sw_total = onoise_total
noise v(poly) vpoly dec 20 1k 1t 1
setplot noise8
let poly_total = onoise_total
noise v(res) vres dec 20 1k 1t 1
setplot noise10
let switch_ratio = noise6.sw_total/onoise_total
let poly_ratio = noise8.poly_total/onoise_total
echo "switch_noise_ratio = $&switch_ratio"
echo "poly_noise_ratio = $&poly_ratio"

* write the device totals with the terms for extract.noise
setplot noise2
let beta = ac1.beta_1m
let cf_ktc = noise4.onoise_total
let switch_noise_ratio = noise10.switch_ratio
let poly_noise_ratio = noise10.poly_ratio
set filetype=ascii
write noise_held.raw
.endc
.end
