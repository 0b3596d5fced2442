* firmdac stage at the model's sixteen input levels
* Operating point: a transient from power-up (uic, supplies ramped), as in the
* residue bench. en rises at 5 ns, and one conversion a level follows from t0,
* after ready. The model bench writes vin_src and the stop time into
* model_levels.spice in the run folder.

.include benches/residue_stage.spice

.param t0={tdelay+6*tper}
.include model_levels.spice

.end
