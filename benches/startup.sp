* firmdac start-up from enable
* Operating point: a transient from power-up (uic, supplies ramped) with the clock
* running and en low.
* en first gets runt pulses of 0.2, 1 and 50 ns and a rise that is dropped
* mid-count, then rises for good at 630 ns. Start-up is timed from that edge.

.include stage/mdac_stage.spice
.include stage/next_stage_load.spice
.include benches/sources.spice

* enable: runt pulses, a rise dropped mid-count, then the real rise
ven en_src 0 pwl(0 0 20n 0 {20n+tedge} {vdd} 20.2n {vdd} {20.2n+tedge} 0
+ 60n 0 {60n+tedge} {vdd} 61n {vdd} {61n+tedge} 0
+ 100n 0 {100n+tedge} {vdd} 150n {vdd} {150n+tedge} 0
+ 230n 0 {230n+tedge} {vdd} 530n {vdd} {530n+tedge} 0
+ 630n 0 {630n+tedge} {vdd})
ren en_src en 50

* constant mid-code input
vin vin_src 0 0.3125

xdut vinp vinn voutp voutn vrefp vrefn vcm ibias clk p1 p1e p2 p2e en ready d_hi d_lo vdd 0
+ mdac_stage

* next stage's sampling network
xload voutp voutn vcm p2 p2b p2e p2eb vdd 0 next_stage_load

* logic loads on the decision outputs
cdhi d_hi 0 10f
cdlo d_lo 0 10f
cready ready 0 10f

.control
save en p2e voutp voutn ready vdd vprobe#branch
tran 0.1n 2.01u 0 0.5n uic
* Skip the supply ramp, where the flops hold no state yet
meas tran ready_peak max v(ready) from=10n to=630n
echo "runt_ready_max_v = $&ready_peak"
let en = v(en)
let ready = v(ready)
let p2e = v(p2e)
let vres = v(voutp) - v(voutn)
let ibias_probe = i(vprobe)
let vocm = (v(voutp) + v(voutn)) / 2
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.txt en ready p2e vres ibias_probe vocm vdd
.endc

.end
