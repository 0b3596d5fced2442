* Residue bench input levels
* Written by benches/residue_levels.py; rerun it after a change

vin vin_src 0 pwl(0 0 {t0} 0
+ {t0+0*tper+tedge} 0.5 {t0+1*tper} 0.5
+ {t0+1*tper+tedge} -0.5 {t0+2*tper} -0.5
+ {t0+2*tper+tedge} -0.5 {t0+3*tper} -0.5
+ {t0+3*tper+tedge} 0.5 {t0+4*tper} 0.5
+ {t0+4*tper+tedge} 0.5 {t0+5*tper} 0.5
+ {t0+5*tper+tedge} -0.3125 {t0+6*tper} -0.3125
+ {t0+6*tper+tedge} -0.3125 {t0+7*tper} -0.3125
+ {t0+7*tper+tedge} 0.3125 {t0+8*tper} 0.3125
+ {t0+8*tper+tedge} 0.3125 {t0+9*tper} 0.3125
+ {t0+9*tper+tedge} 0 {t0+10*tper} 0
+ {t0+10*tper+tedge} 0 {t0+11*tper} 0
+ {t0+11*tper+tedge} -0.3774 {t0+12*tper} -0.3774
+ {t0+12*tper+tedge} -0.3774 {t0+13*tper} -0.3774
+ {t0+13*tper+tedge} 0.4081 {t0+14*tper} 0.4081
+ {t0+14*tper+tedge} 0.4081 {t0+15*tper} 0.4081
+ {t0+15*tper+tedge} -0.2191 {t0+16*tper} -0.2191
+ {t0+16*tper+tedge} -0.2191 {t0+17*tper} -0.2191
+ {t0+17*tper+tedge} -0.056 {t0+18*tper} -0.056
+ {t0+18*tper+tedge} -0.056 {t0+19*tper} -0.056)

.csparam tstop={t0+19*tper}
