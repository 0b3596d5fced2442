* firmdac residue under mismatch
* Operating point: a transient from power-up (uic, supplies ramped). en rises at
* 5 ns, ahead of the first clk edge, the sequencer wakes the stage, and only
* conversions after ready are judged.

.include benches/residue_stage.spice

* input: the full-scale and mid-code levels once each
.param t0={tdelay+6*tper}
.include benches/residue_mismatch_levels.spice

.end
