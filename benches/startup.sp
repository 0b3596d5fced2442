* firmdac start-up from enable
* Operating point: a transient from power-up (uic, supplies ramped) with the clock
* running and en low.
* en first gets runt pulses of 0.2, 1 and 50 ns and a rise that is dropped
* mid-count. It then wakes the stage twice, at +0.5 V and at -0.5 V input, with a
* power-down between. Each wake is timed from its own en edge.

.include stage/mdac_stage.spice
.include stage/next_stage_load.spice
.include benches/sources.spice

* Place each wake 40 ps ahead of a clk rising edge
* The clock gate misses an edge when en leads it by less than 52 to 83 ps over
* the corners, so the count starts one whole period later. That is the longest
* wait for the first gated edge that en can meet.
.param twake1={tdelay+tedge/2+5*tper-40p} twake2={tdelay+tedge/2+17*tper-40p}

* enable: runt pulses, a rise dropped mid-count, then the two wakes
ven en_src 0 pwl(0 0 20n 0 {20n+tedge} {vdd} 20.2n {vdd} {20.2n+tedge} 0
+ 40n 0 {40n+tedge} {vdd} 41n {vdd} {41n+tedge} 0
+ 65n 0 {65n+tedge} {vdd} 115n {vdd} {115n+tedge} 0
+ 130n 0 {130n+tedge} {vdd} 430n {vdd} {430n+tedge} 0
+ {twake1-tedge/2} 0 {twake1+tedge/2} {vdd} 1620n {vdd} {1620n+tedge} 0
+ {twake2-tedge/2} 0 {twake2+tedge/2} {vdd})
ren en_src en 50

* full-scale input, its sign changed in the power-down between the wakes
* At +0.5 V the comparators, held off until cmp_en, read D = -1 and drive the
* output past full scale, while -0.5 V gets its right residue from the start.
vin vin_src 0 pwl(0 0.5 1650n 0.5 1651n -0.5)

* core supply, metered apart from the other blocks
vcore vdd_core 0 pwl(0 0 2n {vdd})

xdut vinp vinn voutp voutn vrefp vrefn vcm ibias clk p1 p1e p2 p2e en ready d_hi d_lo
+ vdd vdd vdd vdd_core vdd vdd 0 mdac_body

* next stage's sampling network
xload voutp voutn vcm p2 p2b p2e p2eb vdd 0 next_stage_load

* logic loads on the decision outputs
cdhi d_hi 0 10f
cdlo d_lo 0 10f
cready ready 0 10f

.control
* Bias nets that the bias time waits for, besides the core's supply current
set bias_nets = ( xdut.xcore.vbcm xdut.vcmi )

save en p2e voutp voutn vinp vinn ready vdd clk xdut.xseq.clk_gated xdut.cm_rst
+ vprobe#branch vcore#branch $bias_nets
tran 0.1n 2.81u 0 0.5n uic

* Skip the supply ramp, where the flops hold no state yet
meas tran ready_peak max v(ready) from=10n to=500n
echo "runt_ready_max_v = $&ready_peak"

let en = v(en)
let ready = v(ready)
let p2e = v(p2e)
let vres = v(voutp) - v(voutn)
let vocm = (v(voutp) + v(voutn)) / 2
let vin = v(vinp) - v(vinn)
let vdd = v(vdd)
let clk = v(clk)
let clk_gated = v(xdut.xseq.clk_gated)
let cm_rst = v(xdut.cm_rst)
let ibias_probe = i(vprobe)
let idd_core = -i(vcore)
set wr_singlescale
set wr_vecnames
wrdata startup.txt en ready p2e vres vocm vin vdd clk clk_gated cm_rst ibias_probe idd_core
+ $bias_nets
.endc

.end
