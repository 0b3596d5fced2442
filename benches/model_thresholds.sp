* Comparator thresholds for the model
* Operating point: every run starts from the DC state at t = 0, inside the amplify
* phase, so that the comparators' top plates are held at vcm. One conversion
* samples from 50 ns and latches as p1e falls at 95 ns. Both comparators are
* bisected at once, each on its own 50 ohm input pair, as in the thresholds bench.

.include stage/next_stage_load.spice

* supply, references and common mode through 50 ohm
vdd vdd 0 {vdd}
vcm_src cm_src 0 0.6
r_cm cm_src vcm 50
vrefp_src refp_src 0 0.85
r_refp refp_src vrefp 50
vrefn_src refn_src 0 0.35
r_refn refn_src vrefn 50

* bench phases, 100 ps edges through 50 ohm
vp1 p1_src 0 pulse(0 {vdd} 50n 100p 100p 45.9n 100n)
vp1e p1e_src 0 pulse(0 {vdd} 50n 100p 100p 44.9n 100n)
vp2 p2_src 0 pulse({vdd} 0 46n 100p 100p 52.9n 100n)
vp2e p2e_src 0 pulse({vdd} 0 45n 100p 100p 53.9n 100n)
r_p1 p1_src p1in 50
r_p1e p1e_src p1ein 50
r_p2 p2_src p2in 50
r_p2e p2e_src p2ein 50
ven en_src 0 {vdd}
r_en en_src bias_en 50
vcmp cmp_src 0 {vdd}
r_cmp cmp_src cmp_en 50

* differential inputs
vhi_in hi_level 0 0
vlo_in lo_level 0 0
bhi_p hi_srcp 0 v = 0.6 + 0.5 * v(hi_level)
bhi_n hi_srcn 0 v = 0.6 - 0.5 * v(hi_level)
blo_p lo_srcp 0 v = 0.6 + 0.5 * v(lo_level)
blo_n lo_srcn 0 v = 0.6 - 0.5 * v(lo_level)
r_hi_p hi_srcp hi_inp 50
r_hi_n hi_srcn hi_inn 50
r_lo_p lo_srcp lo_inp 50
r_lo_n lo_srcn lo_inn 50

* comparators as the stage wires them, the second with its references swapped
xhi hi_inp hi_inn vrefp vrefn vcm p1 p1b p1e p2e p2eb cmp_en qhi vdd 0 comparator
xlo lo_inp lo_inn vrefn vrefp vcm p1 p1b p1e p2e p2eb cmp_en qlo vdd 0 comparator

* phase buffers and decode
xclk p1in p1ein p2in p2ein bias_en qhi qlo p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb sel0 sel0b seln selnb dhi dlo vdd 0 clocking

* switch network and next-stage load on the phases
* The 1 Gohm resistors stand in for the OTA's gates, which give the summing nodes no DC path.
vcmi_src cmi_src 0 0.6
r_cmi cmi_src vcmi 50
xflip hi_inp hi_inn sump sumn outp outn vrefp vrefn vcm vcmi p1 p1b p1e p1eb p2 p2b selp selpb sel0 sel0b seln selnb vdd 0 flip_network
r_outp outp vcm 1k
r_sump sump vcmi 1g
r_sumn sumn vcmi 1g
r_outn outn vcm 1k
xload outp outn vcm p2 p2b p2e p2eb vdd 0 next_stage_load

.control
save qhi qlo vdd

* bisect both thresholds over 50 to 200 mV, differential volts
set hi_low = 0.05
set hi_high = 0.2
set lo_low = -0.2
set lo_high = -0.05
foreach step 1 2 3 4 5 6 7 8
  let hi_mid = ($hi_low + $hi_high) / 2
  let lo_mid = ($lo_low + $lo_high) / 2
  set hi_try = "$&hi_mid"
  set lo_try = "$&lo_mid"
  alter vhi_in dc = $hi_try
  alter vlo_in dc = $lo_try
  tran 0.5n 110n
  meas tran q_hi_read find v(qhi) at=105n
  meas tran q_lo_read find v(qlo) at=105n
  meas tran supply find v(vdd) at=105n
  if q_hi_read > supply / 2
    set hi_high = $hi_try
  else
    set hi_low = $hi_try
  end
  if q_lo_read > supply / 2
    set lo_high = $lo_try
  else
    set lo_low = $lo_try
  end
  echo "bisection $step $hi_try $&q_hi_read $lo_try $&q_lo_read $&supply"
  destroy all
end
echo "thr_hi_low = $hi_low"
echo "thr_hi_high = $hi_high"
echo "thr_lo_low = $lo_low"
echo "thr_lo_high = $lo_high"
.endc
.end
