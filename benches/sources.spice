* firmdac bench sources

.param tper=100n tedge=100p vcm=0.6 vrefh=0.25 tdelay=10n

* metered supply: the macro's vdd pin and the ibias source
* The mirror's reference branch sits on vbench, so it is not metered. Both
* supplies ramp up in 2 ns, because the runs start from power-up with uic.
vvdd vdd 0 pwl(0 0 2n {vdd})
vbench vbench 0 pwl(0 0 2n {vdd})

* 20 uA ibias from a PMOS mirror on the metered supply
iref gref 0 20u
xref gref gref vbench vbench sg13_lv_pmos w=4u l=2u ng=1 m=1
xsource isource gref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
vprobe isource ibias 0

* references and common mode through 50 ohm
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
vvrefp vrefp_src 0 {vcm+vrefh}
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 {vcm-vrefh}
rvrefn vrefn_src vrefn 50

* clock and phases, 100 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} {tdelay} {tedge} {tedge} {tper/2-tedge} {tper})
rclk clk_src clk 50
vp1 p1_src 0 pulse(0 {vdd} {tdelay} {tedge} {tedge} {46n-tedge} {tper})
rp1 p1_src p1 50
vp1e p1e_src 0 pulse(0 {vdd} {tdelay} {tedge} {tedge} {45n-tedge} {tper})
rp1e p1e_src p1e 50
vp2 p2_src 0 pulse(0 {vdd} {tdelay+49n} {tedge} {tedge} {47n-tedge} {tper})
rp2 p2_src p2 50
vp2e p2e_src 0 pulse(0 {vdd} {tdelay+49n} {tedge} {tedge} {46n-tedge} {tper})
rp2e p2e_src p2e 50

* complements for the next stage's switches
vp2b p2b_src 0 pulse({vdd} 0 {tdelay+49n} {tedge} {tedge} {47n-tedge} {tper})
rp2b p2b_src p2b 50
vp2eb p2eb_src 0 pulse({vdd} 0 {tdelay+49n} {tedge} {tedge} {46n-tedge} {tper})
rp2eb p2eb_src p2eb 50

* differential input around vcm from vin_src
einp vinp_src 0 vol='v(vcm_src)+v(vin_src)/2'
einn vinn_src 0 vol='v(vcm_src)-v(vin_src)/2'
rinp vinp_src vinp 50
rinn vinn_src vinn 50
