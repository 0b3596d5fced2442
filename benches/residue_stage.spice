* firmdac stage under residue test

.include stage/mdac_stage.spice
.include stage/next_stage_load.spice
.include benches/sources.spice

* enable
ven en_src 0 pwl(0 0 5n 0 {5n+tedge} {vdd})
ren en_src en 50

xdut vinp vinn voutp voutn vrefp vrefn vcm ibias clk p1 p1e p2 p2e en ready d_hi d_lo vdd 0
+ mdac_stage

* next stage's sampling network
xload voutp voutn vcm p2 p2b p2e p2eb vdd 0 next_stage_load

* logic loads on the decision outputs
cdhi d_hi 0 10f
cdlo d_lo 0 10f
cready ready 0 10f

.control
save vin_src voutp voutn vrefp vrefn p1e p2 p2e d_hi d_lo ready vdd vvdd#branch
tran 0.1n $&tstop 0 0.5n uic
let vin = v(vin_src)
let vres = v(voutp) - v(voutn)
let vref = v(vrefp) - v(vrefn)
let p1e = v(p1e)
let p2 = v(p2)
let p2e = v(p2e)
let dhi = v(d_hi)
let dlo = v(d_lo)
let ready = v(ready)
let vdd = v(vdd)
let idd = -i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata residue.txt vin vres vref p1e p2 p2e dhi dlo ready vdd idd
.endc
