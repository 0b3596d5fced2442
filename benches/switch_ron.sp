* Switch on-resistance sweep
* Operating point: each flip_network copy has its phases tied to fixed DC levels, so
* exactly the switches under test are on. Node voltages follow vnode, swept 0.35 to 0.85 V.
* Switches with a DC path are read from a 10 mV drop and its current. The top-plate and
* next-stage switches see only capacitors, so they are read from a 1 MHz AC current.

.include stage/next_stage_load.spice

* Supply and phase levels
vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* Node voltage, 5 mV either side of it
vnode node 0 0.6
e_hi hi_src 0 node 0 1
v_hi hi hi_src 5m
e_lo lo_src 0 node 0 1
v_lo lo lo_src -5m

* Input and feedback switches in series (p1 and p2 on)
vm_in hi in_a 0
xin in_a hi in_sp in_sn lo lo node node node node high 0 0 high high 0 0 high 0 high 0 high vdd 0 flip_network

* Cs input switch and the DAC switches (p1 and one select on)
vm_dz hi dz_a 0
xdz dz_a hi dz_sp dz_sn node node node node lo node high 0 0 high 0 high 0 high high 0 0 high vdd 0 flip_network
vm_dp hi dp_a 0
xdp dp_a hi dp_sp dp_sn node node lo lo node node high 0 0 high 0 high high 0 0 high 0 high vdd 0 flip_network
vm_dn hi dn_a 0
xdn dn_a hi dn_sp dn_sn node node lo lo node node high 0 0 high 0 high 0 high 0 high high 0 vdd 0 flip_network

* Output reset switch (p1 on)
vm_rst hi rst_a 0
xrst node node rst_sp rst_sn rst_a lo node node node node high 0 0 high 0 high 0 high 0 high 0 high vdd 0 flip_network

* Top-plate switch (p1 and p1e on), AC into vinp, current taken at vcmi
vac_top top_a 0 dc 0.6 ac 1
vm_top top_vcmi node 0
xtop top_a node top_sp top_sn node node node node node top_vcmi high 0 high 0 0 high 0 high 0 high 0 high vdd 0 flip_network

* Next-stage load (p2 and p2e on), AC into inp, current taken at vcm
vac_load load_a 0 dc 0.6 ac 1
vm_load load_vcm node 0
xload load_a node load_vcm high 0 high 0 vdd 0 next_stage_load

* Sampling path step from -0.5 V differential, ending where the switches are weakest
vstep_p tau_srcp 0 dc 0.35 pwl(0 0.35 1n 0.35 1.1n 0.65)
vstep_n tau_srcn 0 dc 0.85 pwl(0 0.85 1n 0.85 1.1n 0.55)
r_tau_p tau_srcp tau_p 50
r_tau_n tau_srcn tau_n 50
vtau_cmi tau_cmi_src 0 0.65
r_tau_cmi tau_cmi_src tau_cmi 50
xtau tau_p tau_n tau_sp tau_sn node node node node node tau_cmi high 0 high 0 0 high 0 high 0 high 0 high vdd 0 flip_network

.control
set wr_singlescale

* Sweep the DC-read switches
dc vnode 0.35 0.85 0.005
let r_input_f = (v(in_a) - v(xin.bfp)) / i(vm_in)
let r_feedback = (v(xin.bfp) - v(lo)) / i(vm_in)
let r_input_s = (v(dz_a) - v(xdz.bsp)) / i(vm_dz)
let r_dac_vcm = (v(xdz.bsp) - v(lo)) / i(vm_dz)
let r_dac_vrefp = (v(xdp.bsp) - v(lo)) / i(vm_dp)
let r_dac_vrefn = (v(xdn.bsp) - v(lo)) / i(vm_dn)
let r_reset = (v(rst_a) - v(lo)) / i(vm_rst)
let ron_input = max(vecmax(r_input_f), vecmax(r_input_s))
let ron_feedback = vecmax(r_feedback)
let ron_dac_vcm = vecmax(r_dac_vcm)
let ron_dac_ref = max(vecmax(r_dac_vrefp), vecmax(r_dac_vrefn))
let ron_reset = vecmax(r_reset)
echo "ron_input_ohm = $&ron_input"
echo "ron_feedback_ohm = $&ron_feedback"
echo "ron_dac_vcm_ohm = $&ron_dac_vcm"
echo "ron_dac_ref_ohm = $&ron_dac_ref"
echo "ron_reset_ohm = $&ron_reset"

* Step the AC-read switches across the same range
* The next-stage input switch current is taken as half the top-plate current, which
* ignores the bottom-plate wiring and junction load (a few percent low).
set top_worst = 0
set load_top_worst = 0
set load_input_worst = 0
foreach level 0.35 0.40 0.45 0.50 0.55 0.575 0.60 0.625 0.65 0.675 0.70 0.725 0.75 0.80 0.85
  alter vnode dc = $level
  alter vac_top dc = $level
  alter vac_load dc = $level
  ac lin 1 1meg 1meg
  let r_top = abs(real((v(top_sp) - v(top_vcmi)) / i(vm_top)))
  let r_load_top = abs(real((v(xload.top_p) - v(load_vcm)) / i(vm_load)))
  let r_load_input = abs(real((v(load_a) - v(xload.bs_p)) / (i(vm_load) / 2)))
  if r_top > $top_worst
    set top_worst = "$&r_top"
  end
  if r_load_top > $load_top_worst
    set load_top_worst = "$&r_load_top"
  end
  if r_load_input > $load_input_worst
    set load_input_worst = "$&r_load_input"
  end
end
echo "ron_top_plate_ohm = $top_worst"
echo "ron_load_top_plate_ohm = $load_top_worst"
echo "ron_load_input_ohm = $load_input_worst"

* Time the sampling path from the slope of its last decade
alter vnode dc = 0.6
tran 10p 30n
let sampled = v(xtau.bsp) - v(tau_sp) - v(xtau.bsn) + v(tau_sn)
let error = 0.1 - sampled
meas tran t_decade1 when error=6m fall=1
meas tran t_decade2 when error=0.6m fall=1
let tau_sampling = (t_decade2 - t_decade1) / ln(10) * 1e9
echo "tau_sampling_ns = $&tau_sampling"
.endc

.end
