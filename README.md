# firmdac

firmdac is the first stage of a 10-bit, 10 MS/s pipelined ADC, built as a hard macro on the sg13_lv devices of IHP SG13G2. It is a 1.5-bit MDAC. It samples a differential input of up to 1.0 V full scale on a bottom-plate flip-around network, resolves it with two comparators into D = -1, 0 or +1, and drives the residue 2Vin - D*Vref into the next stage, with Vref = 0.5 V. The ADC sits in an optical-link transceiver that converts in bursts and sleeps in between, so the stage powers down when en is low and a wake-up sequencer brings it back when en rises.

Its main figure is a residue accurate to 0.6 mV at every corner of 1.14 to 1.26 V and 0 to 100 C.

## Block diagram

```
                    vrefp, vrefn, vcm             ibias
                            |                       |
 vinp, vinn --+----> flip_network <----------> ota_core ------+----> voutp, voutn
              |      Cs = Cf = 0.6 pF       ota, cmfb, bias   |
              |            ^                                  |
              |            +---------- voutp, voutn ----------+
              |            |
              |      phases, DAC selects
              |            |
              +----> comparators ---- qhi, qlo ----> clocking ---------> d_hi, d_lo
                     at +-Vref/4                        ^
                                                        |
                                              p1, p1e, p2, p2e

 clk, en ----------> sequencer ---> bias_en, cm_rst, cmp_en, ready
```

The clocking block buffers the bench phases for the network and the comparators, and decodes qhi and qlo into the DAC selects and D. The sequencer's bias_en powers the bias and the clocking, cm_rst holds the common-mode sense in reset, and cmp_en enables the comparators.

| Block | Source | Contents |
|---|---|---|
| `flip_network` | `cells/flip_network.sch` | cap_cmim Cs and Cf of 0.6 pF a side, input, feedback, DAC, top-plate and output reset switches |
| `ota` | `cells/ota.sch` | NMOS telescopic cascode into PMOS common-source stages with fixed-bias NMOS loads, Miller capacitors returned to the NMOS cascode sources |
| `cmfb` | `cells/cmfb.sch` | switched-capacitor sense of the outputs, one loop through both stages, inverting branch onto the first-stage load gates |
| `bias` | `cells/bias.sch` | high-swing cascode bias from ibias, vcmi replica, power-down switches that open the ibias path |
| `ota_core` | `cells/ota_core.sch` | ota, cmfb and bias as one flat cell, the unit that will be drawn |
| `comparator` | `cells/comparator.sch` | StrongARM latch with SR latch and switched-capacitor thresholds at +-Vref/4 |
| `clocking` | `cells/clocking.sch` | phase buffers and complements gated by bias_en, D decode |
| `sequencer` | `rtl/sequencer.sv` | reset synchroniser on en, counted wake-up of bias, common mode and comparators, then ready |
| `mdac_stage` | `stage/mdac_stage.spice` | the macro, every block above |

Every schematic in `cells/` is the source that you edit in xschem, with the reason for each device size written beside the device. The schematics of `ota`, `cmfb`, `bias` and `ota_core` were drawn by hand. Those of `flip_network`, `comparator` and `clocking` were placed once by a throwaway drawing script when the earlier Tcl schematic writer was retired, then saved by xschem; that script is not kept, and the three netlists were compared instance by instance with the writer's and are equal. `ota_core` is a hierarchy of `ota`, `cmfb` and `bias`, which the build netlists flat for sign-off and LVS. The stage netlist `stage/mdac_stage.spice` is hand-written. The sequencer is synthesised by Yosys onto sg13g2_stdcell, and the stage simulates it on the kit's standard-cell transistors.

## Results

Every figure below is from the schematic with junction areas and estimated wire loads, not from an extracted layout. The residue, start-up, power and power-down figures come from `signoff sim` runs of their benches, one corner at a time, after the input switches were widened and p1e was held on in power-down. The other corner figures come from `signoff run signoff/firmdac.toml` in a run of `.ci/run` on a clean clone on 2026-12-25.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| residue error, common offset removed (mV) | at most 0.6 | **0.682** | **0.732** | **1.038** | **0.842** |
| OTA DC gain over +-0.5 V (dB) | at least 72 | 79.3 | 78.8 | 74.4 | 77.2 |
| differential phase margin (deg) | at least 60 | 77.1 | 77.0 | 78.3 | 77.2 |
| common-mode phase margin (deg) | at least 45 | 84.3 | 83.2 | 87.3 | 83.7 |
| OTA input offset sigma, 30 seeds (mV) | at most 2 | 1.11 | | | |
| enable to the first residue after ready, within 1 mV (ns) | at most 1000 | 875 | 875 | 875 | 875 |
| enable to bias current within 1% (ns) | at most 1000 | 281 | 281 | 281 | 280 |
| enable to output common mode within 1 mV (ns) | at most 1000 | 875 | 875 | 875 | 875 |
| power-down current (uA) | at most 10 | | | | 4.13 |
| power at 10 MS/s (mW) | at most 3.6 | 1.31 | | | |
| output noise, stretch (uV rms) | at most 300 | **396** | **390** | **448** | **464** |

Bold figures miss their limit. Empty cells belong to rows that the specification sets at one corner only. At ff_hot_low the residue error is 0.982 mV, and start-up takes 875 ns for the residue and the common mode.

The residue misses at every corner because the sampled charge remembers the previous residue: two conversions of one level in a row differ by 1.06 to 1.44 mV. During p1 the output reset shorts the outputs, the Miller capacitors then push the previous residue into the OTA's first-stage outputs, and those nodes, which nothing resets, still hold it when the top plates open. It reaches the summing nodes through the input pair's drain voltage and gate-drain capacitance. The rows that are not built yet (the model, the sequencer's benches and flow) and every figure still missed are listed in `signoff/pending`, which CI prints.

Rows of the project's own. The threshold rows come from the clean-clone run, except that the tt figures were rerun with `signoff sim` after the input switches were widened. The start-up rows come from the `signoff sim` runs at each corner, and the residue rows from the residue runs above.

| Row | Limit | Worst | Where |
|---|---|---|---|
| upper comparator threshold (mV) | 100 to 150 | 124.5 | tt |
| lower comparator threshold (mV) | -150 to -100 | -123.9 | tt |
| threshold error under mismatch, 10 seeds (mV) | at most 25 | 11.8 | tt, seed 1 |
| ready during runt en pulses (V) | at most 0.3 | 0.003 | ff_hot |
| residues after ready more than 1 mV off | 0 | 0 | every corner |
| difference between back-to-back conversions of one level (mV) | at most 0.05 | **1.438** | ss_hot |
| decisions outside the thresholds' 50 mV margin, residue run | 0 | 0 | every corner |
| residue error under mismatch, 5 seeds (mV) | at most 0.6 | **0.704** | tt, seed 4 |
| decisions outside the thresholds' 50 mV margin, 5 seeds | 0 | 0 | tt |

Switches at ss_cold over node voltages of 0.35 to 0.85 V (`make ron-sweep`):

| Switch | Limit (ohm) | Worst (ohm) |
|---|---|---|
| input sampling | 3000 | 682 |
| top-plate sampling | 3000 | 909 |
| feedback | 1000 | 682 |
| vcm DAC | 1000 | 682 |
| reference DAC | | 682 |
| output reset | 1000 | 682 |
| next-stage input, sampling | 3000 | 2910 |
| next-stage top plate | 3000 | 1888 |

The whole sampling path settles a full-scale step with a time constant of 1.70 ns at ss_cold, against 4.2 ns allowed. These switch figures come from `make ron-sweep` on the schematic after the input switches were doubled in width.

At reltol = 1e-5, ten times tighter than the sign-off runs (`signoff sim sweeps/reltol.toml residue --corner tt`, on the schematic after the sampling changes), the residue error moved from 0.6822 to 0.6786 mV and the largest back-to-back difference from 1.1153 to 1.1165 mV. No single conversion's error moved by more than 5.2 uV, and no pair difference by more than 2.8 uV. The residue run took 736 s there, against 397 s. In the earlier run of `make reltol-check`, on 2026-12-25 before these changes, none of the 30 offset samples moved.

## Getting started

You need ngspice 45, xschem, Yosys, Python 3 with NumPy, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command that this project needs to judge its rows. Only a SIGNOFF PASS from `signoff` is signed off. Install the test runner with `python3 -m pip install pytest`.

Run the stage at the typical corner and print its residue table:

```
make typical
```

Run the tests:

```
make test
```

`make signoff` runs every row at every corner, which takes about 90 CPU-minutes. `.ci/run` installs what CI needs, builds everything, runs the tests and the sign-off, and prints `signoff/pending`.

## CPU time

Each ngspice run is single-threaded. The times are wall-clock seconds of each run at tt (powerdown at ff_hot) during the `.ci/run` run named under Results, which ran eight runs at a time on eight cores, at reltol = 1e-4. The `residue`, `residue_mismatch`, `startup` and `powerdown` times come from the `signoff sim` runs named under Results, made with four to eight runs at a time on the same eight cores.

| Bench | Runs | Seconds a run |
|---|---|---|
| `residue` | one a corner | 372 to 418 |
| `residue_mismatch` | five seeds at tt | 176 |
| `startup` | one a corner | 228 to 252 |
| `thresholds` | one a corner, ten seeds at tt | 79 |
| `powerdown` | ff_hot | 23 |
| `ota_gain` | one a corner | 10 |
| `noise` | one a corner | 3 |
| `loop` | one a corner | 2 |
| `offset` | thirty seeds at tt | 1 |

The whole sign-off took 6 min 12 s of wall-clock time and 46 CPU-minutes at four corners in that run. With the fifth corner, the longer residue run and the mismatch run, the bench times above add up to about 90 CPU-minutes, an estimate that no whole run has confirmed yet.

## Benches

Each bench in `benches/` is a plain ngspice deck that says in its first lines how it sets its operating point. The stage benches start from power-up with the supplies ramped and `uic`, because the stage's switched-capacitor common-mode sense has no DC path. Signals, references and phases come through 50 ohm with 100 ps edges, and the output drives a half-size next-stage network that samples on p2e and p2.

| Bench | What it runs |
|---|---|
| `residue` | the stage at 10 MS/s: full-scale steps both ways, every mid-code level twice in a row, then four drawn levels twice each, judged after ready; `extract.residue` reads the output where p2e has fallen to 99% of vdd, and prints the largest difference between back-to-back conversions of one level and the count of decisions outside the thresholds' margin |
| `residue_mismatch` | a short residue run (+-0.5, +-0.3125 and 0 V once each) under fixed-seed mismatch, five samples at tt |
| `startup` | en pulses of 0.2, 1 and 50 ns, a wake dropped mid-count, then en rises for good; `extract.startup` times the first residue after ready, the ibias current averaged over a clock period, and the output common mode |
| `powerdown` | en low with the clock running, vdd pin and the ibias source metered together |
| `ota_gain` | ota_core in closed loop across +-0.5 V output, least incremental gain, Vds - Vdsat of every device |
| `loop` | loop gain broken at the outputs with the amplify-phase network, its switches and the load; prints beta |
| `offset` | ota_core in unity feedback, one operating point a seed |
| `noise` | .noise of the amplify phase at the real feedback factor plus the sampled kT/C, an estimate because ngspice has no periodic noise analysis |
| `thresholds` | both comparators bisected on their own inputs, and their decision time |
| `switch_ron` | on-resistance of every switch across the node range, and the sampling time constant (outside CI) |

The input levels of both residue benches are written by `benches/residue_levels.py` into `benches/residue_levels.spice` and `benches/residue_mismatch_levels.spice`, which are committed beside it. The drawn levels come from a fixed seed and stay at least 60 mV from either threshold, so exactly one decision is legal for each. Rerun the script after you change a level.

## Design documents

`doc/datasheet.rst` describes the pins, the timing, power-down and wake-up, and the characteristics, with plots written by `scripts/plots.py` (which needs matplotlib) from the sign-off waveforms. `doc/design_review.rst` holds the review of the plan and the cases found later, each with the test or run that covers it. `doc/design_notes.rst` keeps each design failure met so far, with its cause and fix.
