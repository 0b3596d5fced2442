* firmdac power-down current, block by block
* Operating point: a transient from power-up (uic, supplies ramped) with en held
* low and the clock and phases running.
* An operating-point solve could leave the sequencer's latches metastable, so the
* idle current is averaged over the last two periods of the transient. The stage
* body is fed through one metered source a block, and the bench's ibias source
* hangs on vdd, whose source is the seventh line of the total.

.include stage/mdac_stage.spice
.include benches/sources.spice

* one ramped supply a block
vsequencer vdd_sequencer 0 pwl(0 0 2n {vdd})
vclocking vdd_clocking 0 pwl(0 0 2n {vdd})
vnetwork vdd_network 0 pwl(0 0 2n {vdd})
vcore vdd_core 0 pwl(0 0 2n {vdd})
vcomparator_high vdd_comparator_high 0 pwl(0 0 2n {vdd})
vcomparator_low vdd_comparator_low 0 pwl(0 0 2n {vdd})

* full-scale input, held
vin vin_src 0 0.5

* enable held low
ven en_src 0 0
ren en_src en 50

xdut vinp vinn voutp voutn vrefp vrefn vcm ibias clk p1 p1e p2 p2e en ready d_hi d_lo
+ vdd_sequencer vdd_clocking vdd_network vdd_core vdd_comparator_high vdd_comparator_low 0
+ mdac_body

.control
save vvdd#branch vsequencer#branch vclocking#branch vnetwork#branch vcore#branch
+ vcomparator_high#branch vcomparator_low#branch
tran 0.1n 510n 0 1n uic

* idle current of each line over the last two periods
let total = 0
foreach line vvdd vsequencer vclocking vnetwork vcore vcomparator_high vcomparator_low
  meas tran idle avg i($line) from=310n to=510n
  let idle_ua = -idle*1e6
  echo "idle_ua_$line = $&idle_ua"
  let total = total + idle_ua
end
echo "idd_ua = $&total"
.endc

.end
