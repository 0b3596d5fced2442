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

The clocking block buffers the bench phases for the network and the comparators, and decodes qhi and qlo into the DAC selects and D. The sequencer's bias_en powers the bias and the clocking, cm_rst holds the common-mode sense in reset, and cmp_en enables the comparators. bias_en rises at the second clk edge after en, cm_rst falls at the fourth, cmp_en rises at the fifth and ready at the seventh. Hold en low while vdd comes up: the sequencer's flops are cleared only while en is low and the macro has no power-on reset, so with en high at power-up ready can rise before the count, while the residues are not yet valid.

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

Every figure in this section, unless a paragraph names another run, comes from `.ci/run` on a clean clone of commit ad160c6 on 2026-12-26, which ended with SIGNOFF PASS for both configurations. The commits after it change only documents, the plots drawn from that run and the text of the open items. The stage ran with the OTA core extracted from its layout, and the switches, comparators, clocking and sequencer as schematics with junction areas and estimated wire loads. The offset and gain benches run the extracted core alone. The model rows compare the real-number model with that stage, and the converter row is a model figure. The sign-off's own table marks the stage rows "met on the schematic", because the other blocks stay schematic, and each run's `cells.spice` shows the core extracted by Magic.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_low |
|---|---|---|---|---|---|---|
| residue error, common offset removed (mV) | at most 0.6 | 0.096 | 0.139 | 0.181 | 0.180 | 0.238 |
| OTA DC gain over +-0.5 V (dB) | at least 72 | 80.19 | 79.78 | 75.32 | 79.07 | 76.59 |
| differential phase margin (deg) | at least 60 | 66.45 | 68.22 | 68.40 | 65.11 | 64.49 |
| common-mode phase margin (deg) | at least 45 | 75.23 | 69.43 | 76.40 | 76.00 | 75.53 |
| OTA input offset sigma, 30 seeds (mV) | at most 2 | 0.98 | | | | |
| enable to the first residue after ready, within 1 mV (ns) | at most 1000 | 795 | 795 | 795 | 795 | 795 |
| enable to the OTA core's supply current within 1% and its bias nets within 1 mV (ns) | at most 1000 | 635 | 638 | 645 | 630 | 638 |
| enable to output common mode within 1 mV (ns) | at most 1000 | 895 | 795 | 895 | 795 | 795 |
| power-down current (uA) | at most 10 | | | | 4.18 | |
| power at 10 MS/s (mW) | at most 3.6 | 1.31 | | | | |
| model against transistors, 16 levels (mV) | at most 0.3 | 0.0125 | 0.0085 | 0.0120 | 0.0038 | 0.0084 |
| sequencer bench failures | 0 | 0 | | | | |
| unknown sequencer outputs after reset | 0 | 0 | | | | |
| sequencer setup slack, slow and fast, 5% derate (ns) | at least 0 | 14.763 | | | | |
| sequencer hold slack, slow and fast, 5% derate (ns) | at least 0 | 0.259 | | | | |
| sequencer routing violations | 0 | 0 | | | | |
| output noise, stretch (uV rms) | at most 300 | 287.5 | 231.0 | 287.7 | **364.5** | **357.7** |
| converter SNDR at 1 MHz, stretch, model (dB) | at least 59 | 61.44 | 61.41 | 61.37 | 61.38 | 61.35 |

Bold figures miss their limit. The residue row at tt is also the row residue_typical. Empty cells belong to rows that the specification sets at one corner only, and the sequencer's rows are logic runs with no analog corner. The noise row is a stretch row and an estimate, since ngspice has no periodic noise analysis: a .noise run of the amplify phase read on the charge that the next stage holds, plus the kT/C that the sampling phase leaves, with the next stage's own kT/C (118 uV at tt) printed apart and left out. It holds 300 uV at tt, ss_cold and ss_hot and misses at ff_hot and ff_hot_low, where the first-stage PMOS loads give 42% of the noise and the input pair 23%. The start-up rows wake the stage twice, at +0.5 V and at -0.5 V input, with en rising 40 ps before a clk edge, too late for the clock gate to pass that edge, so the count runs from the next one. That is the longest wait that en can meet, and each figure is the later of the two wakes. Ready rises at the seventh gated clk edge, 700 ns after en, and the residue taken at the end of that conversion is the first one after ready. At tt and ss_hot the common mode settles within 1 mV one conversion later, after the +0.5 V wake, because the comparators are held off until cmp_en and read D = -1, which drives the output past full scale. The bias figure waits for the period average of the OTA core's supply current and for its bias nets vbcm and vcmi. It settles 229 to 244 ns after cm_rst is released, because the second stage's current follows the output common mode, which the CMFB leaves open while cm_rst holds its sense in reset. Every figure still missed is listed in `signoff/pending`, which CI prints.

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_low |
|---|---|---|---|---|---|---|
| difference between back-to-back conversions of one level (mV) | at most 0.05 | 0.0031 | 0.0105 | 0.0026 | 0.0006 | 0.0027 |
| decisions outside the thresholds' 50 mV margin, residue run | 0 | 0 | 0 | 0 | 0 | 0 |
| least Vds - Vdsat of an OTA device (mV) | at least 50 | 61.2 | 56.0 | 53.3 | 60.9 | 55.4 |
| output common mode against vcm (mV) | at most 10 | 0.11 | 0.03 | 0.67 | 1.51 | 1.32 |
| loop bandwidth, beta times unity-gain frequency (MHz) | at least 37 | 55.7 | 51.7 | 43.0 | 55.2 | 54.3 |
| vbcm replica loop phase margin (deg) | at least 60 | 68.2 | 76.0 | 72.5 | 64.5 | 64.8 |
| upper comparator threshold (mV) | 100 to 150 | 124.5 | 124.5 | 125.1 | 125.1 | 125.7 |
| lower comparator threshold (mV) | -150 to -100 | -123.9 | -124.5 | -124.5 | -124.5 | -124.5 |
| ready during runt en pulses (mV) | at most 300 | 0.33 | 0.27 | 0.29 | 0.41 | 0.37 |
| residues after ready more than 1 mV off | 0 | 0 | 0 | 0 | 0 | 0 |
| model against transistors over the stage's own error from 2Vin - D*Vref, 16 levels | at most 0.2 | 0.105 | 0.055 | 0.089 | 0.024 | 0.041 |

Under fixed-seed mismatch at tt the run gave a residue error of 0.087 to 0.290 mV over five seeds (limit 0.6 mV, every sample) with every decision legal, and a threshold error of at most 11.8 mV over ten seeds (limit 25 mV). The 0.6 mV limit of the mismatch row is the specification's own, because a Cs/Cf mismatch of e moves a residue by e(Vin - D*Vref), which is zero at +-0.5 V and 0 V and about 0.13 mV at one sigma of cap_cmim at +-0.3125 V, while the OTA offset moves every residue alike and is taken out with the common offset. The amplify-phase feedback factor read by `model` is 0.407 to 0.423. A separate run of `ota_gain` under five mismatch samples at tt and ss_hot (`signoff sim signoff/firmdac.toml ota_gain --corner tt,ss_hot --samples 5`, extracted core, 2026-12-25) kept the gain at 75.21 dB or more, but the least Vds - Vdsat fell to 48.5 mV at ss_hot and the output common mode moved up to 12.0 mV from vcm, short of two of the project's own rows, which are judged without mismatch. `signoff/pending` lists it.

The faults check of the same run caught every planted fault:

| Fault | Patch | Caught by | Figure |
|---|---|---|---|
| Miller capacitors drawn onto the cascode drains | `tests/faults/miller_on_cascode_drain.patch` | `pm_differential` | 56.5 to 58.8 deg at the five corners |
| Miller capacitors of twice their size | `tests/faults/miller_pieces_doubled.patch` | `loop_bandwidth` | 22.2 to 28.7 MHz at the five corners |
| sequencer count started by en | `tests/faults/ready_from_en.patch` | `sequencer_bench` | 32 failures |
| model's sampling gain error with its sign flipped | `tests/faults/sample_gain_sign.patch` | `python3 -m extract.model --replay tests/cases/model/tt_record.txt`, the model in Icarus on the stage residues recorded at tt, held to the row `model_added` | ratio 1.81 against 0.2, agreement 0.215 mV |
| substrate-tie bridge left out of the layout | `tests/faults/missing_tie_bridge.patch` | `make rules`, in `signoff/ota_core.toml` | LU.b broken |

### Model and converter

`doc/model.rst` describes the model, its parameters and the two benches that use it. The model drives d_hi and d_lo as p2 rises, later than the macro, whose pins change about 0.9 ns after p1e falls, so a testbench reads D after p2 has risen. The `model` bench measured these parameters at each corner in the same run:

| Parameter | tt | ss_cold | ss_hot | ff_hot | ff_hot_low |
|---|---|---|---|---|---|
| GAIN_DB | 81.41 | 81.29 | 77.42 | 80.35 | 78.83 |
| GAIN_FULL_DB | 81.02 | 80.81 | 76.79 | 79.95 | 78.16 |
| BETA | 0.4153 | 0.4215 | 0.4225 | 0.4074 | 0.4069 |
| LOOP_BW_MHZ | 55.69 | 51.74 | 42.97 | 55.20 | 54.34 |
| SLEW_V_PER_NS | 0.0948 | 0.0769 | 0.0876 | 0.1179 | 0.1144 |
| SAMPLE_GAIN_PPM | 110.3 | 235.5 | -28.5 | -111.5 | -148.4 |
| SAMPLE_CURVE_PPM | -25.9 | -184.2 | -6.4 | 24.6 | 33.4 |
| SAMPLE_OFFSET_MV | 0.0030 | 0.0015 | 0.0022 | 0.0050 | 0.0043 |
| REF_GAIN_PPM | -81.0 | -82.0 | -100.3 | -88.7 | -109.3 |
| THR_HI_MV | 124.71 | 124.71 | 125.29 | 125.29 | 125.29 |
| THR_LO_MV | -124.12 | -124.71 | -124.71 | -124.71 | -124.71 |

OFFSET_MV read below 1 nV at every corner, because these runs have no mismatch. Both decisions agreed at every level and corner. The converter's 61.35 to 61.44 dB compares with 61.45 dB for an ideal 10-bit quantiser on the same record.

### Sequencer

The sequencer's rows are logic rows with no analog corner, so each runs once. The bench raised ready 7 clk edges after en at each wake, judged 29 residues taken after ready, and found the largest 0.134 mV from 2Vin - D*Vref, which is the closed-loop gain error of the model's default GAIN_FULL_DB and BETA at a 0.5 V residue. The reset test on the RTL also found no unknown output. The other slacks were 15.422 ns for setup at the fast corner and 0.759 ns for hold at the slow corner. The design has 11 cells after synthesis and 26 once the clock tree's four cells and eleven timing repair buffers, six of them for hold, are placed. Its die measures 97 um a side with a core of about 62 by 60 um, which the stock power grid's straps need. The flow synthesises its own netlist with the flow's flop choice, while the stage simulates the netlist of `scripts/synth_sequencer.tcl`. Both come from `rtl/sequencer.sv`.

![Sequencer, routed](doc/sequencer_layout.png)

### Drawn OTA core

`signoff run signoff/ota_core.toml` in the same CI run gave SIGNOFF PASS: DRC clean in the kit's deck, LVS matched with 97 devices and 17 ports, and `ota_gain` met at every corner on the extracted netlist. The core measures 27,312 um2. Its extracted wiring is 1,760 fF. `make rules` found the farthest N+ point 17.2 um from a substrate tie (LU.b, 20 um) and no wide line with a neighbour within 1.4 um, and the planted missing tie bridge is caught by it.

![OTA core layout](doc/ota_core_layout.png)

### Crossings

`make crossings` runs each block's shortest bench outside CI at slow and cold (ss_cold), at fast and hot at 1.14 V (ff_hot_low), and with passives against transistors: ss devices with bcs passives and ff devices with wcs passives, both at 1.14 V and 100 C. The figures below come from its run on commit 0cf0dbd on 2026-12-25, with the OTA core extracted and its first-stage reset switch in place. No block stopped working and no row was missed.

| Row (bench) | Limit | ss_cold | ff_hot_low | ss_hot_bcs | ff_hot_low_wcs |
|---|---|---|---|---|---|
| OTA DC gain, dB (`ota_gain`) | at least 72 | 79.78 | 76.59 | 75.32 | 76.59 |
| least Vds - Vdsat, mV (`ota_gain`) | at least 50 | 56.00 | 55.36 | 53.25 | 55.36 |
| output common mode against vcm, mV (`ota_gain`) | at most 10 | 0.03 | 1.32 | 1.09 | 0.81 |
| differential phase margin, deg (`loop`) | at least 60 | 68.22 | 64.49 | 64.65 | 68.37 |
| common-mode phase margin, deg (`loop`) | at least 45 | 69.43 | 75.53 | 73.30 | 78.48 |
| loop bandwidth, MHz (`loop`) | at least 37 | 51.74 | 54.34 | 49.88 | 46.74 |
| upper threshold, mV (`thresholds`) | 100 to 150 | 124.51 | 125.68 | 125.10 | 125.68 |
| lower threshold, mV (`thresholds`) | -150 to -100 | -124.51 | -124.51 | -124.51 | -124.51 |
| wake, ns (`startup`) | at most 1000 | 875 | 875 | 875 | 875 |
| bias start-up, ns (`startup`) | at most 1000 | 281 | 281 | 281 | 281 |
| common-mode start-up, ns (`startup`) | at most 1000 | 975 | 975 | 975 | 975 |
| input switch, ohm (`switch_ron`) | at most 3000 | 682 | 235 | 486 | 235 |
| feedback switch, ohm (`switch_ron`) | at most 1000 | 682 | 235 | 486 | 235 |
| sampling time constant, ns (`switch_ron`) | at most 4.2 | 1.70 | 0.53 | 1.05 | 0.65 |

The common mode settled one conversion later than the wake at all four crossings. The three `startup` rows of this table come from the sequencer and the start-up bench of that time, in which ready rose at the eighth clk edge after en and the bias was timed on the ibias pin. The crossings have not been run again with the present sequencer and bench.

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

At reltol = 1e-5, ten times tighter than the sign-off runs, `signoff sim sweeps/reltol.toml residue --corner tt` on commit 0cf0dbd, with the OTA core extracted, moved the residue error from 0.0961 to 0.0993 mV and the largest back-to-back difference from 2.5 to 0.5 uV, and no single conversion by more than 6.1 uV. `signoff sim sweeps/reltol.toml model --corner tt`, run on 2026-12-25 with the model code that was then merged, gave the same agreement of 0.0099 mV, with no stage residue moved by more than 5.5 uV. Neither run has been repeated at the other corners.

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

`make signoff` runs every row at every corner. The whole `.ci/run` named under Results took 252.2 CPU-minutes, which is more than the 150 CPU-minutes that the project allows CI and is not yet brought down. `make layout` draws the OTA core with Magic and `make rules` measures its substrate ties and wide-metal spacing. `make crossings` runs each block's shortest bench at the crossings, outside CI. `make sequencer-test` runs the sequencer's Icarus benches, which `make test` runs too, and `make flow` takes the sequencer through OpenROAD-flow-scripts into `build/flow` and prints its slack. `.ci/run` installs what CI needs, builds everything, runs the tests and the sign-off, and prints `signoff/pending`.

## CPU time

Each ngspice run is single-threaded. The times below are the wall-clock seconds of each run in the `.ci/run` run named under Results, which ran eight runs at a time on eight cores at reltol = 1e-4, taken from the start and end of each run's log. The model bench's split is the CPU time that it printed.

| Bench | Runs | Seconds a run |
|---|---|---|
| `model` | one a corner: block runs 174 to 212 CPU-seconds, stage 483 to 538 | 713 to 742 |
| `residue` | one a corner | 606 to 680 |
| `startup` | one a corner | 505 to 596 |
| `residue_mismatch` | five seeds at tt | 260 to 282 |
| `ota_gain` | one a corner, extracted core | 202 to 239 |
| `converter` | one a corner, nearly all block runs | 205 to 229 |
| `thresholds` | one a corner, ten seeds at tt | 51 to 84 |
| `flow` | once, two threads | 57 |
| `powerdown` | ff_hot | 36 |
| `replica` | one a corner | 14 to 19 |
| `noise` | one a corner | 11 to 24 |
| `loop` | one a corner | 5 to 13 |
| `offset` | thirty seeds at tt | 3 to 6 |
| `sequencer` | once | under 1 |

These add up to about 240 minutes for `signoff/firmdac.toml`, whose spec check took 31 min 43 s of wall-clock time, and its faults check 34 s. `signoff/ota_core.toml` took about 4 minutes, most of it `ota_gain` again at the five corners (164 to 223 s a run). The whole `.ci/run`, from install to the list of open items, took 36 min 40 s of wall-clock time and printed 252.2 CPU-minutes, against the 150 that CI allows. On two cores that is at least 126 minutes of wall-clock time.

## Benches

Each bench in `benches/` is a plain ngspice deck that says in its first lines how it sets its operating point. The stage benches start from power-up with the supplies ramped and `uic`, because the stage's switched-capacitor common-mode sense has no DC path. Signals, references and phases come through 50 ohm with 100 ps edges, and the output drives a half-size next-stage network that samples on p2e and p2.

| Bench | What it runs |
|---|---|
| `residue` | the stage at 10 MS/s: full-scale steps both ways, every mid-code level twice in a row, then four drawn levels twice each, judged after ready; `extract.residue` reads the output where p2e has fallen to 99% of vdd, and prints the largest difference between back-to-back conversions of one level and the count of decisions outside the thresholds' margin |
| `residue_mismatch` | a short residue run (+-0.5, +-0.3125 and 0 V once each) under fixed-seed mismatch, five samples at tt |
| `startup` | en pulses of 0.2, 1 and 50 ns and a wake dropped mid-count, then two wakes, at +0.5 V and at -0.5 V input with a power-down between, each with en 40 ps before a clk edge; `extract.startup` times each wake's first residue after ready, the OTA core's supply current averaged over a clock period with its bias nets vbcm and vcmi, and the output common mode, and reports the later wake |
| `powerdown` | en low with the clock running, vdd pin and the ibias source metered together |
| `ota_gain` | ota_core in closed loop across +-0.5 V output, least incremental gain, Vds - Vdsat of every device |
| `loop` | loop gain broken at the outputs with the amplify-phase network, its switches and the load; prints beta |
| `replica` | the vbcm replica loop inside the bias, its return ratio taken from the impedance at vbcm with the loop running and with ndr held at AC ground, in amplify and in sampling |
| `offset` | ota_core in unity feedback, one operating point a seed |
| `noise` | .noise of the amplify phase, read by a noiseless probe of the charge on the next stage's capacitors, plus the kT/(beta Cf) that the sampling phase leaves, with beta measured there; the next stage's own kT/C is printed apart, and `extract.noise` prints each device group's share; an estimate, because ngspice has no periodic noise analysis |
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

`doc/model.rst` describes the real-number model, the block runs that give its parameters, and the `model` and `converter` benches. `doc/datasheet.rst` describes the pins, the timing, power-down and wake-up, and the characteristics, with plots written by `scripts/plots.py` (which needs matplotlib) from the sign-off waveforms. `python3 scripts/plots.py` reads the spec folder of a full sign-off run and writes the residue, amplify-phase settling, loop gain, replica loop gain, start-up, residue against input (model and transistors) and offset plots at tt into `doc/`. `scripts/layout_png.py` draws a layout, such as the routed sequencer in `doc/sequencer_layout.png`, from its GDS. You can also give it the spec folders of single-bench runs, for example `--runs build/signoff/firmdac.sim.*/spec`. `doc/design_review.rst` holds the review of the plan and the cases found later, each with the test or run that covers it. `doc/design_notes.rst` keeps each design failure met so far, with its cause and fix.
