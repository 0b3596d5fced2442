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
| `ota` | `cells/ota.sch` | NMOS telescopic cascode into PMOS common-source stages with fixed-bias NMOS loads, Miller capacitors returned to the NMOS cascode sources, first-stage outputs shorted together during p1 |
| `cmfb` | `cells/cmfb.sch` | switched-capacitor sense of the outputs, one loop through both stages, inverting branch onto the first-stage load gates |
| `bias` | `cells/bias.sch` | high-swing cascode bias from ibias, vcmi replica, power-down switches that open the ibias path |
| `ota_core` | `cells/ota_core.sch`, `layout/ota_core.tcl` | ota, cmfb and bias, netlisted flat; the drawn unit, simulated extracted in every stage row |
| `comparator` | `cells/comparator.sch` | StrongARM latch with SR latch and switched-capacitor thresholds at +-Vref/4 |
| `clocking` | `cells/clocking.sch` | phase buffers and complements gated by bias_en, D decode |
| `sequencer` | `rtl/sequencer.sv` | reset synchroniser on en, counted wake-up of bias, common mode and comparators, then ready |
| `mdac_stage` | `stage/mdac_stage.spice` | the macro, every block above |

Every schematic in `cells/` is the source that you edit in xschem, with the reason for each device size written beside the device. The schematics of `ota`, `cmfb`, `bias` and `ota_core` were drawn by hand. Those of `flip_network`, `comparator` and `clocking` were placed once by a throwaway drawing script when the earlier Tcl schematic writer was retired, then saved by xschem; that script is not kept, and the three netlists were compared instance by instance with the writer's and are equal. `ota_core` is a hierarchy of `ota`, `cmfb` and `bias`, which the build netlists flat for sign-off and LVS. The stage netlist `stage/mdac_stage.spice` is hand-written. The sequencer is synthesised by Yosys onto sg13g2_stdcell, and the stage simulates it on the kit's standard-cell transistors.

## Results

Every figure in the first two tables comes from `signoff run signoff/firmdac.toml`, made by `.ci/run` on a clean clone on 2026-12-25. The stage ran with the OTA core extracted from its layout, and the switches, comparators, clocking and sequencer as schematics with junction areas and estimated wire loads. The offset bench runs the extracted core alone.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_low |
|---|---|---|---|---|---|---|
| residue error, common offset removed (mV) | at most 0.6 | 0.096 | 0.140 | 0.179 | 0.180 | 0.235 |
| OTA DC gain over +-0.5 V (dB) | at least 72 | 80.19 | 79.78 | 75.32 | 79.07 | 76.59 |
| differential phase margin (deg) | at least 60 | 66.45 | 68.22 | 68.40 | 65.11 | 64.49 |
| common-mode phase margin (deg) | at least 45 | 75.23 | 69.43 | 76.40 | 76.00 | 75.53 |
| OTA input offset sigma, 30 seeds (mV) | at most 2 | 0.98 | | | | |
| enable to the first residue after ready, within 1 mV (ns) | at most 1000 | 875 | 875 | 875 | 875 | 875 |
| enable to bias current within 1% (ns) | at most 1000 | 281 | 281 | 281 | 281 | 281 |
| enable to output common mode within 1 mV (ns) | at most 1000 | 875 | 975 | 975 | 875 | 975 |
| power-down current (uA) | at most 10 | | | | 4.34 | |
| power at 10 MS/s (mW) | at most 3.6 | 1.31 | | | | |
| output noise, stretch (uV rms) | at most 300 | **347** | **336** | **385** | **405** | **406** |

Bold figures miss their limit. Empty cells belong to rows that the specification sets at one corner only. The noise row is a stretch row and an estimate from .noise plus kT/C, since ngspice has no periodic noise analysis. The common mode settles within 1 mV one conversion later at ss_cold, ss_hot and ff_hot_low than at the other corners, 25 ns inside the limit. Every figure still missed is listed in `signoff/pending`, which CI prints.

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_low |
|---|---|---|---|---|---|---|
| difference between back-to-back conversions of one level (mV) | at most 0.05 | 0.0025 | 0.0107 | 0.0009 | 0.0006 | 0.0024 |
| decisions outside the thresholds' 50 mV margin, residue run | 0 | 0 | 0 | 0 | 0 | 0 |
| least Vds - Vdsat of an OTA device (mV) | at least 50 | 61.2 | 56.0 | 53.3 | 60.9 | 55.4 |
| output common mode against vcm (mV) | at most 10 | 0.11 | 0.03 | 0.67 | 1.51 | 1.32 |
| loop bandwidth, beta times unity-gain frequency (MHz) | at least 37 | 55.7 | 51.7 | 43.0 | 55.2 | 54.3 |
| upper comparator threshold (mV) | 100 to 150 | 124.5 to 125.7 over the corners | | | | |
| lower comparator threshold (mV) | -150 to -100 | -124.5 to -123.9 over the corners | | | | |
| ready during runt en pulses (V) | at most 0.3 | 0.0017 worst, at ff_hot | | | | |
| residues after ready more than 1 mV off | 0 | 0 at every corner | | | | |

Under fixed-seed mismatch at tt the run gave a residue error of 0.029 to 0.076 mV over five seeds (limit 0.6 mV, every sample) with every decision legal, and a threshold error of at most 11.8 mV over ten seeds (limit 25 mV). The 0.6 mV limit of the mismatch row is the specification's own, because a Cs/Cf mismatch of e moves a residue by e(Vin - D*Vref), which is zero at +-0.5 V and 0 V and about 0.13 mV at one sigma of cap_cmim at +-0.3125 V, while the OTA offset moves every residue alike and is taken out with the common offset. The amplify-phase feedback factor read by `loop` is 0.407 to 0.423.

The planted Miller slip (`tests/faults/miller_on_cascode_drain.patch`) took the differential phase margin to 56.5 to 58.8 degrees in the same run, so `loop` catches it at every corner.

### Sequencer

The sequencer's rows come from `signoff sim signoff/firmdac.toml sequencer` and `signoff sim signoff/firmdac.toml flow`, run on 2026-12-25. They are logic rows with no analog corner, so each runs once.

| Row | Limit | Figure | From |
|---|---|---|---|
| failures of the bench around the stage model | 0 | 0 | RTL inside the real-number model, Icarus |
| unknown outputs after reset | 0 | 0 | synthesised netlist on the kit's cell models, Icarus |
| worst setup slack, slow and fast corners, 5% derate (ns) | at least 0 | 14.783 (slow) | routed, extracted wiring, OpenSTA |
| worst hold slack, slow and fast corners, 5% derate (ns) | at least 0 | 0.104 (fast) | routed, extracted wiring, OpenSTA |
| detailed-routing violations | 0 | 0 | routed |

The bench judged 24 residues taken after ready, and the largest lay 0.119 mV from 2Vin - D*Vref, which is the model's closed-loop gain error at a 0.5 V residue. The reset test on the RTL also found no unknown output. The other slacks were 15.434 ns for setup at the fast corner and 0.389 ns for hold at the slow corner. The flow took 50 s of wall-clock time on two threads, from synthesis to the timing reports. The design has 31 cells after synthesis and 45 once buffers, the clock tree and four hold delay cells are placed. Its die measures 99.9 um a side with a core of about 62 um a side, which the stock power grid's straps need.

The planted count slip (`tests/faults/ready_from_en.patch`) counts from en instead of from the synchronised bias_en, so cm_rst, cmp_en and ready come two clk cycles early. `signoff run signoff/firmdac.toml --only faults` found it caught by the bench, with 31 failures.

### Drawn OTA core

`signoff run signoff/ota_core.toml` in the same CI run gave SIGNOFF PASS: DRC clean in the kit's deck, LVS matched with 97 devices and 17 ports, and `ota_gain` met at every corner on the extracted netlist. The core measures 27,312 um2 and its extracted wiring is 1,760 fF. `make rules` found the farthest N+ point 17.2 um from a substrate tie (LU.b, 20 um) and no wide line with a neighbour within 1.4 um, and the planted missing tie bridge (`tests/faults/missing_tie_bridge.patch`) is caught by it.

![OTA core layout](doc/ota_core_layout.png)

### Crossings

`make crossings` runs each block's shortest bench outside CI at slow and cold (ss_cold), at fast and hot at 1.14 V (ff_hot_low), and with passives against transistors: ss devices with bcs passives and ff devices with wcs passives, both at 1.14 V and 100 C. The figures below come from its run on 2026-12-25 on the schematic, before the OTA got its first-stage reset switch and before the core was drawn. No block stopped working and no row was missed. The `ota_gain` bench first failed to solve its DC point at ss_cold in that run, and passed once its Newton-step limit was raised.

| Row (bench) | Limit | ss_cold | ff_hot_low | ss_hot_bcs | ff_hot_low_wcs |
|---|---|---|---|---|---|
| OTA DC gain, dB (`ota_gain`) | at least 72 | 79.78 | 76.58 | 75.32 | 76.58 |
| least Vds - Vdsat, mV (`ota_gain`) | at least 50 | 56.00 | 55.20 | 53.25 | 55.36 |
| output common mode against vcm, mV (`ota_gain`) | at most 10 | 0.88 | 3.14 | 2.31 | 2.34 |
| differential phase margin, deg (`loop`) | at least 60 | 68.97 | 65.54 | 65.68 | 69.19 |
| common-mode phase margin, deg (`loop`) | at least 45 | 75.81 | 77.42 | 76.64 | 80.66 |
| loop bandwidth, MHz (`loop`) | at least 37 | 52.85 | 55.58 | 51.35 | 47.63 |
| upper threshold, mV (`thresholds`) | 100 to 150 | 124.51 | 125.68 | 125.10 | 125.68 |
| lower threshold, mV (`thresholds`) | -150 to -100 | -124.51 | -124.51 | -124.51 | -124.51 |
| wake, ns (`startup`) | at most 1000 | 875 | 875 | 875 | 875 |
| bias start-up, ns (`startup`) | at most 1000 | 281 | 281 | 281 | 281 |
| common-mode start-up, ns (`startup`) | at most 1000 | 875 | 875 | 875 | 875 |
| input switch, ohm (`switch_ron`) | at most 3000 | 1365 | 471 | 973 | 471 |
| feedback switch, ohm (`switch_ron`) | at most 1000 | 682 | 235 | 486 | 235 |
| sampling time constant, ns (`switch_ron`) | at most 4.2 | 2.12 | 0.67 | 1.32 | 0.81 |

### Switches and tolerance

Switches at ss_cold over node voltages of 0.35 to 0.85 V (`make ron-sweep`, schematic, after the input switches were doubled in width):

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

The whole sampling path settles a full-scale step with a time constant of 1.70 ns at ss_cold there, against 4.2 ns allowed.

At reltol = 1e-5, ten times tighter than the sign-off runs (`signoff sim sweeps/reltol.toml residue --corner tt`), a copy of the schematic stage with the first-stage reset switch moved its residue error by 4.6 uV and its largest back-to-back difference by 4.1 uV, and no single conversion by more than 6.3 uV. The run has not been repeated on the extracted core.

## Getting started

You need ngspice 45, xschem, Yosys, Magic, Icarus Verilog 13 or later, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow` by default), Python 3 with NumPy and the klayout module, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command that this project needs to judge its rows. Only a SIGNOFF PASS from `signoff` is signed off. Install the test runner and the layout reader with `python3 -m pip install pytest klayout`.

Run the stage at the typical corner and print its residue table:

```
make typical
```

Run the tests:

```
make test
```

`make signoff` runs every row at every corner, which takes about 140 CPU-minutes. `make layout` draws the OTA core with Magic and `make rules` measures its substrate ties and wide-metal spacing. `make crossings` runs each block's shortest bench at the crossings, outside CI. `make sequencer-test` runs the sequencer's Icarus benches, which `make test` runs too, and `make flow` takes the sequencer through OpenROAD-flow-scripts into `build/flow` and prints its slack. `.ci/run` installs what CI needs, builds everything, runs the tests and the sign-off, and prints `signoff/pending`.

## CPU time

Each ngspice run is single-threaded. The times below are the wall-clock seconds of each run in the `.ci/run` run named under Results, which ran eight runs at a time on eight cores at reltol = 1e-4, taken from the start and end of each run's log.

| Bench | Runs | Seconds a run |
|---|---|---|
| `residue` | one a corner | 537 to 586 |
| `residue_mismatch` | five seeds at tt | 267 to 280 |
| `startup` | one a corner | 375 to 406 |
| `thresholds` | one a corner, ten seeds at tt | 71 to 101 |
| `ota_gain` | one a corner, extracted core | 155 to 179 |
| `powerdown` | ff_hot | 36 |
| `noise` | one a corner | 8 to 17 |
| `loop` | one a corner | 7 to 12 |
| `offset` | thirty seeds at tt | 3 to 6 |

The `model` and `converter` benches came later and were not in that run. In `signoff sim` runs three at a time on 2026-12-25, `model` took 518 to 607 CPU-seconds a corner, of which 121 to 135 went to its block runs and 397 to 473 to the stage, and `converter` took 117 to 135 CPU-seconds a corner, nearly all of it in its block runs. They add about 58 CPU-minutes over the five corners.

Without them, the benches above add up to about 140 CPU-minutes for `signoff/firmdac.toml`, whose spec check took 19 minutes of wall-clock time. `signoff/ota_core.toml` adds 3.5 minutes. The whole `.ci/run`, from install to the list of open items, took 22 min 51 s of wall-clock time and 154 CPU-minutes.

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
| `replica` | the vbcm replica loop inside the bias, its return ratio taken from the impedance at vbcm with the loop running and with ndr held at AC ground, in amplify and in sampling |
| `offset` | ota_core in unity feedback, one operating point a seed |
| `noise` | .noise of the amplify phase at the real feedback factor plus the sampled kT/C, an estimate because ngspice has no periodic noise analysis |
| `thresholds` | both comparators bisected on their own inputs, and their decision time |
| `switch_ron` | on-resistance of every switch across the node range, and the sampling time constant (outside CI) |
| `model` | a command bench: block runs for the model's parameters, the stage at 16 levels and the real-number model in Icarus at the same levels; prints the largest residue difference |
| `converter` | a command bench: block runs for the model's parameters, then a 10-bit converter of the model stage with an ideal back end on a 1 MHz sine; prints the SNDR, a model figure |

The sequencer has two benches of its own, which are not ngspice decks.

| Bench | What it runs |
|---|---|
| `sequencer` | `scripts/sequencer_bench.tcl` runs `benches/sequencer_tb.sv` around the stage model with the bench phases. en rises with the clock running, gets low runts of 0.2, 1 and 50 ns after ready, high runts of the same widths while low, is dropped mid-count, then rises for good. Every clk edge checks bias_en, cm_rst, cmp_en and ready against their counts from en, and every residue taken after ready is judged against 2Vin - D*Vref to 0.6 mV. It then runs `benches/sequencer_reset_tb.sv` with en held low and the clock running, on the synthesised netlist and on the RTL. |
| `flow` | `flow/run.tcl` takes the RTL through the stock flow with `flow/config.mk` and `flow/constraint.sdc`, times the routed design at the slow and fast corners alone with `flow/timing.tcl`, and `extract.flow` reads the reports |

Icarus needs version 13, because version 12 leaves the delayed signals of the kit cells' timing checks undriven and every clocked output unknown. The flow constrains clk at 50 MHz, five times the stage's clock, and leaves en untimed because it is asynchronous and enters through the synchroniser.

Both residue benches take the stage, its loads and the saved waveforms from `benches/residue_stage.spice`, and differ only in their input levels. The input levels of both residue benches are written by `benches/residue_levels.py` into `benches/residue_levels.spice` and `benches/residue_mismatch_levels.spice`, which are committed beside it. The drawn levels come from a fixed seed and stay at least 60 mV from either threshold, so exactly one decision is legal for each. Rerun the script after you change a level.

## Design documents

`doc/model.rst` describes the real-number model, the block runs that give its parameters, and the `model` and `converter` benches. `doc/datasheet.rst` describes the pins, the timing, power-down and wake-up, and the characteristics, with plots written by `scripts/plots.py` (which needs matplotlib) from the sign-off waveforms. `python3 scripts/plots.py` reads the spec folder of a full sign-off run and writes the residue, amplify-phase settling, loop gain, replica loop gain, start-up and offset plots at tt into `doc/`. You can also give it the spec folders of single-bench runs, for example `--runs build/signoff/firmdac.sim.*/spec`. `doc/design_review.rst` holds the review of the plan and the cases found later, each with the test or run that covers it. `doc/design_notes.rst` keeps each design failure met so far, with its cause and fix.
