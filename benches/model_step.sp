* OTA core and network, one conversion each way
* Operating point: DC in the sampling phase, where the top-plate switches tie the
* summing nodes to vcmi and the output reset shorts the outputs. An integrator
* holds the CMFB sense node through 10 Mohm; its time constant is seconds, so it
* stays put through each 56 ns transient. The network samples +0.25 V, then
* -0.25 V, and amplifies each with D held at 0, a 0.5 V step at the output read
* 46 ns after p2 rises, as the stage reads it.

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
vvinp vinp_src 0 0.725
rvinp vinp_src vinp 50
vvinn vinn_src 0 0.475
rvinn vinn_src vinn 50

* enabled and out of reset
ven en_src 0 {vdd}
ren en_src bias_en 50
vrst rst_src 0 0
rrst rst_src cm_rst 50

* bench phases through 50 ohm with 100 ps edges, sampling at t = 0
.param tedge=100p
vp1 p1_src 0 pwl(0 {vdd} 6n {vdd} {6n+tedge} 0)
rp1 p1_src p1 50
vp1e p1e_src 0 pwl(0 {vdd} 5n {vdd} {5n+tedge} 0)
rp1e p1e_src p1e 50
vp2 p2_src 0 pwl(0 0 9n 0 {9n+tedge} {vdd})
rp2 p2_src p2 50
vp2e p2e_src 0 pwl(0 0 9n 0 {9n+tedge} {vdd})
rp2e p2e_src p2e 50
vp2b p2b_src 0 pwl(0 {vdd} 9n {vdd} {9n+tedge} 0)
rp2b p2b_src p2b 50
vp2eb p2eb_src 0 pwl(0 {vdd} 9n {vdd} {9n+tedge} 0)
rp2eb p2eb_src p2eb 50

* decisions held at D = 0
vqhi qhi_src 0 0
rqhi qhi_src qhi 50
vqlo qlo_src 0 {vdd}
rqlo qlo_src qlo 50

* common-mode servo onto the sense node
gcm 0 cms_int cur='1u*(v(xdut.vbcm) + 0.5*(v(outp)+v(outn)) - v(vcm) - v(xdut.xcmfb_cmsense))'
ccm cms_int 0 1u
rcmi cms_int 0 1e15
ecm cms_src 0 cms_int 0 1
rcm cms_src xdut.xcmfb_cmsense 10meg

.nodeset v(outp)=0.6 v(outn)=0.6
xdut inp inn outp outn outp outn vcm vcmi ibias bias_en cm_rst p1i p1bi p2i p2bi vdd 0 ota_core

* clocking, flip-around network and next stage, the summing nodes crossed
xclocking p1 p1e p2 p2e bias_en qhi qlo p1i p1bi p1ei p1ebi p2i p2bi p2ei p2ebi
+ selp selpb sel0 sel0b seln selnb d_hi d_lo vdd 0 clocking
xnet vinp vinn inn inp outp outn vrefp vrefn vcm vcmi p1i p1bi p1ei p1ebi p2i p2bi
+ selp selpb sel0 sel0b seln selnb vdd 0 flip_network
xnext outp outn vcm p2 p2b p2e p2eb vdd 0 next_stage_load

.control
save outp outn vinp vinn p1e p2 vdd
set wr_singlescale
set wr_vecnames

* step up from +0.25 V, then down from -0.25 V
foreach side rise fall
  tran 20p 56n 0 50p
  let vres = v(outp) - v(outn)
  let vin = v(vinp) - v(vinn)
  let p1e = v(p1e)
  let p2 = v(p2)
  let vdd = v(vdd)
  wrdata step_{$side}.txt vres vin p1e p2 vdd
  destroy all
  alter vvinp dc=0.475
  alter vvinn dc=0.725
end
.endc
.end
