* firmdac power-down current
* Operating point: a transient from power-up (uic, supplies ramped) with en held
* low and the clock and phases running.
* An operating-point solve could leave the sequencer's latches metastable, so the
* idle current is averaged over the last two periods of the transient.

.include stage/mdac_stage.spice
.include benches/sources.spice

* full-scale input, held
vin vin_src 0 0.5

* enable held low
ven en_src 0 0
ren en_src en 50

xdut vinp vinn voutp voutn vrefp vrefn vcm ibias clk p1 p1e p2 p2e en ready d_hi d_lo vdd 0
+ mdac_stage

.control
save vvdd#branch
tran 0.1n 510n 0 1n uic
meas tran idd_avg avg i(vvdd) from=310n to=510n
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc

.end
