* firmdac residue at 10 MS/s
* Operating point: a transient from power-up (uic, supplies ramped). en rises at
* 5 ns, ahead of the first clk edge, the sequencer wakes the stage, and only
* conversions after ready are judged.

.include benches/residue_stage.spice

* input: one level a conversion, changed as sampling starts
* Each level is converted at least twice in a row after a full-scale step or a
* change of level, so that the second conversion shows what the first one left.
.param t0={tdelay+6*tper}
.include benches/residue_levels.spice

.end
