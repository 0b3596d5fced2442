* Comparator thresholds
* Operating point: every run starts from the DC state at t = 0, inside the amplify phase so
* that the comparators' top plates are held at vcm. Conversions start at 10 ns and 110 ns.
* The bisection reads the first decision. The timing runs set a known previous decision
* with the first conversion and read the second.
* Each comparator has its own 50 ohm input pair, so both thresholds are bisected at once.

.include stage/next_stage_load.spice

* Supply, references and common mode through 50 ohm
vdd vdd 0 {vdd}
vcm_src cm_src 0 0.6
r_cm cm_src vcm 50
vrefp_src refp_src 0 0.85
r_refp refp_src vrefp 50
vrefn_src refn_src 0 0.35
r_refn refn_src vrefn 50

* Bench phases, 100 ps edges through 50 ohm
vp1 p1_src 0 pulse(0 {vdd} 10n 100p 100p 45.9n 100n)
vp1e p1e_src 0 pulse(0 {vdd} 10n 100p 100p 44.9n 100n)
vp2 p2_src 0 pulse({vdd} 0 6n 100p 100p 52.9n 100n)
vp2e p2e_src 0 pulse({vdd} 0 5n 100p 100p 53.9n 100n)
r_p1 p1_src p1in 50
r_p1e p1e_src p1ein 50
r_p2 p2_src p2in 50
r_p2e p2e_src p2ein 50
ven en_src 0 {vdd}
r_en en_src bias_en 50
vcmp cmp_src 0 {vdd}
r_cmp cmp_src cmp_en 50

* Differential inputs, first-conversion value switching to the second at 109 ns
vstep step 0 pwl(0 0 109n 0 109.1n 1)
vhi_first hi_first 0 0
vhi_second hi_second 0 0
vlo_first lo_first 0 0
vlo_second lo_second 0 0
bhi_p hi_srcp 0 v = 0.6 + 0.5 * (v(hi_first) + (v(hi_second) - v(hi_first)) * v(step))
bhi_n hi_srcn 0 v = 0.6 - 0.5 * (v(hi_first) + (v(hi_second) - v(hi_first)) * v(step))
blo_p lo_srcp 0 v = 0.6 + 0.5 * (v(lo_first) + (v(lo_second) - v(lo_first)) * v(step))
blo_n lo_srcn 0 v = 0.6 - 0.5 * (v(lo_first) + (v(lo_second) - v(lo_first)) * v(step))
r_hi_p hi_srcp hi_inp 50
r_hi_n hi_srcn hi_inn 50
r_lo_p lo_srcp lo_inp 50
r_lo_n lo_srcn lo_inn 50

* Comparators as the stage wires them, the second with its references swapped
xhi hi_inp hi_inn vrefp vrefn vcm p1 p1b p1e p2e p2eb cmp_en qhi vdd 0 comparator
xlo lo_inp lo_inn vrefn vrefp vcm p1 p1b p1e p2e p2eb cmp_en qlo vdd 0 comparator

* Phase buffers and decode
xclk p1in p1ein p2in p2ein bias_en qhi qlo p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb sel0 sel0b seln selnb dhi dlo vdd 0 clocking

* Switch network and next-stage load on the phases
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
save qhi qlo p1ein v(vdd)

* Bisect both thresholds, differential volts
* Each step converts once from the DC state and reads the decision 15 ns after the
* strobe at 55 ns.
set hi_low = 0
set hi_high = 0.3
set lo_low = -0.3
set lo_high = 0
foreach step 1 2 3 4 5 6 7 8 9
  let hi_mid = ($hi_low + $hi_high) / 2
  let lo_mid = ($lo_low + $lo_high) / 2
  set hi_try = "$&hi_mid"
  set lo_try = "$&lo_mid"
  alter vhi_first dc = $hi_try
  alter vhi_second dc = $hi_try
  alter vlo_first dc = $lo_try
  alter vlo_second dc = $lo_try
  tran 0.5n 75n
  meas tran q_hi_read find v(qhi) at=70n
  meas tran q_lo_read find v(qlo) at=70n
  meas tran supply find v(vdd) at=70n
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
  echo "step $step: hi $hi_low to $hi_high, lo $lo_low to $lo_high"
end

* Report thresholds in mV
let half = supply / 2
set half_value = "$&half"
let thr_hi = ($hi_low + $hi_high) / 2 * 1000
let thr_lo = ($lo_low + $lo_high) / 2 * 1000
let dev_max = max(abs(thr_hi - 125), abs(thr_lo + 125))
set thr_hi_value = "$&thr_hi"
set thr_lo_value = "$&thr_lo"
set dev_max_value = "$&dev_max"

* Time decisions 1 mV past each threshold, from both previous states
let hi_above = thr_hi / 1000 + 1m
let hi_below = thr_hi / 1000 - 1m
let lo_above = thr_lo / 1000 + 1m
let lo_below = thr_lo / 1000 - 1m
set hi_above_value = "$&hi_above"
set hi_below_value = "$&hi_below"
set lo_above_value = "$&lo_above"
set lo_below_value = "$&lo_below"
alter vhi_first dc = 0
alter vhi_second dc = $hi_above_value
alter vlo_first dc = -0.4
alter vlo_second dc = $lo_above_value
tran 0.5n 180n
meas tran strobe when v(p1ein)=$half_value fall=2
meas tran hi_rise when v(qhi)=$half_value rise=1 from=110n
meas tran lo_rise when v(qlo)=$half_value rise=1 from=110n
let rise_worst = max(hi_rise - strobe, lo_rise - strobe) * 1e9
set rise_value = "$&rise_worst"
alter vhi_first dc = 0.4
alter vhi_second dc = $hi_below_value
alter vlo_first dc = 0
alter vlo_second dc = $lo_below_value
tran 0.5n 180n
meas tran strobe when v(p1ein)=$half_value fall=2
meas tran hi_fall when v(qhi)=$half_value fall=1 from=110n
meas tran lo_fall when v(qlo)=$half_value fall=1 from=110n
let decision = max($rise_value, max(hi_fall - strobe, lo_fall - strobe) * 1e9)

echo "thr_hi_mv = $thr_hi_value"
echo "thr_lo_mv = $thr_lo_value"
echo "dev_max_mv = $dev_max_value"
echo "decision_ns = $&decision"
.endc

.end
