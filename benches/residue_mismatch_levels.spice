* Mismatch residue bench input levels
* Written by benches/residue_levels.py; rerun it after a change

vin vin_src 0 pwl(0 0 {t0} 0
+ {t0+0*tper+tedge} 0.5 {t0+1*tper} 0.5
+ {t0+1*tper+tedge} -0.5 {t0+2*tper} -0.5
+ {t0+2*tper+tedge} 0.3125 {t0+3*tper} 0.3125
+ {t0+3*tper+tedge} -0.3125 {t0+4*tper} -0.3125
+ {t0+4*tper+tedge} 0 {t0+5*tper} 0)

.csparam tstop={t0+5*tper}
