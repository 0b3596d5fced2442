* OTA core output noise estimate in the amplify phase
* This is an estimate. ngspice has no periodic noise analysis and its devices
* are silent in transient, so the amplify-phase noise comes from .noise with the
* flip-around network held in amplify and the next stage in place, and the
* sampling noise is added as kT/C on Cs + Cf, doubled by the stage gain.
* Operating point: DC, with noiseless bench resistors setting the summing nodes
* (100 Mohm from each output, 10 Mohm to vcmi) and a noiseless integrator that
* holds the CMFB sense node at vbcm + (vocm - vcm) through 10 Mohm. Their corners sit below 20 kHz, and the noise is
* integrated from 10 kHz to 10 GHz.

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

* amplify phase: p2 high, DAC select sel0 high, everything else low
vhi hi_src 0 {vdd}
rhi hi_src hi 50
vlo lo_src 0 0
rlo lo_src lo 50

.nodeset v(outp)=0.6 v(outn)=0.6
xdut inp inn outp outn outp outn vcm vcmi ibias hi lo lo hi hi lo vdd 0 ota_core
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
rcmi cms_int 0 1e15
ecm cms_src 0 cms_int 0 1
rcm cms_src xdut.xcmfb_cmsense 10meg noisy=0

* Cs + Cf of one side on a resistor: its noise is kT/C at this corner
vktc ktc_src 0 dc 0 ac 1
rktc ktc_src ktc 1k
xcktc ktc 0 cap_cmim w=20u l=20u m=1
xcktc2 ktc 0 cap_cmim w=20u l=20u m=1

* a fully-on CMOS switch on 1 pF against a resistor on 1 pF
vsw sw_src 0 dc 0.6 ac 1
xswn sw_src hi sw 0 sg13_lv_nmos w=16u l=0.45u ng=4 m=1
xswp sw_src lo sw vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
csw sw 0 1p
vres res_src 0 dc 0.6 ac 1
rres res_src res 800
cres res 0 1p

.control
op
echo "op: outp $&v(outp) outn $&v(outn) inp $&v(inp) vcmi $&v(vcmi)"

* amplify-phase noise of the OTA core at the output
noise v(outp,outn) vvin dec 20 10k 10g 1
setplot noise2
let amp_uv = 1e6*onoise_total
echo "amplify_uv = $&amp_uv"

* sampling noise, kT/(Cs + Cf) a side, gain of two
noise v(ktc) vktc dec 20 1k 100g 1
setplot noise4
let sample_uv = 1e6*2*sqrt(2)*onoise_total
echo "sampling_uv = $&sample_uv"

* fully-on switch against a resistor, both on 1 pF
noise v(sw) vsw dec 20 1k 1t 1
setplot noise6
let sw_total = onoise_total
noise v(res) vres dec 20 1k 1t 1
setplot noise8
let switch_ratio = noise6.sw_total/onoise_total
echo "switch_noise_ratio = $&switch_ratio"

let total = sqrt(noise2.amp_uv^2 + noise4.sample_uv^2)
echo "output_uv = $&total"
.endc
.end
